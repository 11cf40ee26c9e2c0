.include cobring_delay.spice
.include cobring_bank.spice
.include cobring_well.spice

.subckt cobring_core vrail vss vc band3 band2 band1 band0 run a3 b3

* RING
x1 a3 b3 a1 b1 vcg vrail vwell vss cobring_delay
x2 a1 b1 a2 b2 vcg vrail vwell vss cobring_delay
x3 a2 b2 a3 b3 vcg vrail vwell vss cobring_delay

* WELL BIAS
xwell vrail vwell vss cobring_well

* COARSE BANK
xba1 a1 vcg vrail vss level3 level2 level1 level0 cobring_bank
xbb1 b1 vcg vrail vss level3 level2 level1 level0 cobring_bank
xba2 a2 vcg vrail vss level3 level2 level1 level0 cobring_bank
xbb2 b2 vcg vrail vss level3 level2 level1 level0 cobring_bank
xba3 a3 vcg vrail vss level3 level2 level1 level0 cobring_bank
xbb3 b3 vcg vrail vss level3 level2 level1 level0 cobring_bank

* BAND LEVELS
* The bank switches take their gate drive from vrail, because a gate that follows vdd moves the switch resistance and pulls the frequency with the supply.
xi3n bar3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3p bar3 band3 vrail vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42   ; a vdd-level high keeps it off
xo3n level3 bar3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; holds the switch gates against the ring's kick
xo3p level3 bar3 vrail vrail sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.58 ps=5.16
xi2n bar2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p bar2 band2 vrail vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42
xo2n level2 bar2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo2p level2 bar2 vrail vrail sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.58 ps=5.16
xi1n bar1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p bar1 band1 vrail vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42
xo1n level1 bar1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo1p level1 bar1 vrail vrail sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.58 ps=5.16
xi0n bar0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi0p bar0 band0 vrail vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42
xo0n level0 bar0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo0p level0 bar0 vrail vrail sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.58 ps=5.16

* VC DIVIDER
* A divider of 0.6 spreads the tuning switches' live window (vcg from 0 to about 0.7 V) over the
* 0.1 to 1.2 V control range. At 0.75 the curves were flat above 0.7 V and Kvco reached 680 MHz/V.
xrd1 vc vcg vss sky130_fd_pr__res_high_po w=0.35 l=41.6   ; 40 kOhm over 60 kOhm, 100 kOhm seen at vc
xrd2 vcg vss vss sky130_fd_pr__res_high_po w=0.35 l=62.4
xcd vcg vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16   ; 0.5 pF takes the ring's kick through the switch gates

* START-UP HOLD
* The hold pulls a1 low and b1 high while run is low. It is far weaker than x1's 36 um PMOS, so it
* only tips the two sides apart and cannot stop the ring. Antiphase rests on the cross-coupled
* pairs, which the startup bench checks from an in-phase start.
xhi runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhp runb run vrail vrail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42
xha a1 runb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; only breaks the symmetry, so its junction load stays small
xhb b1 run vrail vwell sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xda b1 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; dummies give a1 and b1 equal junction loads
xdb a1 vrail vrail vwell sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends cobring_core
