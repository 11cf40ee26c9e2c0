.subckt cobring_lo vdd vss en vref vc band3 band2 band1 band0 lo_p lo_n

* BLOCKS
* The buffers follow run, so both outputs stay low until the ring is released.
xldo vdd vss en vref vrail vrail run cobring_ldo
xcore vrail vss vc band3 band2 band1 band0 run a3 b3 cobring_core
xbuf vdd vss run a3 b3 lo_p lo_n cobring_buffer

* RAIL DECOUPLING
* 14.4 pF holds the ring's 0.2 pC per edge to about 15 mV and keeps the output pole above the loop's crossover.
xcr0 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr1 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr2 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr3 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr4 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr5 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr6 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr7 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* SUPPLY DECOUPLING
xcs0 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 10.8 pF local charge for the buffers' edges
xcs1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs5 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends cobring_lo
