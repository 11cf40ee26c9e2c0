* Ladder, worst finger listed last: port, 10 Ohm, t1, 10 Ohm, t2, 10 Ohm, t3; one finger source on each tap.
* At 3 mA, 1 mA a finger: drops 30, 50 and 60 mV; resistances 10, 20 and 30 Ohm.
.subckt cobring_core vrail vss a1 a2 a3
R0 vrail vrail__t1 10
R1 vrail__t1 vrail__t2 10
R2 vrail__t2 vrail__t3 10
X1 a1 a3 vrail__t1 vrail sky130_fd_pr__pfet_01v8 w=3.6 l=0.15
X2 vrail__t2 a1 a2 vrail sky130_fd_pr__pfet_01v8 w=3.6 l=0.15
X3 a3 a2 vrail__t3 vrail sky130_fd_pr__pfet_01v8 w=3.6 l=0.15
.ends cobring_core
