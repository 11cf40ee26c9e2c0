lo: whole LO at the band plan's typical point, tuned back into the channel where it runs outside
vrefs vrefs 0 0.9
rref vrefs vref 1k
vens ens 0 {vdd}
ren ens en 100
.include benches/fixture.spice

* START STATE
* The operating point holds the ring's nodes and draws another current, so the pass gate,
* the tuning node and the buffer gates are started where the settling passes found them.
* The divider's tap is left to the operating point: its units' mismatch moves it off rail / 1.5,
* and the feed-forward capacitor then takes tens of ns to let a forced start go.
.param vsg_ic=0.6 vcg_ic=0.264 ga_ic=0.9 gb_ic=0.9 rail_ic=1.35
.ic v(xdut.xldo.gate)={vdd - vsg_ic} v(xdut.vrail)={rail_ic} v(xdut.run)={vdd}
+ v(xdut.xcore.a1)=0 v(xdut.xcore.b1)=1.35 v(xdut.xcore.a2)=1.35 v(xdut.xcore.b2)=0 v(xdut.a3)=0.2 v(xdut.b3)=1.1
+ v(xdut.xcore.vcg)={vcg_ic} v(xdut.xbuf.ga)={ga_ic} v(xdut.xbuf.gb)={gb_ic}

.save v(lo_p) v(lo_n) i(vsup) v(xdut.vrail) v(xdut.a3) v(xdut.xldo.gate) v(xdut.xcore.vcg) v(xdut.xbuf.ga) v(xdut.xbuf.gb)

.control
* Vectors made in the constants plot stay visible from every later analysis.
setplot const
let supply = @vsup[dc]
let th = supply / 2
let mid = 0.675

* TUNING TARGETS
let typical_code = 5
let typical_vc = 0.44
let search_vc = 0.35
let target = 2440
let coarse_margin = 20   $ MHz, more than the coarse passes' error
let low_edge = 2400
let high_edge = 2480

* SETTLING PASS LIMITS
let pass_stop = 6.5n
let pass_step = 4p
let rail_tolerance = 0.5m
let rail_sag = 50m   $ a rail this far off can show no clean ring periods
let rail_target = 1.35
let buffer_tolerance = 1m   $ V/ns of the buffer gates
let drift_tolerance = 0.05m   $ V/ns of the tuning node
let pass_max = 8
let long_stop = 40n

* MEASURED RUN
* Rising edges of lo_p from the start: skip, then two windows of equal length.
let skip = 16
let periods = 8
let extend_max = 6
let freq_tolerance = 1
let rail_settle = 1m

* STATE CARRIED BETWEEN RUNS
let code = typical_code
let vc = typical_vc
let vsg = 0.6
let vcg = 0.6 * vc
let ga = th
let gb = th
let vc_run = vc
let mode = 0
let measure = 0
let last_code = -1
let pass_code = -1
let pass_vc = -1
let loose = 0
let scale = 1
let typical_freq_mhz = -1
let last_f = -1
let passes = 0
let weight = 8
let base = 0
let f_base = -1
let f_next = -1
let vc_prev = -1
let f_prev = -1
let solve_count = 0
let retune = 0
let best_vc = vc
let best_err = 1e9
let f_coarse = -1
let f_fine = -1
let done = 0
let simulations = 0
let vsg_a = 0
let error_a = 0
let vcg_a = 0
let drift_a = 0
let vsg_b = 0
let vcg_b = 0
let error = 0
let n = 0
let half = 0
let edge_b = 0
let edge_c = 0
let span = 1
let g1 = 0
let a1 = 0
let a2 = 0
let b1 = 0
let b2 = 0
let ga_a = 0
let gb_a = 0
let ga_b = 0
let gb_b = 0
let drift_ga = 0
let drift_gb = 0
let drift_ga_a = 0
let drift_gb_a = 0
let td = -1
let rail = 1.35
let rail_late = 0
let g2 = 0
let c1 = 0
let c2 = 0
let dev = 1
let drift = 1
let f1 = -1
let f2 = -1
let r1 = 0
let r2 = 0
let ta = -1
let tb = -1
let tc = -1
let t1 = -1
let t2 = -1
let freq_mhz = -1
let duty_p_pct = -1
let duty_n_pct = -1
let skew_deg = 0
let idd_ma = -1
let freq_residue_mhz = 0
let rail_residue_mv = 0
let periods_run = 0

