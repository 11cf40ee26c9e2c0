startup: whole LO from enable to full antiphase swing, then from an in-phase ring
.param ten=5n
.param railup=0   $ 1 starts the second run with the rail up and run high
.param vsg_ic=0.6 rail_ic=1.35

* FIXTURES
* One fixed band code and control voltage at every corner, so the LO runs off channel away from
* tt. Start-up does not depend on where in the band it lands.
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5
vrefs vrefs 0 0.9
rref vrefs vref 1k
vens ens 0 pwl(0 {vdd*railup} {ten} {vdd*railup} {ten+50p} {vdd})
ren ens en 100
vvc vcs 0 0.44
rvc vcs vc 1k
cvc vc 0 20p
vb3 b3s 0 0
vb2 b2s 0 {vdd}
vb1 b1s 0 {vdd}
vb0 b0s 0 0
rb3 b3s band3 100
rb2 b2s band2 100
rb1 b1s band1 100
rb0 b0s band0 100

* DEVICE UNDER TEST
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
* puts the rail, run, the pass gate and the OTA's reference where the cold run left them, with
* both ring sides in phase.
.ic v(xdut.xldo.gate)={vdd - vsg_ic*railup} v(xdut.vrail)={rail_ic*railup}
+ v(xdut.xldo.ramp)={0.9*railup} v(xdut.run)={vdd*railup}
+ v(xdut.xcore.a1)=0 v(xdut.xcore.b1)=0 v(xdut.xcore.a2)={1.35*railup} v(xdut.xcore.b2)={1.35*railup}
+ v(xdut.a3)={0.2*railup} v(xdut.b3)={0.2*railup}

.save v(lo_p) v(lo_n) v(xdut.a3) v(xdut.b3) v(xdut.vrail) v(xdut.run) v(xdut.xldo.gate)

.control
* Vectors made in the constants plot stay visible from every later analysis.
setplot const
let supply = @vsup[dc]
let th = supply / 2
let full = 0.9 * supply
let mid = 1.35 / 2
let rail_nominal = 1.35
let cold_stop = 350n
let inphase_stop = 100n
let window = 40n
let rail_settle = 1m
let freq_settle = 1   $ MHz
let band = 0.01   $ of the final frequency

let t_cold = -1
let t_inphase = -1
let t_run = -1
let t_freq = -1
let before_run = -1
let overshoot = -1
let f_final = -1
let rail_final = -1
let vsg_final = -1
let rail_residue_mv = 0
let freq_residue_mhz = 0
let unsettled = 0
let pass = 0
while pass < 2

  * COLD ENABLE, THEN IN-PHASE RING
  if pass = 0
    tran 2p $&cold_stop 0 2p
    let t0 = 5n
    let tstop = cold_stop
  else
    alterparam railup=1
    alterparam vsg_ic=$&vsg_final
    alterparam rail_ic=$&rail_final
    reset
    tran 2p $&inphase_stop 0 2p
    let t0 = 0
    let tstop = inphase_stop
    let window = 20n
  end

  * SETTLED END OF THE RUN
  * Rail and frequency over two equal windows at the end of the run.
  let w1 = tstop - 2 * window
  let w2 = tstop - window
  let ea = -1
  let eb = -1
  let n1 = -1
  let n2 = -1
  let f1 = -1
  let f2 = -1
  let r1 = -1
  let r2 = -1
  meas tran ea when v(lo_p)=$&th rise=1 td=$&w1 > /dev/null
  meas tran eb when v(lo_p)=$&th rise=2 td=$&w1 > /dev/null
  if ea < w1 | eb <= ea
    echo "startup: run $&pass has no lo_p edges at its end"
    quit 1
  end
  let periods = floor(0.95 * window / (eb - ea))
  let ecount = periods + 1
  meas tran n1 when v(lo_p)=$&th rise=$&ecount td=$&w1 > /dev/null
  let eb = -1
  meas tran eb when v(lo_p)=$&th rise=1 td=$&w2 > /dev/null
  meas tran n2 when v(lo_p)=$&th rise=$&ecount td=$&w2 > /dev/null
  if n1 <= ea | eb < w2 | n2 <= eb
    echo "startup: run $&pass lost lo_p edges at its end"
    quit 1
  end
  let f1 = 1e-6 * periods / (n1 - ea)
  let f2 = 1e-6 * periods / (n2 - eb)
  meas tran r1 avg v(xdut.vrail) from=$&w1 to=$&w2 > /dev/null
  meas tran r2 avg v(xdut.vrail) from=$&w2 to=$&tstop > /dev/null
  let rail_residue_mv = 1e3 * (r2 - r1)
  let freq_residue_mhz = f2 - f1
  if abs(rail_residue_mv) > 1e3 * rail_settle | abs(freq_residue_mhz) > freq_settle
    echo "startup: run $&pass has not settled (rail $&rail_residue_mv mV, frequency $&freq_residue_mhz MHz between its last windows)"
    let unsettled = 1
  end
  if pass = 0
    let f_final = f2
    let rail_final = r2
    let gate_final = -1
    meas tran gate_final avg v(xdut.xldo.gate) from=$&w2 to=$&tstop > /dev/null
    let vsg_final = supply - gate_final
    print rail_residue_mv freq_residue_mhz
  else
    let inphase_rail_residue_mv = rail_residue_mv
    let inphase_freq_residue_mhz = freq_residue_mhz
    print inphase_rail_residue_mv inphase_freq_residue_mhz
  end

  * OUTPUTS BEFORE RUN
  if pass = 0
    meas tran t_run when v(xdut.run)=$&th rise=1 > /dev/null
    if t_run < t0
      echo "startup: run never rises"
      quit 1
    end
    let high_p = -1
    let high_n = -1
    meas tran high_p max v(lo_p) from=0 to=$&t_run > /dev/null
    meas tran high_n max v(lo_n) from=0 to=$&t_run > /dev/null
    let before_run = 100 * high_p / supply
    if high_n > high_p
      let before_run = 100 * high_n / supply
    end
    let rail_max = -1
    meas tran rail_max max v(xdut.vrail) from=$&t0 to=$&tstop > /dev/null
    let overshoot = 100 * (rail_max - rail_final) / rail_nominal
  end

  * PERIOD BY PERIOD
  * Each lo_p period must show full swing on both outputs and a3 to b3 within 10 degrees
  * of antiphase. The last failing period ends the search, so the figure is the start of
  * the unbroken good run that lasts to the end of the window. The cold run also keeps the end
  * of the last period whose frequency lies outside the band around the final frequency.
  * Every result is preset to -1 because a failed meas leaves the previous value in place.
  let tlast = tstop - 2n
  let settled = -1
  let count = 0
  let missed = 0
  let edge = -1
  let outside = -1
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
    let f_period = 1e-6 / (next - edge)
    if abs(f_period - f_final) > band * f_final | outside < 0
      let outside = next
    end
    let edge = next
    let count = count + 1
  end

  * A good run shorter than 20 ns cannot show that the LO holds, so it gives no time.
  if missed = 0 & settled >= 0 & edge >= tlast & settled <= tlast - 20n
    if pass = 0
      let t_cold = (settled - t0) * 1e9
      let t_freq = (outside - t0) * 1e9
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
if unsettled
  quit 1
end
let t_run_ns = (t_run - 5n) * 1e9
let lo_before_run_pct = before_run
let rail_overshoot_pct = overshoot
let t_freq_1pct_ns = t_freq
let freq_final_mhz = f_final
print t_run_ns lo_before_run_pct rail_overshoot_pct t_freq_1pct_ns freq_final_mhz
.endc
.end
