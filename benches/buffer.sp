buffer bench
.param per=409.8p edge=80p swing=1.35 duty=0.5
.param en0={vdd} ten=0 icin={duty*swing} icbias={0.47*vdd} $ near the running bias
.param width={duty*per-edge}

* SUPPLY AND ENABLE
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5
ven ens 0 pulse({en0} {vdd} {ten} 50p 50p 1u 2u)
ren ens en 100

* RING NODES
vsa sa 0 pulse(0 {swing} {ten} {edge} {edge} {width} {per})
rsa sa ina 1k
vsb sb 0 pulse(0 {swing} {ten+per/2} {edge} {edge} {width} {per})
rsb sb inb 1k

xbuf vdd 0 en ina inb lo_p lo_n cobring_buffer

* MIXER GATES
vmix mix 0 0.6
xmp1 mix lo_p mix 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp2 mix lo_p mix 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn1 mix lo_n mix 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn2 mix lo_n mix 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ic v(ina)={icin} v(inb)={icin} v(xbuf.ga)={icbias} v(xbuf.gb)={icbias}
.save v(vsupply) v(lo_p) v(lo_n) v(ina) i(vsup) i(vsa) v(xbuf.ga)

.control
let period = 409.8e-12
let tstop = 80*period

* RUNNING, TWO INPUT DUTIES
* skew_deg compares the lo_n rising edge with half a period after the lo_p rising edge.
* edge_skew_deg is the lo_n falling edge against the lo_p rising edge.
let pass = 0
foreach d 0.5 0.46
  alterparam duty=$d
  reset
  tran 1p $&tstop
  let supply = v(vsupply)[0]
  let level = 0.5*supply
  * Ten periods ending one period before the stop, and the ten before them for the settling check.
  let window = 0
  let dutyp_early = -1
  while window < 2
    let t0 = tstop - (21 - 10*window)*period
    let highp = 0
    let highn = 0
    let span = 0
    let skew = 0
    let edgeskew = 0
    let k = 1
    dowhile k <= 10
      let trp = -1
      let trp2 = -1
      let tfp = -1
      let trn = -1
      let tfn = -1
      let tfn0 = -1
      meas tran trp when v(lo_p)=$&level rise=$&k td=$&t0
      let kk = k + 1
      meas tran trp2 when v(lo_p)=$&level rise=$&kk td=$&t0
      meas tran tfp when v(lo_p)=$&level fall=1 td=$&trp
      meas tran trn when v(lo_n)=$&level rise=1 td=$&trp
      meas tran tfn when v(lo_n)=$&level fall=1 td=$&trn
      let tq = trp - 0.25*period
      meas tran tfn0 when v(lo_n)=$&level fall=1 td=$&tq
      if trp < 0 or trp2 < 0 or tfp < 0 or trn < 0 or tfn < 0 or tfn0 < 0
        echo "error: an output edge is missing in period $&k"
        quit 1
      end
      let highp = highp + tfp - trp
      let highn = highn + tfn - trn
      let span = span + trp2 - trp
      let skew = skew + (trn - trp - 0.5*(trp2 - trp))/(trp2 - trp)
      let edgeskew = edgeskew + (tfn0 - trp)/(trp2 - trp)
      let k = k + 1
    end
    if window = 0
      let dutyp_early = 100*highp/span
      let dutyn_early = 100*highn/span
    end
    let window = window + 1
  end

  * SETTLED
  let dutyp_change = 100*highp/span - dutyp_early
  let dutyn_change = 100*highn/span - dutyn_early
  if abs(dutyp_change) > 0.1 or abs(dutyn_change) > 0.1
    echo "error: duty still moves between the last two windows ($&dutyp_change, $&dutyn_change points)"
    quit 1
  end
  let tend = trp2
  let trp1 = -1
  let iavg = 1
  let pmax = -1
  let pmin = 9
  let nmax = -1
  let nmin = 9
  let bias = -1
  meas tran trp1 when v(lo_p)=$&level rise=1 td=$&t0
  if trp1 < 0
    echo "error: no lo_p edge in the last window"
    quit 1
  end
  meas tran iavg avg i(vsup) from=$&trp1 to=$&tend
  meas tran pmax max v(lo_p) from=$&trp1 to=$&tend
  meas tran pmin min v(lo_p) from=$&trp1 to=$&tend
  meas tran nmax max v(lo_n) from=$&trp1 to=$&tend
  meas tran nmin min v(lo_n) from=$&trp1 to=$&tend
  meas tran bias avg v(xbuf.ga) from=$&trp1 to=$&tend
  let dutyp = 100*highp/span
  let dutyn = 100*highn/span
  let skewdeg = 36*skew
  let edgedeg = 36*edgeskew
  let swingp = 100*(pmax - pmin)/supply
  let swingn = 100*(nmax - nmin)/supply
  let swingmin = min(swingp, swingn)
  let idd = -1e3*iavg
  let freq = 10/span/1e6
  if pass = 0
