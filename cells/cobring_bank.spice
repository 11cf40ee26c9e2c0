.subckt cobring_bank node vcg vrail vss band3 band2 band1 band0

* BIT 0
xc0 node p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.8   ; 2 um wide keeps the edge term small; 2.8 um long so that 15 units span the ff to ss spread left by the well bias
xs0 p0 band0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; lvt, because its gate sees only vrail; wider switches cost code 0 its speed at ss_cold through their off-state junctions
xh0 p0 band0 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; holds the open plate high so the switch junction never forward-biases

* BIT 1
xc1a node p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.8
xc1b node p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.8
xs1 p1 band1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh1 p1 band1 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIT 2
xc2a node p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.8
xc2b node p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.8
xc2c node p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.8
xc2d node p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.8
xs2 p2 band2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh2 p2 band2 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIT 3
* Only bit 3 carries fine segments, because a segment's junction loads the node at every code.
* The segment gate g3 follows vcg only while bit 3 is set and sits at vrail otherwise. With the
* plate open the segment swings with the node, and a switch left on then loads it through its
* channel, which made bit 3 worth less than bits 0 to 2 together.
xc3a node p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.8
xc3b node p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.8
xc3c node p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.8
xc3d node p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.8
xc3e node p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.8
xc3f node p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.8
xc3g node p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.8
xc3h node p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.8
xf3a node g3 f3a vrail sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.73 as=0.73 pd=5.58 ps=5.58   ; fine segment, a quarter of the bit
xcf3a f3a p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.8
xf3b node g3 f3b vrail sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.73 as=0.73 pd=5.58 ps=5.58
xcf3b f3b p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.8
xs3 p3 band3 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xh3 p3 band3 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg3n g3 band3 vcg vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; lvt passes vcg up to 0.72 V with vrail on the gate
xg3p g3 band3 vrail vrail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; turns the segments off while bit 3 is clear
.ends cobring_bank
