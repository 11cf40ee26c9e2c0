band plan: ring core on a fixed 1.35 V rail, every code at three control voltages
.param vcv=0.35 b3=0 b2=0 b1=0 b0=0
vr vrail 0 1.35
vvc vcs 0 {vcv}
rvc vcs vc 1k
cvc vc 0 20p
vb3 band3 0 {b3*vdd}
vb2 band2 0 {b2*vdd}
vb1 band1 0 {b1*vdd}
vb0 band0 0 {b0*vdd}
vrun run 0 {vdd}
xcore vrail 0 vc band3 band2 band1 band0 run a3 b3 cobring_core
* buffer input estimate
cla a3 0 5f
clb b3 0 5f
.ic v(xcore.a1)=0 v(xcore.b1)=1.35 v(xcore.a2)=1.35 v(xcore.b2)=0 v(a3)=0.2 v(b3)=1.1 v(vc)={vcv} v(xcore.vcg)={vcv*0.6}
.save v(a3)
.control

* CODES AND CONTROL VOLTAGES
* The open bank plates start at vrail and settle to their running level with a time constant
* of about 8 ns. The frequency is read in the last 16 ns, in two windows of five periods that must
* agree within 1 MHz, and a point that is still moving is run again with 24 ns more settling time.
* A step is the frequency of one code less that of the next, and must be positive.
let flast = vector(3)*0 - 1
let min_step = 1e9
let min_code = -1
let min_all = 1e9
let min_all_code = -1
let min_all_vc = -1
let code = 0
while code < 16
  let bit = floor(code/8)
  alterparam b3=$&bit
  let bit = floor(code/4) - 2*floor(code/8)
  alterparam b2=$&bit
  let bit = floor(code/2) - 2*floor(code/4)
  alterparam b1=$&bit
  let bit = code - 2*floor(code/2)
  alterparam b0=$&bit
  let slot = 0
  foreach v 0.1 0.35 1.2
    alterparam vcv=$v
    let stop = 26n
    let settled = 0
    while settled = 0
      reset
      tran 4p $&stop
      let start = stop - 16n
      let t1 = -1
      let t2 = -1
      let t3 = -1
      meas tran t1 when v(a3)=0.675 rise=1 td=$&start
      meas tran t2 when v(a3)=0.675 rise=6 td=$&start
      meas tran t3 when v(a3)=0.675 rise=11 td=$&start
      if t1 < 0 or t2 < t1 or t3 < t2
        echo "error: the ring gave fewer than 11 periods in the last 16 ns at code $&code, vc $v"
        quit 1
      end
      let fa = 5/(t2 - t1)
      let fb = 5/(t3 - t2)
      let settled = 1
      if abs(fa - fb) > 1e6
        let settled = 0
        if stop > 60n
          echo "error: frequency still moving at code $&code, vc $v ($&fa then $&fb Hz)"
          quit 1
        end
        let stop = stop + 24n
      end
    end
    let f = 10/(t3 - t1)/1e6
    echo "code=$&code vc=$v f=$&f"
    if code > 0
      let step = flast[slot] - f
      if step < min_all
        let min_all = step
        let min_all_code = code - 1
        let min_all_vc = $v
      end
      if slot = 1
        if step < min_step
          let min_step = step
          let min_code = code - 1
        end
      end
    end
    let flast[slot] = f
    let slot = slot + 1
  end
  let code = code + 1
end

* SMALLEST STEPS
* min_step_code is the lower code of the pair, at the search voltage of 0.35 V and over all three.
echo "min_step_mhz = $&min_step"
echo "min_step_code = $&min_code"
echo "min_step_all_mhz = $&min_all"
echo "min_step_all_code = $&min_all_code"
echo "min_step_all_vc = $&min_all_vc"
.endc
.end
