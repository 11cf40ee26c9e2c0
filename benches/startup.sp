startup: whole LO from enable to full antiphase swing, then from an in-phase ring
.include benches/band_points.spice

.param ten=5n
.param railup=0   $ 1 starts the second run with the rail up and run high

* FIXTURES
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5
vrefs vrefs 0 0.9
rref vrefs vref 1k
vens ens 0 pwl(0 {vdd*railup} {ten} {vdd*railup} {ten+50p} {vdd})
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

* INITIAL STATE
* The cold run holds these nodes at the zero they reach anyway with en low. The second run
* puts the rail, run and pass gate where they sit when running, with both ring sides in phase.
.param vsg_ic=0.572
.ic v(xdut.xldo.gate)={vdd - vsg_ic*railup} v(xdut.vrail)={1.35*railup} v(xdut.xldo.fb)={0.9*railup} v(xdut.run)={vdd*railup}
+ v(xdut.xcore.a1)=0 v(xdut.xcore.b1)=0 v(xdut.xcore.a2)={1.35*railup} v(xdut.xcore.b2)={1.35*railup}
+ v(xdut.a3)={0.2*railup} v(xdut.b3)={0.2*railup}

.save v(vsgs) v(lo_p) v(lo_n) v(xdut.a3) v(xdut.b3) v(xdut.vrail) v(xdut.run)

.control
op
let vsg = v(vsgs)
alterparam vsg_ic=$&vsg
reset

* Vectors made in the constants plot stay visible from every later analysis.
setplot const
let t_cold = -1
let t_inphase = -1
let pass = 0
while pass < 2

  * COLD ENABLE, THEN IN-PHASE RING
  if pass = 0
    tran 2p 450n 0 2p
    let t0 = 5n
    let tstop = 450n
  else
    alterparam railup=1
    reset
    tran 2p 100n 0 2p
    let t0 = 0
    let tstop = 100n
  end
  let th = @vsup[dc] / 2
  let full = 0.9 * @vsup[dc]
  let mid = 1.35 / 2

  * PERIOD BY PERIOD
  * Each lo_p period must show full swing on both outputs and a3 to b3 within 10 degrees
  * of antiphase. The last failing period ends the search, so the figure is the start of
  * the unbroken good run that lasts to the end of the window. Every result is preset to
  * -1 because a failed meas leaves the previous value in place.
  let tlast = tstop - 2n
  let settled = -1
  let count = 0
  let missed = 0
  let edge = -1
  meas tran edge when v(lo_p)=$&th rise=1 td=$&t0 > /dev/null
  if edge < 0
    let missed = 1
  end
  while missed = 0 & edge < tlast & count < 4000
    let next = -1
    let ppp = -1
    let ppn = -1
    let ta = -1
    let tb = -1
    * $& writes six digits, so a search can return a crossing up to 1 ps before its td. The lo_p
    * search starts 10 ps late for that reason, and a b3 crossing just ahead of a3 (sides in
    * phase) reads as a phase near zero rather than a lost edge.
    let after = edge + 10p
    meas tran next when v(lo_p)=$&th rise=1 td=$&after > /dev/null
    if next <= edge
      let missed = 1
      break
    end
    meas tran ppp pp v(lo_p) from=$&edge to=$&next > /dev/null
    meas tran ppn pp v(lo_n) from=$&edge to=$&next > /dev/null
    meas tran ta when v(xdut.a3)=$&mid rise=1 td=$&edge > /dev/null
    if ppp < 0 | ppn < 0 | ta < 0
      let missed = 1
      break
    end
    meas tran tb when v(xdut.b3)=$&mid rise=1 td=$&ta > /dev/null
    if tb < 0
      let missed = 1
      break
    end
    let phase = (tb - ta) / (next - edge)
    let good = (ppp >= full) & (ppn >= full) & (abs(phase - 0.5) <= 10 / 360)
    if good
      if settled < 0
        let settled = edge
      end
    else
      let settled = -1
    end
    let edge = next
    let count = count + 1
  end

  * A good run shorter than 20 ns cannot show that the LO holds, so it gives no time.
  if missed = 0 & settled >= 0 & edge >= tlast & settled <= tlast - 20n
    if pass = 0
      let t_cold = (settled - t0) * 1e9
    else
      let t_inphase = (settled - t0) * 1e9
    end
  end
  if missed
    echo "startup: run $&pass lost the lo_p or ring edges after $&count periods"
  end
  let pass = pass + 1
end

* VERDICT
if t_cold < 0 | t_inphase < 0
  echo "startup: no steady antiphase full swing before the window ends (cold $&t_cold ns, in phase $&t_inphase ns)"
  quit 1
end
echo "startup: cold enable $&t_cold ns, in-phase ring $&t_inphase ns"
let t_swing_ns = t_cold
if t_inphase > t_cold
  let t_swing_ns = t_inphase
end
print t_swing_ns
.endc
.end
