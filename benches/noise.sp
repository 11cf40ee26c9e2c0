noise: phase noise at 10 MHz offset, an estimate from .noise on one delay stage
* The figure is an estimate, not a simulation of phase noise. ngspice has no periodic noise
* analysis and its devices are silent in transient, so the stage's noise current is taken from
* .noise at its balanced point and turned into timing jitter by the jitter-per-stage method.
* The rail is an ideal 1.35 V source here, so regulator noise is not counted.

.param dvc=0 vm=0.675
.param code=7 vc_set=0.35 vcg_ic=0.21

* FIXTURES
vr vrail 0 1.35
* vc steps by dvc for the tuning gain
vvcs vcs 0 {vc_set}
vdvc vcstep vcs dc {dvc}
vl3 level3 0 {1.35 * floor(code / 8)}
vl2 level2 0 {1.35 * (floor(code / 4) - 2 * floor(code / 8))}
vl1 level1 0 {1.35 * (floor(code / 2) - 2 * floor(code / 4))}
vl0 level0 0 {1.35 * (code - 2 * floor(code / 2))}
btemp kelvin 0 v = temper + 273.15

* RUNNING RING
* Gives the frequency, the edge rate at a ring node and the tuning gain.
rvc vcstep vc 1k
cvc vc 0 20p
.include cells/cobring_delay.spice
.include cells/cobring_bank.spice
xcore vrail 0 vc level3 level2 level1 level0 vrail a3 b3 cobring_core
cla a3 0 9f $ buffer input
clb b3 0 9f $ buffer input

* STAGE UNDER TEST
* Inputs and outputs are held at the balanced point by sources, and the current-controlled
* sources turn the output short-circuit currents into voltages that .noise can read.
* The stage's tuning gate and well follow the core's through noiseless copies. The vc divider's
* noise is counted once, as frequency modulation, and the well bias's noise is not counted.
bvcg vcgn 0 v = v(xcore.vcg)
bwell welln 0 v = v(xcore.vwell)
vina ina 0 {vm}
vinb inb 0 {vm}
xdut ina inb outa outb vcgn vrail welln 0 cobring_delay
vouta outa 0 {vm}
voutb outb 0 {vm}
hsa sa 0 vouta 1
hsb sb 0 voutb 1
* noise analysis input, apart from the stage
vnoise nin 0 dc 0 ac 1
rnoise nin 0 1k

* STAGE LOAD
xnext outa outb nexta nextb vcgn vrail welln 0 cobring_delay
vnexta nexta 0 {vm}
vnextb nextb 0 {vm}
xbanka outa vcgn vrail 0 level3 level2 level1 level0 cobring_bank
xbankb outb vcgn vrail 0 level3 level2 level1 level0 cobring_bank
cwa outa 0 4f
cwb outb 0 4f

* BALANCED POINT
* A copy of the stage with each input tied to its own output settles at the point where
* input and output sit at the same level.
xcopy ma mb ma mb vcgn vrail welln 0 cobring_delay

.ic v(xcore.a1)=0 v(xcore.b1)=1.35 v(xcore.a2)=1.35 v(xcore.b2)=0 v(a3)=0.2 v(b3)=1.1 v(xcore.vcg)={vcg_ic}
.save v(xcore.a1) v(xcore.b1) v(vc) v(vcstep) v(xcore.vcg) v(ma) v(kelvin) i(vouta) v(sa) v(sb) onoise_spectrum inoise_spectrum onoise_total inoise_total

.control
* Values are carried between analyses as variables, because every analysis opens a new plot.
set offset = 10e6

