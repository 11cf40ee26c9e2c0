lo: whole LO at the band plan's code and control voltage for the corner
.include benches/band_points.spice

* FIXTURES
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5
vrefs vrefs 0 0.9
rref vrefs vref 1k
vens ens 0 {vdd}
ren ens en 100
rvc vcs vc 1k
cvc vc 0 20p
rb3 b3s band3 100
rb2 b2s band2 100
rb1 b1s band1 100
rb0 b0s band0 100

* DEVICE UNDER TEST
.include cells/cobring_core.spice
.include cells/cobring_lo.spice
xdut vdd 0 en vref vc band3 band2 band1 band0 lo_p lo_n cobring_lo

* MIXER GATE LOAD
vmix mix 0 0.6
xmp1 mix lo_p mix 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp2 mix lo_p mix 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn1 mix lo_n mix 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn2 mix lo_n mix 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* RUNNING STATE
.param vsg_ic=0.572
.ic v(xdut.xldo.gate)={vdd - vsg_ic} v(xdut.vrail)=1.35 v(xdut.xldo.fb)=0.9 v(xdut.run)={vdd}
+ v(xdut.xcore.a1)=0 v(xdut.xcore.b1)=1.35 v(xdut.xcore.a2)=1.35 v(xdut.xcore.b2)=0 v(xdut.a3)=0.2 v(xdut.b3)=1.1

.tran 1p 40n
.save v(vsgs) v(lo_p) v(lo_n) i(vsup)

.control

* PASS GATE FOR THE CORNER
op
let vsg = v(vsgs)
alterparam vsg_ic=$&vsg
reset
run
let th = @vsup[dc] / 2

* frequency from lo_p rising edges 60 to 68, once vcg and the buffer bias have settled
meas tran tr0 when v(lo_p)=$&th rise=60 > /dev/null
meas tran tr8 when v(lo_p)=$&th rise=68 > /dev/null
let period = (tr8 - tr0) / 8
let freq_mhz = 1e-6 / period
print freq_mhz

* duty of each side and skew of the pulse centres, averaged over 8 periods
let k = 0
let hp = 0
let hn = 0
let sk = 0
while k < 8
  let ed = 60 + k
  meas tran rp when v(lo_p)=$&th rise=$&ed > /dev/null
  meas tran fp when v(lo_p)=$&th fall=1 td=$&rp > /dev/null
  meas tran rn when v(lo_n)=$&th rise=1 td=$&rp > /dev/null
  meas tran fn when v(lo_n)=$&th fall=1 td=$&rn > /dev/null
  let hp = hp + (fp - rp)
  let hn = hn + (fn - rn)
  let sk = sk + ((rn + fn) - (rp + fp)) / 2 - period / 2
  let k = k + 1
end
let duty_p_pct = 100 * hp / 8 / period
let duty_n_pct = 100 * hn / 8 / period
let skew_deg = 360 * sk / 8 / period
meas tran isup avg i(vsup) from=$&tr0 to=$&tr8 > /dev/null
let idd_ma = -1000 * isup

* duty and skew only count inside the channel
if freq_mhz < 2400 | freq_mhz > 2480
  echo "lo: frequency outside 2400 to 2480 MHz, duty and skew not judged"
  print freq_mhz idd_ma
  quit 1
end
print duty_p_pct duty_n_pct skew_deg idd_ma
.endc
.end
