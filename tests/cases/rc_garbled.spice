* Garbled: R7 has no value.
.subckt cobring_core vrail vss a1 b1
R0 vrail vrail__t1 200
R1 vrail vrail__t1 200
R2 vss vss__t1 100
R3 vss__t1 vss 1e13
R4 a1__d1 a1__g1 300
R5 a1__d1 a1__g1 300
R6 b1__d1 b1__g1 1k
R7 b1__g1 b1__d1
X1 a1__d1 b1__g1 vrail__t1 vrail sky130_fd_pr__pfet_01v8 ad=0.5 w=3.6 l=0.15
X2 vss__t1 b1__g1 a1__d1 vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15
X3 vrail__t1 a1__g1 b1__d1 vrail sky130_fd_pr__pfet_01v8 w=3.6 l=0.15
X4 b1__d1 a1__g1 vss__t1 vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15
X5 a1__d1 b1__g1 vrail__t1 vrail sky130_fd_pr__pfet_01v8 w=1 l=0.15
C0 a1__d1 vss 1e-15
.ends cobring_core