* BAND POINT
* The ring on its ideal rail is tuned the way the chip's band search and loop tune it: one
* bit at a time at the search voltage, then the nearer of the last code and the next, then vc
* by secant. Short runs are enough here, because the figure needs the point to a few MHz only.
* They hold nine periods down to about 1.1 GHz.
setplot const
let target = 2440
let search_vc = 0.35
let tolerance = 3
let mode = 1
let weight = 8
let base = 0
let f_base = -1
let run_code = 8
let run_vc = search_vc
let f_run = -1
let f_next = -1
let point_code = 0
let f_point = -1
let vc_prev = -1
let f_prev = -1
let best_vc = 0
let best_error = 1e9
let slope = 400
let solves = 0
let ta = -1
let tb = -1
let done = 0
let kick = 0
let vcg_run = 0
let vcg_mean = -1
let vc_mean = -1
let last = 0
let first = 0
let middle = 0
let stop_at = 0
let extended = 0
let residue = 0
let fring = 0
let t0 = -1
let tmid = -1
let t1 = -1
while done = 0
  alterparam code = $&run_code
  alterparam vc_set = $&run_vc
  let vcg_run = 0.6 * run_vc + kick
  alterparam vcg_ic = $&vcg_run
  reset
  tran 2p 9n
  let ta = -1
  let tb = -1
  meas tran ta when v(xcore.a1)=0.675 rise=3 > /dev/null
  meas tran tb when v(xcore.a1)=0.675 rise=9 > /dev/null
  if ta < 0 | tb <= ta
    echo "error: the ring does not run at code $&run_code, vc $&run_vc V"
    quit 1
  end
  let f_run = 1e-6 * 6 / (tb - ta)
  echo "noise: code $&run_code vc $&run_vc V: $&f_run MHz"

  * the tuning node starts from the divider's level, moved by the kick of the last run
  let vcg_mean = -1
  let vc_mean = -1
  meas tran vcg_mean avg v(xcore.vcg) from=$&ta to=$&tb > /dev/null
  meas tran vc_mean avg v(vc) from=$&ta to=$&tb > /dev/null
  if vcg_mean < 0 | vc_mean < 0
    echo "error: the tuning node was not measured"
    quit 1
  end
  let kick = kick + 0.6 * vc_mean - vcg_mean

  * bits, then code 0 if no bit was kept, then the next code up
  if mode = 1
    if f_run >= target
      let base = run_code
      let f_base = f_run
    end
    let weight = weight / 2
    if weight >= 1
      let run_code = base + weight
    else
      let mode = 3
      if run_code = base + 1
        let f_next = f_run
        let mode = 4
      end
      let run_code = base + 1
      if f_base < 0
        let mode = 2
        let run_code = base
      end
    end
  else
    if mode = 2
      let f_base = f_run
      let mode = 3
      let run_code = base + 1
    else
      if mode = 3
        let f_next = f_run
        let mode = 4
      else
        if abs(f_run - target) < best_error
          let best_error = abs(f_run - target)
          let best_vc = run_vc
        end
        let solves = solves + 1
        if best_error < tolerance | solves >= 4
          let done = 1
        else
          if abs(run_vc - vc_prev) > 1m
            let slope = (f_run - f_prev) / (run_vc - vc_prev)
          end
          if slope < 50
            let slope = 400
          end
          let vc_prev = run_vc
          let f_prev = f_run
          let run_vc = run_vc + (target - f_run) / slope
        end
      end
    end
  end
  if mode = 3 & run_code > 15
    let f_next = -1e9
    let mode = 4
  end

  * the nearer code starts the vc solve
  if mode = 4 & solves = 0 & done = 0 & vc_prev < 0
    let point_code = base
    let f_point = f_base
    if abs(f_next - target) < abs(f_base - target)
      let point_code = base + 1
      let f_point = f_next
    end
    let run_code = point_code
    let vc_prev = search_vc
    let f_prev = f_point
    let best_vc = search_vc
    let best_error = abs(f_point - target)
    let run_vc = search_vc + (target - f_point) / slope
  end
  if run_vc < 0.1
    let run_vc = 0.1
  end
  if run_vc > 1.2
    let run_vc = 1.2
  end
end
alterparam code = $&point_code
alterparam vc_set = $&best_vc
echo "band_code = $&point_code"
echo "band_vc_v = $&best_vc"

