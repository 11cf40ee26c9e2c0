* vrail__t2 and vrail__t3 are joined to each other but not to the rest of vrail.
.subckt cobring_core vrail vss a1 b1
R0 vrail vrail__t1 100
R1 vrail__t2 vrail__t3 5
X1 a1 b1 vrail__t1 vrail sky130_fd_pr__pfet_01v8 w=3.6 l=0.15
X2 vrail__t2 a1 b1 vrail__t3 sky130_fd_pr__pfet_01v8 w=3.6 l=0.15
.ends cobring_core