let stop_at = 0
let round = 0
let rounds = 1
let long_done = 0
let late = 0
let tmax = 0
let extended = 0
let settled = 0
let first = 0
let middle = 0
let slope = 0
let period = 0
let window = 0
let hp = 0
let hn = 0
let sk = 0
let k = 0
let ed = 0
let rp = 0
let fp = 0
let rn = 0
let fn = 0
let duty_p_first = 0
let duty_n_first = 0
let duty_residue_pct = 0
let isup = 0
let vc_v = 0
let moves_down = 0
let moves_up = 0

while done = 0

  * SETTLING PASSES
  * Short coarse runs find the pass gate's Vsg that holds the rail at 1.35 V from the start and
  * the tuning node's start, each by a secant. The ring's start kicks the tuning node, so its
  * start is the one that leaves it still afterwards. The buffer gates start from the last
  * pass's means.
  let vcg = vcg + 0.6 * (vc - vc_run)   $ the core's divider
  let vc_run = vc
  alterparam code = $&code
  alterparam vc_set = $&vc
  let n = 0
  let passes = pass_max
  if mode = 3 & code = last_code
    let passes = 0
    let f_coarse = last_f
  end
  if code = pass_code & vc = pass_vc & mode < 5
    let passes = 0
  end
  let loose = 1
  if mode = 0 | mode = 5
    let loose = 0
  end
  let rounds = 1
  if long_done = 0 & passes > 0
    let rounds = 2
  end
  let round = 0
  while round < rounds
    let n = 0
    while n < passes
      alterparam vsg_ic = $&vsg
      alterparam vcg_ic = $&vcg
      alterparam ga_ic = $&ga
      alterparam gb_ic = $&gb
      alterparam rail_ic = $&rail
      reset
      tran $&pass_step $&pass_stop 0 $&pass_step
      let simulations = simulations + 1

      * A guessed gate can put the rail far off at a slow or fast corner, and the next pass then
      * starts from a gate moved by half the rail's error, because the whole error overshoots.
      let late = pass_stop / 2
      let rail_late = -1k
      meas tran rail_late avg v(xdut.vrail) from=$&late to=$&pass_stop > /dev/null
      if rail_late < -1
        echo "lo: a settling pass lost the rail"
        quit 1
      end
      let dev = rail_late - rail_target
      if abs(dev) > rail_sag
        echo "lo: pass code $&code vc $&vc vsg $&vsg: the rail is $&dev V off"
        let vsg = vsg - 0.5 * dev
        if vsg < 0.2
          let vsg = 0.2
        end
        if vsg > 1.2
          let vsg = 1.2
        end
        let n = n + 1
        continue
      end

      * whole ring periods from 2 ns on, in two equal windows
      let t1 = -1
      let t2 = -1
      let tb = -1
      let tc = -1
      let f_coarse = -1
      meas tran t1 when v(xdut.a3)=$&mid rise=1 td=2n > /dev/null
      meas tran t2 when v(xdut.a3)=$&mid rise=2 td=2n > /dev/null
      if t1 < 0 | t2 <= t1
        echo "lo: the ring does not run at code $&code, vc $&vc V"
        quit 1
      end
      let half = floor((pass_stop - t1 - 0.2n) / (2 * (t2 - t1)))
      if half < 1
        echo "lo: the ring runs too slowly for a settling pass at code $&code, vc $&vc V"
        quit 1
      end
      let edge_b = half + 1
      let edge_c = 2 * half + 1
      meas tran tb when v(xdut.a3)=$&mid rise=$&edge_b td=2n > /dev/null
      meas tran tc when v(xdut.a3)=$&mid rise=$&edge_c td=2n > /dev/null
      if tb <= t1 | tc <= tb
        echo "lo: the ring's period changed too much within a settling pass at code $&code, vc $&vc V"
        quit 1
      end
      let f_coarse = 1e-6 * 2 * half / (tc - t1)
      let r1 = -1k
      let g1 = -1k
      let g2 = -1k
      let c1 = -1k
      let c2 = -1k
      let a1 = -1k
      let a2 = -1k
      let b1 = -1k
      let b2 = -1k
      meas tran r1 avg v(xdut.vrail) from=$&t1 to=$&tc > /dev/null
      meas tran g1 avg v(xdut.xldo.gate) from=$&t1 to=$&tb > /dev/null
      meas tran g2 avg v(xdut.xldo.gate) from=$&tb to=$&tc > /dev/null
      meas tran c1 avg v(xdut.xcore.vcg) from=$&t1 to=$&tb > /dev/null
      meas tran c2 avg v(xdut.xcore.vcg) from=$&tb to=$&tc > /dev/null
      meas tran a1 avg v(xdut.xbuf.ga) from=$&t1 to=$&tb > /dev/null
      meas tran a2 avg v(xdut.xbuf.ga) from=$&tb to=$&tc > /dev/null
      meas tran b1 avg v(xdut.xbuf.gb) from=$&t1 to=$&tb > /dev/null
      meas tran b2 avg v(xdut.xbuf.gb) from=$&tb to=$&tc > /dev/null
      if r1 < -1 | g1 < -1 | g2 < -1 | c1 < -1 | c2 < -1 | a1 < -1 | a2 < -1 | b1 < -1 | b2 < -1
        echo "lo: a settling pass lost a measure"
        quit 1
      end
      let span = 1e9 * (tc - t1) / 2
      let dev = r1 - rail_target
      let drift = (c2 - c1) / span
      let drift_ga = (a2 - a1) / span
      let drift_gb = (b2 - b1) / span
      echo "lo: pass code $&code vc $&vc vsg $&vsg vcg $&vcg ga $&ga gb $&gb: rail error $&dev V, drift of vcg $&drift, ga $&drift_ga, gb $&drift_gb V/ns, $&f_coarse MHz"

      * tuning points only need the frequency to a few MHz
      let scale = 1 + 4 * loose
      if abs(dev) < scale * rail_tolerance & abs(drift) < scale * drift_tolerance & abs(drift_ga) < scale * buffer_tolerance & abs(drift_gb) < scale * buffer_tolerance
        break
      end
      let error = dev
      let vsg_b = vsg
      let vcg_b = vcg
      if n = 0
        let vsg = vsg - dev
      else
        if abs(error - error_a) > 1u
          let vsg = vsg_b - error * (vsg_b - vsg_a) / (error - error_a)
        end
      end
      let ga_b = ga
      let gb_b = gb
      if n = 0
        let vcg = vcg + 20 * drift
        let ga = ga + 4 * drift_ga
        let gb = gb + 4 * drift_gb
      else
        if abs(drift - drift_a) > 0.1u
          let vcg = vcg_b - drift * (vcg_b - vcg_a) / (drift - drift_a)
        end
        * a buffer gate's drift over a pass is not always monotonic in its start, and a secant
        * slope of the wrong sign steps back and forth, so such a step follows the drift instead
        let ga = ga_b + 4 * drift_ga
        if abs(drift_ga - drift_ga_a) > 1u & abs(ga_b - ga_a) > 1u
          if (drift_ga - drift_ga_a) / (ga_b - ga_a) < 0
            let ga = ga_b - drift_ga * (ga_b - ga_a) / (drift_ga - drift_ga_a)
          end
        end
        let gb = gb_b + 4 * drift_gb
        if abs(drift_gb - drift_gb_a) > 1u & abs(gb_b - gb_a) > 1u
          if (drift_gb - drift_gb_a) / (gb_b - gb_a) < 0
            let gb = gb_b - drift_gb * (gb_b - gb_a) / (drift_gb - drift_gb_a)
          end
        end
      end
      let vsg_a = vsg_b
      let error_a = error
      let vcg_a = vcg_b
      let drift_a = drift
      let ga_a = ga_b
      let gb_a = gb_b
      let drift_ga_a = drift_ga
      let drift_gb_a = drift_gb

      * a secant across two nearly equal drifts can throw a node far off, so no node moves more
      * than 0.1 V a pass and the buffer gates stay between ground and the supply
      if abs(vcg - vcg_b) > 0.1
        let vcg = vcg_b + 0.1 * (vcg - vcg_b) / abs(vcg - vcg_b)
      end
      if abs(ga - ga_b) > 0.1
        let ga = ga_b + 0.1 * (ga - ga_b) / abs(ga - ga_b)
      end
      if abs(gb - gb_b) > 0.1
        let gb = gb_b + 0.1 * (gb - gb_b) / abs(gb - gb_b)
      end
      if ga < 0
        let ga = 0
      end
      if ga > supply
        let ga = supply
      end
      if gb < 0
        let gb = 0
      end
      if gb > supply
        let gb = supply
      end
      if vsg < 0.2
        let vsg = 0.2
      end
      if vsg > 1.2
        let vsg = 1.2
      end
      if vcg < 0
        let vcg = 0
      end
      if vcg > 1.2
        let vcg = 1.2
      end
      let n = n + 1
    end
    * LONG PASS
    * The first point also gets one long coarse pass, which lets the regulator find its own rail,
    * because its offset puts the rail a few mV from 1.35 V and the loop needs tens of ns to get
    * there. The passes then run again at that rail.
    if round = 0 & rounds = 2
      let long_done = 1
      alterparam vsg_ic = $&vsg
      alterparam vcg_ic = $&vcg
      alterparam ga_ic = $&ga
      alterparam gb_ic = $&gb
      alterparam rail_ic = $&rail
      reset
      tran $&pass_step $&long_stop 0 $&pass_step
      let simulations = simulations + 1
      let late = long_stop - 2n
      let r2 = -1
      let g2 = -1
      meas tran r2 avg v(xdut.vrail) from=$&late to=$&long_stop > /dev/null
      meas tran g2 avg v(xdut.xldo.gate) from=$&late to=$&long_stop > /dev/null
      if r2 < 0 | g2 < 0
        echo "lo: the long pass lost a measure"
        quit 1
      end
      let r1 = -1
      let late = long_stop - 6n
      let tc = long_stop - 4n
      meas tran r1 avg v(xdut.vrail) from=$&late to=$&tc > /dev/null
      let dev = 1e3 * (r2 - r1)
      echo "lo: long pass ends with rail $&r2 V, moving $&dev mV in 4 ns"
      let vsg = supply - g2
      let rail = r2
      let rail_target = r2
    end
    let round = round + 1
  end

  let pass_code = code
  let pass_vc = vc

  * MEASURED RUN
  * Only the nominal point and the tuned point get one. It stops after two windows, and goes on
  * one window at a time while rail or frequency still moves between them.
  if mode = 0
    let typical_freq_mhz = f_coarse
  end
  let measure = 0
  if mode = 5 | (mode = 0 & f_coarse > low_edge - coarse_margin & f_coarse < high_edge + coarse_margin)
    let measure = 1
  end
  if measure = 1
    alterparam vsg_ic = $&vsg
    alterparam vcg_ic = $&vcg
    alterparam ga_ic = $&ga
    alterparam gb_ic = $&gb
    alterparam rail_ic = $&rail
    reset
    let periods_run = skip + 2 * periods
    let stop_at = (periods_run + 2) / (f_coarse * 1e6) + 2n
    let tmax = (skip + (2 + extend_max) * periods + 4) / (f_coarse * 1e6) + 2n
    stop when time > $&stop_at
    tran 1p $&tmax 0 1p
    let simulations = simulations + 1
    let extended = 0
    let settled = 0
    let f1 = -1
    let f2 = -1
    let freq_residue_mhz = 0
    let rail_residue_mv = 0
    while extended <= extend_max
      let first = periods_run - 2 * periods
      let middle = periods_run - periods
      let ta = -1
      let tb = -1
      let tc = -1
      meas tran ta when v(lo_p)=$&th rise=$&first > /dev/null
      meas tran tb when v(lo_p)=$&th rise=$&middle > /dev/null
      meas tran tc when v(lo_p)=$&th rise=$&periods_run > /dev/null
      if ta > 0 & tb > ta & tc > tb
        let f1 = 1e-6 * periods / (tb - ta)
        let f2 = 1e-6 * periods / (tc - tb)
        let r1 = -1
        let r2 = -1
        meas tran r1 avg v(xdut.vrail) from=$&ta to=$&tb > /dev/null
        meas tran r2 avg v(xdut.vrail) from=$&tb to=$&tc > /dev/null
        if r1 < 0 | r2 < 0
          echo "lo: lost the rail in the measured windows"
          quit 1
        end
        let freq_residue_mhz = f2 - f1
        let rail_residue_mv = 1e3 * (r2 - r1)
        if abs(freq_residue_mhz) <= freq_tolerance & abs(rail_residue_mv) <= 1e3 * rail_settle
          let settled = 1
          break
        end
        echo "lo: not settled after $&periods_run periods (frequency $&freq_residue_mhz MHz, rail $&rail_residue_mv mV)"
      else
        echo "lo: lo_p has fewer than $&periods_run rising edges"
      end
      let extended = extended + 1
      if extended > extend_max
        break
      end
      let periods_run = periods_run + periods
      let stop_at = stop_at + periods * 1e-6 / f_coarse
      delete all
      stop when time > $&stop_at
      resume
    end
    delete all
    if settled = 0
      let freq_mhz = f2
      print freq_mhz freq_residue_mhz rail_residue_mv periods_run
      echo "error: the run has not settled after $&periods_run periods at code $&code, vc $&vc V"
      quit 1
    end
    let f_fine = f2

    * the regulator's offset keeps the rail a few mV off 1.35 V, so later passes aim at this run's rail
    let rail_target = r2
    let rail = r2
  end

  * NEXT POINT
  * 0 nominal, 1 bit search at the search voltage, 2 and 3 the searched code and the one above,
  * 4 vc solve on the coarse passes, 5 tuned point measured.
  if mode = 0
    if measure = 1
      let typical_freq_mhz = f_fine
    end
    if measure = 1 & f_fine >= low_edge & f_fine <= high_edge
      let done = 1
    else
      echo "lo: $&typical_freq_mhz MHz at the typical point, tuning into the channel"
      let mode = 1
      let base = 0
      let f_base = -1
      let weight = 8
      let code = weight
      let vc = search_vc
    end
  else
    if mode = 1
      let last_code = code
      let last_f = f_coarse
      if f_coarse >= target
        let base = code
        let f_base = f_coarse
      end
      let weight = weight / 2
      if weight >= 1
        let code = base + weight
      else
        let code = base
        let mode = 2
        if f_base > 0
          let mode = 3
          let code = base + 1
          if base = 15
            let mode = 4
            let code = base
          end
        end
      end
    else
      if mode = 2
        let f_base = f_coarse
        let mode = 3
        let code = base + 1
        if base = 15
          let mode = 4
          let code = base
        end
      else
        if mode = 3
          let f_next = f_coarse
          let code = base
          let f_prev = f_base
          if abs(f_next - target) < abs(f_base - target)
            let code = base + 1
            let f_prev = f_next
          end
          let mode = 4
          let vc_prev = search_vc
          let best_vc = search_vc
          let best_err = abs(f_prev - target)
          let vc = search_vc + (target - f_prev) / 400
          let solve_count = 0
        else
          if mode = 4
            if abs(f_coarse - target) < best_err
              let best_err = abs(f_coarse - target)
              let best_vc = vc
            end
            let solve_count = solve_count + 1
            if best_err < 5 | solve_count >= 5
              let vc = best_vc
              let mode = 5
            else
              * a vc held at its limit leaves no slope, and the default one keeps it there
              let slope = 400
              if abs(vc - vc_prev) > 1u
                let slope = (f_coarse - f_prev) / (vc - vc_prev)
              end
              if slope < 50
                let slope = 400
              end
              let vc_prev = vc
              let f_prev = f_coarse
              let vc = vc + (target - f_coarse) / slope
            end
          else
            * tuned point: up to two more vc steps from the fine runs while it still lies outside
            if f_fine >= low_edge & f_fine <= high_edge
              let done = 1
            else
              let retune = retune + 1
              let vc_v = vc + (target - f_fine) / 400
              if vc_v < 0.1
                let vc_v = 0.1
              end
              if vc_v > 1.2
                let vc_v = 1.2
              end

              * at a vc limit, or after the steps, the next code toward the channel gets a vc solve
              * of its own, once in each direction, and after that the measured figure stands
              if abs(vc_v - vc) < 1u | retune > 2
                let vc_v = vc
                let done = 1
                if f_fine < low_edge & code > 0 & moves_down = 0
                  let moves_down = 1
                  let code = code - 1
                  let done = 0
                end
                if f_fine > high_edge & code < 15 & moves_up = 0
                  let moves_up = 1
                  let code = code + 1
                  let done = 0
                end
                if done = 0
                  echo "lo: $&f_fine MHz at the vc limit, solving vc at code $&code"
                  let mode = 4
                  let vc_v = search_vc
                  let vc_prev = search_vc
                  let best_vc = search_vc
                  let best_err = 1e9
                  let solve_count = 0
                  let retune = 0
                end
              end
              let vc = vc_v
            end
          end
        end
      end
    end
  end
  if vc < 0.1
    let vc = 0.1
  end
  if vc > 1.2
    let vc = 1.2
  end