* TUNING NODE START
* The ring's first edges kick the tuning node, which then needs tens of ns to settle. Short runs
* find by secant the start from which it stays still.
setplot const
let vcg_start = 0.6 * best_vc + kick
let vcg_b = 0
let vcg_a = 0
let drift_a = 0
let drift = 1
let pass = 0
let c1 = -1
let c2 = -1
let tc = -1
while pass < 6
  alterparam vcg_ic = $&vcg_start
  reset
  tran 2p 8n
  let ta = -1
  let tb = -1
  let tc = -1
  meas tran ta when v(xcore.a1)=0.675 rise=6 > /dev/null
  meas tran tb when v(xcore.a1)=0.675 rise=12 > /dev/null
  meas tran tc when v(xcore.a1)=0.675 rise=18 > /dev/null
  if ta < 0 | tb <= ta | tc <= tb
    echo "error: the ring does not run at the band point"
    quit 1
  end
  let c1 = -1
  let c2 = -1
  meas tran c1 avg v(xcore.vcg) from=$&ta to=$&tb > /dev/null
  meas tran c2 avg v(xcore.vcg) from=$&tb to=$&tc > /dev/null
  if c1 < 0 | c2 < 0
    echo "error: the tuning node was not measured"
    quit 1
  end
  let drift = 2 * (c2 - c1) / (1e9 * (tc - ta))
  echo "noise: vcg start $&vcg_start V drifts $&drift V/ns"
  if abs(drift) < 20u
    break
  end
  let vcg_b = vcg_start
  if pass = 0 | abs(drift - drift_a) < 0.1u
    let vcg_start = vcg_start + 20 * drift
  else
    let vcg_start = vcg_b - drift * (vcg_b - vcg_a) / (drift - drift_a)
  end
  * a secant across two nearly equal drifts can throw the node far off
  if abs(vcg_start - vcg_b) > 0.1
    let vcg_start = vcg_b + 0.1 * (vcg_start - vcg_b) / abs(vcg_start - vcg_b)
  end
  let vcg_a = vcg_b
  let drift_a = drift
  let pass = pass + 1
end
set vcg_start = "$&vcg_start"
reset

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
setplot previous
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
setplot previous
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
  let vcg_run = $vcg_start + 0.6 * $step
  alterparam vcg_ic = $&vcg_run
  reset

  * two windows of 18 periods, moved on 18 periods at a time while they disagree, because the
  * ring's start kicks the tuning node and the bank's open plates
  let last = 48
  let stop_at = 22n
  let extended = 0
  stop when time > $&stop_at
  tran 1p 90n
  while extended <= 6
    let first = last - 36
    let middle = last - 18
    let t0 = -1
    let tmid = -1
    let t1 = -1
    meas tran t0 when v(xcore.a1)=0.675 rise=$&first
    meas tran tmid when v(xcore.a1)=0.675 rise=$&middle
    meas tran t1 when v(xcore.a1)=0.675 rise=$&last
    if t0 < 0 or tmid <= t0 or t1 <= tmid
      echo "error: the ring does not run"
      quit 1
    end
    let fring = 36/(t1 - t0)
    let residue = 1e-6 * (18/(t1 - tmid) - 18/(tmid - t0))
    if abs(residue) <= 1
      break
    end
    echo "noise: not settled after $&last periods ($&residue MHz)"
    let extended = extended + 1
    if extended > 6
      break
    end
    let last = last + 18
    let stop_at = stop_at + 8n
    delete all
    stop when time > $&stop_at
    resume
  end
  delete all
  if $step = 0
    set f0_residue = "$&residue"
  else
    set fstep_residue = "$&residue"
  end
  if abs(residue) > 1
    let f_mhz = fring/1e6
    echo "f0_mhz = $&f_mhz"
    echo "f0_residue_mhz = $&residue"
    echo "error: the ring has not settled, its windows differ by $&residue MHz"
    quit 1
  end
  if $step = 0
    let slope = 0
    let n = 0
    while n < 4
      let edge = middle + n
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
echo "f0_residue_mhz = $f0_residue"
echo "kvco_residue_mhz = $fstep_residue"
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
