noise: phase noise at 10 MHz offset, an estimate from .noise on one delay stage
* The figure is an estimate, not a simulation of phase noise. ngspice has no periodic noise
* analysis and its devices are silent in transient, so the stage's noise current is taken from
* .noise at its balanced point and turned into timing jitter by the jitter-per-stage method.
* The rail is an ideal 1.35 V source here, so regulator noise is not counted.

.include benches/band_points.spice
.param dvc=0 vm=0.675

* FIXTURES
vr vrail 0 1.35
* vc steps by dvc for the tuning gain
vdvc vcstep vcs dc {dvc}
bl3 level3 0 v = 1.35 * floor(v(codes) / 8)
bl2 level2 0 v = 1.35 * (floor(v(codes) / 4) - 2 * floor(v(codes) / 8))
bl1 level1 0 v = 1.35 * (floor(v(codes) / 2) - 2 * floor(v(codes) / 4))
bl0 level0 0 v = 1.35 * (v(codes) - 2 * floor(v(codes) / 2))
btemp kelvin 0 v = temper + 273.15

* RUNNING RING
* Gives the frequency, the edge rate at a ring node and the tuning gain.
rvc vcstep vc 1k
cvc vc 0 20p
.include cells/cobring_core.spice
xcore vrail 0 vc level3 level2 level1 level0 vrail a3 b3 cobring_core
cla a3 0 9f $ buffer input
clb b3 0 9f $ buffer input

* STAGE UNDER TEST
* Inputs and outputs are held at the balanced point by sources, and the current-controlled
* sources turn the output short-circuit currents into voltages that .noise can read.
* The stage's tuning gate follows the core's through a noiseless copy, because the divider's
* noise is counted once, as frequency modulation.
bvcg vcgn 0 v = v(xcore.vcg)
vina ina 0 {vm}
vinb inb 0 {vm}
xdut ina inb outa outb vcgn vrail 0 cobring_delay
vouta outa 0 {vm}
voutb outb 0 {vm}
hsa sa 0 vouta 1
hsb sb 0 voutb 1
* noise analysis input, apart from the stage
vnoise nin 0 dc 0 ac 1
rnoise nin 0 1k

* STAGE LOAD
xnext outa outb nexta nextb vcgn vrail 0 cobring_delay
vnexta nexta 0 {vm}
vnextb nextb 0 {vm}
xbanka outa vcgn vrail 0 level3 level2 level1 level0 cobring_bank
xbankb outb vcgn vrail 0 level3 level2 level1 level0 cobring_bank
cwa outa 0 4f
cwb outb 0 4f

* BALANCED POINT
* A copy of the stage with each input tied to its own output settles at the point where
* input and output sit at the same level.
xcopy ma mb ma mb vcgn vrail 0 cobring_delay

.ic v(xcore.a1)=0 v(xcore.b1)=1.35 v(xcore.a2)=1.35 v(xcore.b2)=0 v(a3)=0.2 v(b3)=1.1
.save v(xcore.a1) v(xcore.b1) v(vc) v(vcstep) v(xcore.vcg) v(ma) v(kelvin) i(vouta) v(sa) v(sb) onoise_spectrum inoise_spectrum onoise_total inoise_total

.control
* Values are carried between analyses as variables, because every analysis opens a new plot.
set offset = 10e6

* OPERATING POINT
op
let current = (v(vcstep) - v(vc)) / 1e3
let r1 = (v(vc) - v(xcore.vcg)) / current
let r2 = v(xcore.vcg) / current
let rthermal = 1/(1/(r1 + 1e3) + 1/r2)
let balance = v(ma)
let kelvin = v(kelvin)
set balance = "$&balance"
set kelvin = "$&kelvin"
set rthermal = "$&rthermal"
alter vina dc = $balance
alter vinb dc = $balance
alter vouta dc = $balance
alter voutb dc = $balance
alter vnexta dc = $balance
alter vnextb dc = $balance
echo "balance_v = $balance"

* NOISE CURRENT OF THE STAGE
* The density is read at the offset itself, so flicker noise at 10 MHz is counted in full.
* That overstates it, because a stage with matched edges converts only part of it.
noise v(sa, sb) vnoise dec 20 100k 10g
setplot noise1
if abs(frequency[40]/$offset - 1) > 1e-6
  echo "error: the noise sweep does not fall on the offset"
  quit 1
end
let density = onoise_spectrum[40]
set sdiff = "$&density"