* input load, from the charge on one rising edge of ina
    let ta = 30*period - 20e-12
    let tb = 30*period + 200e-12
    let qin = 1
    let vlow = -1
    let vhigh = -1
    meas tran qin integ i(vsa) from=$&ta to=$&tb
    meas tran vlow find v(ina) at=$&ta
    meas tran vhigh find v(ina) at=$&tb
    if qin > 0 or vlow < -0.5 or vhigh <= vlow
      echo "error: no input edge for the load figure"
      quit 1
    end
    let cin = -1e15*qin/(vhigh - vlow)
    set duty_ref_p = "$&dutyp"
    set duty_ref_n = "$&dutyn"
    echo "freq_mhz = $&freq"
    echo "duty_p_pct = $&dutyp"
    echo "duty_n_pct = $&dutyn"
    echo "skew_deg = $&skewdeg"
    echo "edge_skew_deg = $&edgedeg"
    echo "swing_pct = $&swingmin"
    echo "idd_ma = $&idd"
    echo "bias_v = $&bias"
    echo "cin_ff = $&cin"
  else
    echo "duty_p_d46_pct = $&dutyp"
    echo "duty_n_d46_pct = $&dutyn"
    echo "skew_d46_deg = $&skewdeg"
    echo "edge_skew_d46_deg = $&edgedeg"
    echo "swing_d46_pct = $&swingmin"
  end
  let pass = pass + 1
end

* ENABLE, BIAS SETTLING
* The ring nodes stay low until en rises, as a held ring does.
let tstop = 2e-9 + 272*period
alterparam duty=0.5
alterparam en0=0
alterparam ten=2n
alterparam icin=0
alterparam icbias=0
reset
tran 1p $&tstop
let supply = v(vsupply)[0]
let level = 0.5*supply
let cycles = 250
let tenable = 2e-9
let ioff = 1
meas tran ioff avg i(vsup) from=1e-9 to=1.9e-9
if ioff > 0.5
  echo "error: no idle current"
  quit 1
end
let idd_off = -1e6*ioff
echo "idd_off_ua = $&idd_off"
let ton = tenable + 25e-12
let kbad = 0
let k = 1
dowhile k <= cycles
  let trp = -1
  let trp2 = -1
  let tfp = -1
  let trn = -1
  let trn2 = -1
  let tfn = -1
  meas tran trp when v(lo_p)=$&level rise=$&k td=$&ton
  let kk = k + 1
  meas tran trp2 when v(lo_p)=$&level rise=$&kk td=$&ton
  meas tran tfp when v(lo_p)=$&level fall=1 td=$&trp
  meas tran trn when v(lo_n)=$&level rise=$&k td=$&ton
  meas tran trn2 when v(lo_n)=$&level rise=$&kk td=$&ton
  meas tran tfn when v(lo_n)=$&level fall=1 td=$&trn
  if trp < 0 or trp2 < 0 or tfp < 0 or trn < 0 or trn2 < 0 or tfn < 0
    echo "error: an output edge is missing in cycle $&k after enable"
    quit 1
  end
  let errp = abs(100*(tfp - trp)/(trp2 - trp) - $duty_ref_p)
  let errn = abs(100*(tfn - trn)/(trn2 - trn) - $duty_ref_n)
  if k = 1
    let tgood = trp
  end
  if errp > 1 or errn > 1
    let kbad = k
    let tgood = trp2
  end
  let k = k + 1
end
if kbad = cycles
  echo "error: duty still more than 1 point from its running value after $&cycles cycles"
  quit 1
end
let settle = 1e9*(tgood - ton)
echo "settle_ns = $&settle"
.endc
.end
