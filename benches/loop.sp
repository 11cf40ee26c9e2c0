loop: ring-rail regulator loop gain broken at the sense line by double injection, with a step estimate

* STEP TIMING
* The LO starts cold from en at 5 ns and settles before the step.
.param tstep=280n dref=5m
.csparam tstep={tstep}

* FIXTURES
* One fixed band code and control voltage at every corner.
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5
vrefs vrefs 0 pwl(0 0.9 {tstep} 0.9 {tstep + 50p} {0.9 + dref})
rref vrefs vref 1k
vens ens 0 dc 0 pwl(0 0 5n 0 {5n + 50p} {vdd})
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
* The top with a probe on the regulator's sense line for the double-injection check: a 0 V source in
* series and a 0 A source into the rail, both silent in the transient. Apart from them it must stay
* the same as cells/cobring_lo.spice, which a test compares line by line.
.subckt cobring_lo_probed vdd vss en vref vc band3 band2 band1 band0 lo_p lo_n

* BLOCKS
* The buffers follow run, so both outputs stay low until the ring is released.
xldo vdd vss en vref vrail sense run cobring_ldo
vprobe sense vrail dc 0 ac 0
iprobe 0 vrail dc 0 ac 0
xcore vrail vss vc band3 band2 band1 band0 run a3 b3 cobring_core
xbuf vdd vss run a3 b3 lo_p lo_n cobring_buffer

* RAIL DECOUPLING
* 14.4 pF holds the ring's 0.2 pC per edge to about 15 mV and keeps the output pole above the loop's crossover.
xcr0 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr1 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr2 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr3 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr4 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr5 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr6 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr7 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* SUPPLY DECOUPLING
xcs0 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 10.8 pF local charge for the buffers' edges
xcs1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs5 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends cobring_lo_probed
xdut vdd 0 en vref vc band3 band2 band1 band0 lo_p lo_n cobring_lo_probed

* MIXER GATE LOAD
vmix mix 0 0.6
xmp1 mix lo_p mix 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp2 mix lo_p mix 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn1 mix lo_n mix 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn2 mix lo_n mix 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ic v(xdut.xldo.gate)={vdd} v(xdut.vrail)=0 v(xdut.run)=0

* Only the last 30 ns before the step and the 200 ns after it are kept.
.save v(xdut.xldo.ramp) v(xdut.xldo.fb) v(xdut.vrail) v(lo_p) v.xdut.vprobe#branch

.control

* SETTLE, THEN STEP
* A rail that still moves before the step moves the step 200 ns later, up to twice, so a slow
* corner keeps its record. The step time reaches the sources through alterparam.
let step_at = tstep
let tries = 0
let recorded = 0
while tries < 3
  let stop_at = step_at + 200n
  let start_at = step_at - 30n
  if tries > 0
    alterparam tstep = $&step_at
    reset
  end
  tran 5p $&stop_at $&start_at
  let early = step_at - 15n
  let earlier = step_at - 30n
  let late = stop_at - 20n

  * RING RUNNING
  * A stopped ring leaves the regulator unloaded, so its record is not judged.
  let lo_high = -1
  let lo_low = -1
  meas tran lo_high max v(lo_p) from=$&late to=$&stop_at
  meas tran lo_low min v(lo_p) from=$&late to=$&stop_at
  let lo_swing_pct = 100 * (lo_high - lo_low) / @vsup[dc]
  if lo_high < 0 | lo_swing_pct < 80
    echo "loop: the ring is not running, no step record written"
    print lo_swing_pct
    quit 1
  end

  * RAIL AROUND THE STEP
  let rail_before = -1
  let rail_pre = -1
  meas tran rail_before avg v(xdut.vrail) from=$&earlier to=$&early
  meas tran rail_pre avg v(xdut.vrail) from=$&early to=$&step_at
  let rail_drift_mv = (rail_pre - rail_before) * 1e3
  if rail_before > 0 & rail_pre > 0 & abs(rail_drift_mv) <= 0.1
    let recorded = 1
    break
  end
  echo "loop: the rail still moves before the step at $&step_at s"
  let step_at = step_at + 200n
  let tries = tries + 1
end
if recorded = 0
  echo "loop: the rail still moves before the step, no step record written"
  print rail_drift_mv
  quit 1
end
let rail_post = -1
meas tran rail_post avg v(xdut.vrail) from=$&late to=$&stop_at
if rail_post < 0
  echo "loop: no rail after the step, no step record written"
  quit 1
end
let rail_offset_mv = (rail_pre - 1.35) * 1e3
let rail_step_mv = (rail_post - rail_pre) * 1e3
let step_ns = step_at * 1e9
print rail_offset_mv rail_step_mv rail_drift_mv step_ns

* The OTA's own reference input is recorded, because vref reaches it through the soft-start filter.
wrdata loop.txt v(xdut.xldo.ramp) v(xdut.xldo.fb)

* DOUBLE INJECTION AT THE OPERATING POINT
* The row's figure. The operating point holds the ring at its metastable point, where it draws
* another current than when running; the ring's running load is not applied here. The first run
* drives the series source, the second the current source, and the post script forms the loop gain
* from the rail voltage and the probe current.
set wr_singlescale
set wr_vecnames
let vdd_level = @vsup[dc]
alter @vens[dc] = vdd_level
alter @v.xdut.vprobe[acmag] = 1
ac dec 20 10k 10g
let rail_ac = v(xdut.vrail)
wrdata loop_ac_voltage.txt rail_ac
alter @v.xdut.vprobe[acmag] = 0
alter @i.xdut.iprobe[acmag] = 1
ac dec 20 10k 10g
let probe_ac = -i(v.xdut.vprobe)
wrdata loop_ac_current.txt probe_ac
.endc
.end