* NOISE OF THE TUNING NODE
* The divider's poly resistors must make their thermal noise, checked against 4kTR at 100 kHz
* where the capacitors are out of the way.
noise v(xcore.vcg) vnoise dec 20 100k 10g
setplot noise3
if abs(frequency[40]/$offset - 1) > 1e-6
  echo "error: the second noise sweep is not where it is read"
  quit 1
end
let expected = 4*1.380649e-23*$kelvin*$rthermal
let ratio = onoise_spectrum[0]^2 / expected
echo "divider_noise_ratio = $&ratio"
if ratio < 0.7 or ratio > 1.4
  echo "error: the divider makes $&ratio of its thermal noise, so its poly resistors are silent or wrong"
  quit 1
end
let density = onoise_spectrum[40]
set svcg = "$&density"
if $sdiff <= 0 or $svcg <= 0
  echo "error: no noise from the stage or the tuning node"
  quit 1
end

* NODE CAPACITANCE
alter @vouta[acmag] = 1
ac lin 1 2.44g 2.44g
let cnode = abs(imag(i(vouta))) / (2*pi*2.44e9)
let cnode_ff = 1e15*cnode
set cnode = "$&cnode"
echo "cnode_ff = $&cnode_ff"

* RING FREQUENCY, EDGE RATE AND GAIN
set fstep = 0
foreach step 0 0.025
  alterparam dvc = $step
  reset
  tran 1p 10n
  let t0 = -1
  let t1 = -1
  meas tran t0 when v(xcore.a1)=0.675 rise=8
  meas tran t1 when v(xcore.a1)=0.675 rise=20
  if t0 < 0 or t1 < 0
    echo "error: the ring does not run"
    quit 1
  end
  let fring = 12/(t1 - t0)
  if $step = 0
    let slope = 0
    let n = 0
    while n < 4
      let edge = 8 + n
      meas tran tlow when v(xcore.a1)=0.575 rise=$&edge
      meas tran thigh when v(xcore.a1)=0.775 rise=1 td=$&tlow
      meas tran tdown when v(xcore.a1)=0.775 fall=1 td=$&thigh
      meas tran tup when v(xcore.a1)=0.575 fall=1 td=$&tdown
      let slope = slope + 0.2/(thigh - tlow) + 0.2/(tup - tdown)
      let n = n + 1
    end
    let slew = slope / 8
    meas tran vcavg avg v(vc) from=$&t0 to=$&t1
    meas tran vcgavg avg v(xcore.vcg) from=$&t0 to=$&t1
    let ratio = vcavg / vcgavg
    set f0 = "$&fring"
    set slew = "$&slew"
    set divider = "$&ratio"
  else
    set fstep = "$&fring"
  end
end
let f0 = $f0
let slew = $slew
let kvco = ($fstep - f0) / 0.025
let f0_mhz = f0/1e6
let kvco_mhz_per_v = kvco/1e6
let slew_v_per_ns = slew*1e-9
echo "f0_mhz = $&f0_mhz"
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
echo "slew_v_per_ns = $&slew_v_per_ns"
echo "divider_ratio = $divider"
echo "stage_noise_a_per_rthz = $sdiff"
echo "tuning_noise_v_per_rthz = $svcg"

* JITTER PER STAGE
* Noise charge gathered over one stage delay shifts the crossing by q/I, with I the
* differential charging current at the crossing. The differential output crosses six times
* a period, and cycle jitter accumulates as a random walk, so L = f0^3 sigma_T^2 / df^2.
let delay = 1/(6*f0)
let charging = 2*$cnode*slew
let stage_var = $sdiff^2*delay/(2*charging^2)
let cycle_var = 6*stage_var
let stage_jitter_fs = 1e15*sqrt(stage_var)
echo "stage_jitter_fs = $&stage_jitter_fs"
let pn_stage = f0^3*cycle_var/$offset^2

* TUNING PATH
* The divider's noise frequency-modulates the ring through the tuning switches.
let pn_tuning = (kvco*$divider)^2*$svcg^2/(2*$offset^2)

let pn_stage_dbc_hz = 10*log10(pn_stage)
let pn_tuning_dbc_hz = 10*log10(pn_tuning)
let pn_10m_dbc_hz = 10*log10(pn_stage + pn_tuning)
echo "pn_stage_dbc_hz = $&pn_stage_dbc_hz"
echo "pn_tuning_dbc_hz = $&pn_tuning_dbc_hz"
echo "pn_10m_dbc_hz = $&pn_10m_dbc_hz"
.endc
.end
