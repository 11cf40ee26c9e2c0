.subckt cobring_ldo vdd vss en vref out sense run

* ENABLE
xien enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, static logic
xiep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet for a mid trip point

* BIAS
* The bias current is (vref - Vgs) / R, about 10 uA, so it draws nothing from vref and ignores vdd.
xbref pbias vref bsrc vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion keeps Vgs low, 0.3 V left on the resistor
xbres bsrc bsw vss sky130_fd_pr__res_high_po w=0.5 l=46 $ 30 kOhm for 10 uA
xbsw bsw en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 1% of the resistor
xbdp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long L for mirror accuracy
xbup pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pull-up only
xbmp nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1
xbdn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference of every nfet tail
xbdown nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pull-down only

* ERROR AMPLIFIER
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA, sets gm and so the crossover
xinf mir fb tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ lvt keeps 0.29 V on the tail at ss_cold, L = 4 halves the pair's gds for line regulation
xinr gate ramp tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches xinf
xmd mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long L for matching; its Vsg no longer matches the 800 um pass device's, which leaves the rail 1 to 2.6 mV high
xmo gate mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xmd
xcomp vdd gate sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, with the pass device's own 2.4 pF it sets the dominant pole

* SOFT START
* While the replica drives the pass gate, the OTA's reference input follows fb, so the pair stays
* balanced and its mirror does not wind up. At hand-over it is let go and rises to vref through
* the resistor, and the rail follows it up from where the start-up path left it.
xsfn ramp start fb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, still on at 0.9 V with 1.62 V of gate drive
xsfp ramp startb fb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsmir mir startb gate vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the mirror near its running level, since fb kicks it above vdd otherwise
xsres vref ramp vss sky130_fd_pr__res_high_po w=0.5 l=25 $ 16 kOhm, about 25 ns with the pair's Miller-loaded input; with 33 kOhm the ss_cold rail still moved at 250 ns

* PASS DEVICE
xpass out gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=800 l=0.35 ad=232 as=232 pd=1600.58 ps=1600.58 $ saturated with 0.27 V across it at ss_hot, for loop gain
xoff gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the pass device off
xdis out enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ empties 15 pF in about 20 ns

* FEEDBACK DIVIDER
xrtop sense fb vss sky130_fd_pr__res_high_po w=1 l=33 $ three equal 11 kOhm units, 0.9 V tap at 1.35 V; 33 kOhm units let fb lag the rail at hand-over
xrmid fb third vss sky130_fd_pr__res_high_po w=1 l=33
xrbot third vss vss sky130_fd_pr__res_high_po w=1 l=33
xff sense fb sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.6 pF, twice the pair's input capacitance, so the divider stays flat

* RAIL DETECTOR
* Nine units below two trip the comparator at 1.1 V of rail. Shorting one top unit once running drops it to 1.0 V.
xd0 out dhys vss sky130_fd_pr__res_high_po w=0.5 l=50 $ 33 kOhm units, 3.7 uA in all
xd1 dhys det vss sky130_fd_pr__res_high_po w=0.5 l=50
xd2 det dn2 vss sky130_fd_pr__res_high_po w=0.5 l=50
xd3 dn2 dn3 vss sky130_fd_pr__res_high_po w=0.5 l=50
xd4 dn3 dn4 vss sky130_fd_pr__res_high_po w=0.5 l=50
xd5 dn4 dn5 vss sky130_fd_pr__res_high_po w=0.5 l=50
xd6 dn5 dn6 vss sky130_fd_pr__res_high_po w=0.5 l=50
xd7 dn6 dn7 vss sky130_fd_pr__res_high_po w=0.5 l=50
xd8 dn7 dn8 vss sky130_fd_pr__res_high_po w=0.5 l=50
xd9 dn8 dn9 vss sky130_fd_pr__res_high_po w=0.5 l=50
xd10 dn9 vss vss sky130_fd_pr__res_high_po w=0.5 l=50
xdhys dhys cmpb out vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kOhm against 33 kOhm
xctail ctail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA, trips within a few ns
xcinf cmir det ctail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for headroom at 0.9 V
xcinr cmp vref ctail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xcinf
xcmd cmir cmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ smallest lvt mirror that fits
xcmo cmp cmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xcmd
xcdown cmp enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reads rail low while disabled

* START-UP LOGIC
xl1n cmpb cmp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ regular vt, so a 0.3 V low from the comparator reads low
xl1p cmpb cmp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2n run cmpb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the core's hold gates
xl2p run cmpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl3n1 startb en lmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand of en and cmpb
xl3n2 lmid cmpb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl3p1 startb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl3p2 startb cmpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl4n start startb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xl4p start startb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* START-UP GATE DRIVE
* A 1:20 replica of the pass device at 150 uA sets the gate near its running Vsg and slews the gate node in about 15 ns.
xrep rep rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 1/20 of xpass
xrsw rep start rsink vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ no current once running
xrsink rsink nbias vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 15 x nbias, 150 uA
xtgn gate start rep vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ the gate's 2.9 pF follows the replica within a few ns at ss_cold
xtgp gate startb rep vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends cobring_ldo
