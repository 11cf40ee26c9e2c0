ring-rail regulator bench
.param ten=5n en0=0 tload=310n tline=650n toff=1330n tref=2u dref=5m
.param level_nominal=0.77 level_light=1.35 level_heavy=0.48 $ bench levels for 3, 1 and 4 mA of load

* SUPPLY, REFERENCE, ENABLE
vsup vsrc 0 pwl(0 {vdd} {tline} {vdd} {tline+100n} 1.62 {tline+200n} 1.62 {tline+240n} 1.67
+ {tline+340n} 1.67 {tline+440n} 1.93 {tline+540n} 1.93 {tline+580n} 1.98)
rsup vsrc vdd 0.5
vrefs vrefsrc 0 pwl(0 0.9 {tref} 0.9 {tref+50p} {0.9+dref})
rref vrefsrc vref 1k
vens ensrc 0 pwl(0 {en0} {ten} {en0} {ten+50p} {vdd} {toff} {vdd} {toff+50p} 0)
ren ensrc en 100

* REGULATOR
x1 vdd 0 en vref out out run cobring_ldo
xdecap out 0 sky130_fd_pr__cap_mim_m3_1 w=77.5 l=77.5

* RING STAND-IN
* The ring draws its current in 0.2 pC pulses at twice the LO frequency and looks like about
* 250 Ohm to small signals, so a kit resistor returns to a bench level below the rail.
vload out load 0
xrsw rdc runb load vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58
xinvn runb run 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp runb run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdc rdc rlow 0 sky130_fd_pr__res_high_po w=13 l=9
vlow rlow 0 pwl(0 {level_nominal} {tload} {level_nominal} {tload+20n} {level_light} {tload+100n} {level_light}
+ {tload+200n} {level_heavy} {tload+300n} {level_heavy} {tload+320n} {level_nominal})
xpsink load pgate psink 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpsw psink run 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
vpulse psrc 0 pulse(0 {vdd} 0 20p 20p 40p 200p)
rpulse psrc pgate 100

.save v(out) v(run) v(vref) v(x1.ramp) v(x1.fb) i(vsup) i(vload)
.tran 10p 1390n 0 10p

.control
run

* START-UP
meas tran rail_v avg v(out) from=255n to=305n
meas tran run_edge when v(run)=0.9 rise=1
let run_ns = (run_edge - 5n)*1e9
print run_ns
let high = rail_v*1.01
let low = rail_v*0.99
let t = 304n
let settle_ns = -1
while t > 5n
  let tw = t + 1n
  meas tran window avg v(out) from=$&t to=$&tw
  if window > high | window < low
    let settle_ns = (tw - 5n)*1e9
    break
  end
  let t = t - 1n
end
print settle_ns

* OWN CURRENT
meas tran isup avg i(vsup) from=255n to=305n
meas tran iload avg i(vload) from=255n to=305n
let iq_ua = (-isup - iload)*1e6
let iload_ma = iload*1e3
print iq_ua iload_ma

* LOAD STEP
meas tran rail_1ma avg v(out) from=370n to=410n
meas tran i_1ma avg i(vload) from=370n to=410n
meas tran rail_4ma avg v(out) from=560n to=610n
meas tran i_4ma avg i(vload) from=560n to=610n
meas tran dip_min min v(out) from=410n to=610n
let load_mv_per_ma = (rail_1ma - rail_4ma)/(i_4ma - i_1ma)
let dip_mv = (rail_1ma - dip_min)*1e3
print load_mv_per_ma dip_mv

* LINE REGULATION
meas tran rail_162 avg v(out) from=810n to=850n
meas tran rail_167 avg v(out) from=950n to=990n
meas tran rail_193 avg v(out) from=1150n to=1190n
meas tran rail_198 avg v(out) from=1290n to=1330n
let line_low_mv_per_v = (rail_167 - rail_162)/0.05*1e3
let line_high_mv_per_v = (rail_198 - rail_193)/0.05*1e3
print line_low_mv_per_v line_high_mv_per_v

* DISABLED
meas tran off_rail avg v(out) from=1380n to=1390n
meas tran off_isup avg i(vsup) from=1380n to=1390n
let off_rail_mv = off_rail*1e3
let off_ua = -off_isup*1e6
print off_rail_mv off_ua

* LOOP STEP
* The second run starts at the running operating point and steps vref by 5 mV. The record takes
* the OTA's own reference input, which follows vref through the soft-start filter.
alterparam en0=1.8
alterparam tload=2u
alterparam tline=2u
alterparam toff=2u
alterparam tref=100n
reset
tran 10p 300n 90n 10p
wrdata loop.txt v(x1.ramp) v(x1.fb)
.endc
.end
