ring skew: ring core on an ideal 1.35 V rail at the typical point, loaded by the buffers and mixer gates
.param code=5 vc_set=0.44 rail=1.35
.param vcg_ic={0.6 * vc_set}   $ the divider's own tap, below where the ring's kick takes it

* SUPPLIES
vrail vrail 0 {rail}
vsup vdd 0 {vdd}
vrun runs 0 {vdd}
rrun runs run 100

* CONTROL VOLTAGE AND BAND BITS
vvc vcs 0 {vc_set}
rvc vcs vc 1k
cvc vc 0 20p
vb3 b3s 0 {vdd * floor(code / 8)}
vb2 b2s 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vb1 b1s 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vb0 b0s 0 {vdd * (code - 2 * floor(code / 2))}
rb3 b3s band3 100
rb2 b2s band2 100
rb1 b1s band1 100
rb0 b0s band0 100

* CORE AND BUFFER LOAD
xcore vrail 0 vc band3 band2 band1 band0 run a3 b3 cobring_core
xbuf vdd 0 vdd a3 b3 lo_p lo_n cobring_buffer

* MIXER GATES
vmix mixs 0 0.6
rmix mixs mix 50
xmp1 mix lo_p mix 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp2 mix lo_p mix 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn1 mix lo_n mix 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn2 mix lo_n mix 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* START STATE
.ic v(xcore.a1)=0 v(xcore.b1)={rail} v(xcore.a2)={rail} v(xcore.b2)=0 v(a3)=0.2 v(b3)=1.1
+ v(vc)={vc_set} v(xcore.vcg)={vcg_ic} v(xbuf.ga)={0.47 * vdd} v(xbuf.gb)={0.47 * vdd}

.save v(a3) v(b3) v(lo_p) v(lo_n)

.control
setplot const
let supply = @vsup[dc]
let mid = 0.675   $ half the ideal rail
let out_mid = supply / 2

* RUN LENGTH
* Rising edges of a3 from the start: skip, then two windows of equal length. The run goes on one
* window at a time while the frequency, a duty or a skew still moves between the two.
let skip = 24
let periods = 8
let extend_max = 6
let f_guess = 2440e6
let f_least = 1200e6   $ a ring slower than this cannot give the last window within tmax
let freq_tolerance = 1
let duty_tolerance = 0.1
let skew_tolerance = 0.1

let periods_run = skip + 2 * periods
let stop_at = (periods_run + 4) / f_guess
let tmax = (skip + (2 + extend_max) * periods + 4) / f_least
let extended = 0
let settled = 0
let f1 = -1
let f2 = -1
let freq_residue_mhz = 0
let duty_residue_pct = 0
let skew_residue_deg = 0
let duty_a = vector(2)
let duty_b = vector(2)
let skew_ab = vector(2)
let duty_p = vector(2)
let duty_n = vector(2)
let skew_pn = vector(2)
let ta = -1
let tb = -1
let tc = -1
let t_last = -1
let t_end = 0
let enough = 0
let middle = 0
let period = 0
let window = 0
let pair = 0
let first = 0
let th = 0
let hp = 0
let hn = 0
let sk = 0
let k = 0
let ed = 0
let rp = -1
let fp = -1
let rn = -1
let fn = -1
let change = 0

stop when time > $&stop_at
tran 1p $&tmax 0 1p