end

* FIGURES FROM THE LAST WINDOW
* Duty and skew are taken in both windows, and the change between them is printed.
let freq_mhz = f_fine
let period = 1e-6 / freq_mhz
let window = 0
while window < 2
  let first = periods_run - (2 - window) * periods
  let hp = 0
  let hn = 0
  let sk = 0
  let k = 0
  while k < periods
    let ed = first + k
    let rp = -1
    let fp = -1
    let rn = -1
    let fn = -1
    meas tran rp when v(lo_p)=$&th rise=$&ed > /dev/null
    meas tran fp when v(lo_p)=$&th fall=1 td=$&rp > /dev/null
    meas tran rn when v(lo_n)=$&th rise=1 td=$&rp > /dev/null
    meas tran fn when v(lo_n)=$&th fall=1 td=$&rn > /dev/null
    if rp < 0 | fp < rp | rn < rp | fn < rn
      echo "lo: lost an edge of lo_p or lo_n in the measured windows"
      quit 1
    end
    let hp = hp + (fp - rp)
    let hn = hn + (fn - rn)
    let sk = sk + ((rn + fn) - (rp + fp)) / 2 - period / 2
    let k = k + 1
  end
  if window = 0
    let duty_p_first = 100 * hp / periods / period
    let duty_n_first = 100 * hn / periods / period
  end
  let window = window + 1
end
let duty_p_pct = 100 * hp / periods / period
let duty_n_pct = 100 * hn / periods / period
let skew_deg = 360 * sk / periods / period
let duty_residue_pct = duty_p_pct - duty_p_first
if abs(duty_n_pct - duty_n_first) > abs(duty_residue_pct)
  let duty_residue_pct = duty_n_pct - duty_n_first
end
let isup = 1
meas tran isup avg i(vsup) from=$&tb to=$&tc > /dev/null
if isup > 0
  echo "lo: lost the supply current"
  quit 1
end
let idd_ma = -1000 * isup
let vc_v = vc
print freq_mhz code vc_v duty_p_pct duty_n_pct skew_deg idd_ma
print typical_freq_mhz freq_residue_mhz rail_residue_mv duty_residue_pct periods_run simulations
.endc
.end
