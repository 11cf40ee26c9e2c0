startup: whole LO from enable to full antiphase swing, then from an in-phase ring
* BAND PLAN POINTS
* code and vc that put the schematic LO near 2440 MHz at each corner (band plan)
.param code_tt=6 vc_tt=0.45
.param code_ss_hot=3 vc_ss_hot=0.45
.param code_ss_cold=0 vc_ss_cold=0.30
.param code_ff_hot=14 vc_ff_hot=0.40
.param code_ff_cold=12 vc_ff_cold=0.40

.param ten=5n
.param railup=0   $ 1 starts the second run with the rail up and run high

* FIXTURES
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5
vrefs vrefs 0 0.9
rref vrefs vref 1k
vens ens 0 pwl(0 {vdd*railup} {ten} {vdd*railup} {ten+50p} {vdd})
ren ens en 100
* corner decoded from supply and temperature, since both ss and both ff corners share a supply
bcode codes 0 v = vdd < 1.7 ? (temper > 30 ? code_ss_hot : code_ss_cold) : (vdd > 1.9 ? (temper > 30 ? code_ff_hot : code_ff_cold) : code_tt)
bvc vcs 0 v = vdd < 1.7 ? (temper > 30 ? vc_ss_hot : vc_ss_cold) : (vdd > 1.9 ? (temper > 30 ? vc_ff_hot : vc_ff_cold) : vc_tt)
rvc vcs vc 1k
cvc vc 0 20p
bb3 b3s 0 v = vdd * floor(v(codes) / 8)
bb2 b2s 0 v = vdd * (floor(v(codes) / 4) - 2 * floor(v(codes) / 8))
bb1 b1s 0 v = vdd * (floor(v(codes) / 2) - 2 * floor(v(codes) / 4))
bb0 b0s 0 v = vdd * (v(codes) - 2 * floor(v(codes) / 2))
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
* puts the rail and run where they sit when running, with both ring sides in phase.
.ic v(xdut.vrail)={1.35*railup} v(xdut.xldo.fb)={0.9*railup} v(xdut.run)={vdd*railup}
+ v(xdut.xcore.a1)=0 v(xdut.xcore.b1)=0 v(xdut.xcore.a2)={1.35*railup} v(xdut.xcore.b2)={1.35*railup}
+ v(xdut.a3)={0.2*railup} v(xdut.b3)={0.2*railup}

.save v(lo_p) v(lo_n) v(xdut.a3) v(xdut.b3) v(xdut.vrail) v(xdut.run)

.control
let pass = 0
while pass < 2

  * COLD ENABLE, THEN IN-PHASE RING
  if pass = 0
    tran 2p 450n 0 2p
    let t0 = 5n
    let tstop = 450n
    wrdata cold.txt v(xdut.vrail) v(xdut.run) v(xdut.a3) v(xdut.b3) v(lo_p) v(lo_n)
  else
    alterparam railup=1
    reset
    tran 2p 100n 0 2p
    let t0 = 0
    let tstop = 100n
    wrdata inphase.txt v(xdut.vrail) v(xdut.run) v(xdut.a3) v(xdut.b3) v(lo_p) v(lo_n)
  end
  let th = @vsup[dc] / 2
  let full = 0.9 * @vsup[dc]
  let mid = 1.35 / 2

  * PERIOD BY PERIOD
  * Each lo_p period must show full swing on both outputs and a3 to b3 within 10 degrees
  * of antiphase. The last failing period ends the search, so the figure is the start of
  * the unbroken good run that lasts to the end of the window.
  let tlast = tstop - 2n
  let settled = -1
  let count = 0
  let edge = 0
  meas tran edge when v(lo_p)=$&th rise=1 td=$&t0 > /dev/null
  while edge < tlast & count < 4000
    let next = 0
    meas tran next when v(lo_p)=$&th rise=1 td=$&edge > /dev/null
    if next <= edge
      break
    end
    meas tran pmax max v(lo_p) from=$&edge to=$&next > /dev/null
    meas tran pmin min v(lo_p) from=$&edge to=$&next > /dev/null
    meas tran nmax max v(lo_n) from=$&edge to=$&next > /dev/null
    meas tran nmin min v(lo_n) from=$&edge to=$&next > /dev/null
    meas tran ta when v(xdut.a3)=$&mid rise=1 td=$&edge > /dev/null
    meas tran ta2 when v(xdut.a3)=$&mid rise=2 td=$&edge > /dev/null
    meas tran tb when v(xdut.b3)=$&mid rise=1 td=$&ta > /dev/null
    let phase = (tb - ta) / (ta2 - ta)
    let good = (pmax - pmin >= full) & (nmax - nmin >= full) & (abs(phase - 0.5) <= 10 / 360)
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

  * VERDICT
  * A good run shorter than 20 ns cannot show that the LO holds, so it prints no figure.
  if settled < 0 | edge < tlast | settled > tlast - 20n
    echo "startup: no steady antiphase full swing before the window ends"
  else
    let t_swing_ns = (settled - t0) * 1e9
    print t_swing_ns
  end
  echo "startup: $&count periods judged"
  let pass = pass + 1
end
.endc
.end