while extended <= extend_max
  let ta = -1
  let tb = -1
  let tc = -1
  let first = periods_run - 2 * periods
  let middle = periods_run - periods
  meas tran ta when v(a3)=$&mid rise=$&first > /dev/null
  meas tran tb when v(a3)=$&mid rise=$&middle > /dev/null
  meas tran tc when v(a3)=$&mid rise=$&periods_run > /dev/null
  let t_end = time[length(time) - 1]
  let enough = 0
  if ta > 0 & tb > ta & tc > tb
    if t_end > tc + 3 * (tc - tb) / periods
      let enough = 1
    end
  end
  if enough = 1
    let f1 = 1e-6 * periods / (tb - ta)
    let f2 = 1e-6 * periods / (tc - tb)
    let freq_residue_mhz = f2 - f1

    * DUTY AND SKEW OF BOTH PAIRS IN BOTH WINDOWS
    * Duty is high time over period. Skew is the centre of the complement's pulse less the centre
    * of the true side's pulse, less half a period, in degrees of that window's own period.
    let window = 0
    while window < 2
      let period = (tb - ta) / periods
      if window = 1
        let period = (tc - tb) / periods
      end
      let pair = 0
      while pair < 2
        if pair = 0
          set pos = a3
          set neg = b3
          let th = mid
        else
          set pos = lo_p
          set neg = lo_n
          let th = out_mid
        end
        let hp = 0
        let hn = 0
        let sk = 0
        let k = 0
        while k < periods
          let ed = first + window * periods + k
          let rp = -1
          let fp = -1
          let rn = -1
          let fn = -1
          if pair = 0
            meas tran rp when v(a3)=$&th rise=$&ed > /dev/null
          else
            * the output's rising edge that follows the ring's, whatever the buffer's delay
            let t_last = -1
            meas tran t_last when v(a3)=$&mid rise=$&ed > /dev/null
            meas tran rp when v($pos)=$&th rise=1 td=$&t_last > /dev/null
          end
          meas tran fp when v($pos)=$&th fall=1 td=$&rp > /dev/null
          meas tran rn when v($neg)=$&th rise=1 td=$&rp > /dev/null
          meas tran fn when v($neg)=$&th fall=1 td=$&rn > /dev/null
          if rp < 0 | fp < rp | rn < rp | fn < rn
            echo "ring_skew: lost an edge of $pos or $neg in the measured windows"
            quit 1
          end
          let hp = hp + (fp - rp)
          let hn = hn + (fn - rn)
          let sk = sk + ((rn + fn) - (rp + fp)) / 2 - period / 2
          let k = k + 1
        end
        if pair = 0
          let duty_a[window] = 100 * hp / periods / period
          let duty_b[window] = 100 * hn / periods / period
          let skew_ab[window] = 360 * sk / periods / period
        else
          let duty_p[window] = 100 * hp / periods / period
          let duty_n[window] = 100 * hn / periods / period
          let skew_pn[window] = 360 * sk / periods / period
        end
        let pair = pair + 1
      end
      let window = window + 1
    end

    * SETTLING
    let duty_residue_pct = duty_a[1] - duty_a[0]
    let change = duty_b[1] - duty_b[0]
    if abs(change) > abs(duty_residue_pct)
      let duty_residue_pct = change
    end
    let change = duty_p[1] - duty_p[0]
    if abs(change) > abs(duty_residue_pct)
      let duty_residue_pct = change
    end
    let change = duty_n[1] - duty_n[0]
    if abs(change) > abs(duty_residue_pct)
      let duty_residue_pct = change
    end
    let skew_residue_deg = skew_ab[1] - skew_ab[0]
    let change = skew_pn[1] - skew_pn[0]
    if abs(change) > abs(skew_residue_deg)
      let skew_residue_deg = change
    end
    if abs(freq_residue_mhz) <= freq_tolerance & abs(duty_residue_pct) <= duty_tolerance & abs(skew_residue_deg) <= skew_tolerance
      let settled = 1
      break
    end
    echo "ring_skew: not settled after $&periods_run periods (frequency $&freq_residue_mhz MHz, duty $&duty_residue_pct points, skew $&skew_residue_deg deg)"
  end
  let extended = extended + 1
  if extended > extend_max
    break
  end
  if enough = 1
    let periods_run = periods_run + periods
    let stop_at = tc + (periods + 4) * 1e-6 / f2
  else
    echo "ring_skew: a3 has fewer than $&periods_run rising edges and three periods after them"
    let stop_at = stop_at + periods / f_guess
  end
  if stop_at > tmax
    let stop_at = tmax
  end
  delete all
  stop when time > $&stop_at
  resume
end
delete all

* FIGURES FROM THE LAST WINDOW
if f2 < 0
  echo "error: the ring gave no measured windows"
  quit 1
end
let freq_mhz = f2
let ring_duty_a_pct = duty_a[1]
let ring_duty_b_pct = duty_b[1]
let ring_skew_deg = skew_ab[1]
let out_duty_p_pct = duty_p[1]
let out_duty_n_pct = duty_n[1]
let out_skew_deg = skew_pn[1]
print freq_mhz ring_duty_a_pct ring_duty_b_pct ring_skew_deg out_duty_p_pct out_duty_n_pct out_skew_deg
print freq_residue_mhz duty_residue_pct skew_residue_deg periods_run
if settled = 0
  echo "error: the run has not settled after $&periods_run periods"
  quit 1
end
.endc
.end
