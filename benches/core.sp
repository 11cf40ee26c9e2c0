ring core at a fixed rail
.param vrail=1.35 vcv=0.65 b3=0 b2=0 b1=0 b0=0
vr vrail 0 {vrail}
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
cla a3 0 5f
clb b3 0 5f
.ic v(xcore.a1)=0 v(xcore.b1)=1.35 v(xcore.a2)=1.35 v(xcore.b2)=0 v(a3)=0.2 v(b3)=1.1 v(vc)={vcv} v(xcore.vcg)={vcv*0.6}
.tran 1p 7n
.save v(a3) v(b3) i(vr)
.control
foreach code 0 15
if $code = 15
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
end
foreach v 0.1 0.4 0.65 0.9 1.2
alterparam vcv=$v
reset
run
meas tran t1 when v(a3)=0.675 rise=5
meas tran t2 when v(a3)=0.675 rise=9
let f = 4/(t2-t1)/1e6
meas tran ir avg i(vr) from=t1 to=t2
echo "code=$code vc=$v f=$&f ir=$&ir"
end
end
.endc
.end
