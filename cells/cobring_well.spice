.subckt cobring_well vrail vwell vss

* FORWARD BIAS
* The delay cells' n-well hangs one diode-connected lvt PMOS below vrail. Its Vsg follows the PMOS
* threshold, so the forward bias is largest where the ring is slowest (about 0.64 V at ss_cold) and
* smallest where it is fastest (about 0.33 V at ff_hot). The diode also sources whatever current a
* disturbance pulls out of the well, from about 1 kOhm at its running current.
xd vwell vwell vrail vrail sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=5.8 as=6.525 pd=44.64 ps=50.22   ; wide, so it runs near threshold at 0.1 mA
xload vwell vss vss sky130_fd_pr__res_high_po w=0.35 l=8.32   ; 8 kOhm
.ends cobring_well
