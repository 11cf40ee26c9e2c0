.subckt cobring_buffer vdd vss en ina inb lo_p lo_n

* ENABLE
xnen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, drives the feedback switches and gate pull-downs
xpen enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COUPLING
xcca ina ga sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ 27 fF, keeps about 0.6 of the ring swing at the gate
xccb inb gb sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ 27 fF, keeps about 0.6 of the ring swing at the gate

* DUTY FEEDBACK
* Each gate is biased from the mean of its own third-stage output, which is inverted, so the
* first three stages set their bias to where that output runs near 50% at any corner.
* While disabled the switches open and the gates are pulled to vss, so both outputs sit low
* and the resistors carry no current.
xtna za en fba vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtpa za enb fba vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42
xtnb zb en fbb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtpb zb enb fbb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42
xrba fba ga vss sky130_fd_pr__res_high_po w=0.35 l=107 $ 100 kOhm, leaves about 40 mV of ripple on the gate
xrbb fbb gb vss sky130_fd_pr__res_high_po w=0.35 l=107 $ 100 kOhm
xoffa ga enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffb gb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* FIRST STAGES
xn1a xa ga vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ area for trip-point matching, since its offset sets most of the skew
xp1a xa ga vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ p/n of 3 balances rise and fall
xn1b xb gb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ area for trip-point matching, since its offset sets most of the skew
xp1b xb gb vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ p/n of 3 balances rise and fall

* CROSS-COUPLING
* Footers open the latch while disabled, because both first-stage outputs are then high
* and the latch would otherwise fight the first stages.
xnxa xb xa fxa vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a third of the first stage
xfxa fxa en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four times the latch device it feeds
xpxa xb xa vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ a third of the first stage
xnxb xa xb fxb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a third of the first stage
xfxb fxb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four times the latch device it feeds
xpxb xa xb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ a third of the first stage

* SECOND STAGES
xn2a ya xa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, to keep the first stage fast
xp2a ya xa vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ p/n of 3
xn2b yb xb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, to keep the first stage fast
xp2b yb xb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ p/n of 3

* THIRD STAGES
xn3a za ya vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ taper of 2.5
xp3a za ya vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ p/n of 3
xn3b zb yb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ taper of 2.5
xp3b zb yb vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ p/n of 3

* OUTPUT CROSS-COUPLING
* A second weak latch pulls the two sides together again after the small second stages,
* and it also holds the duty closer to 50% over the corners.
xnza zb za fza vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.4 of the third stage
xfza fza en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times the latch device it feeds
xpza zb za vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.4 of the third stage
xnzb za zb fzb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.4 of the third stage
xfzb fzb en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times the latch device it feeds
xpzb za zb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.4 of the third stage

* OUTPUT STAGES
xn4a lo_p za vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 45 fF of mixer gates at a fanout of 2
xp4a lo_p za vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ p/n of 2.6 centres the duty at tt
xn4b lo_n zb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 45 fF of mixer gates at a fanout of 2
xp4b lo_n zb vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ p/n of 2.6 centres the duty at tt

* NEUTRALIZATION
* Each gate is tied to the other side's first-stage output, which moves with it, through the
* smallest MIM plate. This cancels the Miller charge of the first stage, whose full-rail swing
* would otherwise load the ring node by an amount that follows vdd and push the frequency.
xcna ga xb sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ 2.6 fF, near the first stage's gate-drain overlap
xcnb gb xa sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ 2.6 fF, near the first stage's gate-drain overlap

* WIRE ESTIMATES
cwga ga vss 1f
cwgb gb vss 1f
cwxa xa vss 1f
cwxb xb vss 1f
cwya ya vss 1f
cwyb yb vss 1f
cwza za vss 2f
cwzb zb vss 2f
cwop lo_p vss 5f $ route to the mixer
cwon lo_n vss 5f $ route to the mixer
.ends cobring_buffer
