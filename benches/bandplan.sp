band plan: ring core on a fixed 1.35 V rail, every code at three control voltages
.param vcv=0.65 b3=0 b2=0 b1=0 b0=0
vr vrail 0 1.35
vvc vcs 0 {vcv}
rvc vcs vc 1k
cvc vc 0 20p
vb3 band3 0 {b3*vdd}
vb2 band2 0 {b2*vdd}
vb1 band1 0 {b1*vdd}
vb0 band0 0 {b0*vdd}
vrun run 0 {vdd}
.include cells/cobring_core.spice
xcore vrail 0 vc band3 band2 band1 band0 run a3 b3 cobring_core
* buffer input estimate
cla a3 0 5f
clb b3 0 5f
.ic v(xcore.a1)=0 v(xcore.b1)=1.35 v(xcore.a2)=1.35 v(xcore.b2)=0 v(a3)=0.2 v(b3)=1.1 v(vc)={vcv} v(xcore.vcg)={vcv*0.6}
.tran 1p 14n
.save v(a3)
.control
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
foreach v 0.1 0.65 1.2
alterparam vcv=$v
reset
run
meas tran t1 when v(a3)=0.675 rise=6
meas tran t2 when v(a3)=0.675 rise=12
let f = 6/(t2-t1)/1e6
echo "code=$&code vc=$v f=$&f"
end
let code = code + 1
end
.endc
.end
