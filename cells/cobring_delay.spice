.subckt cobring_delay ina inb outa outb vcg vrail vwell vss

* INVERTERS
xna outa ina vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=2.784 as=2.784 pd=20.94 ps=20.94   ; lvt, because a regular-Vt ring ran under 2.6 GHz at ss_cold with no bank; 16 um rather than 13.5 wins back part of what the drawn wiring costs at the fast end
xnb outb inb vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=2.784 as=2.784 pd=20.94 ps=20.94
xpa outa ina vrail vwell sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=5.22 as=6.264 pd=38.9 ps=46.68   ; from the schematic ratio sweep (p/n 2.7 there); the drawn core took its extra width in the NMOS
xpb outb inb vrail vwell sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=5.22 as=6.264 pd=38.9 ps=46.68

* CROSS-COUPLED PAIR
xxa outa outb vrail vwell sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.58 ps=5.16   ; small, so no stage latches at ss_hot; each um of it costs the drawn core about 1% at code 0
xxb outb outa vrail vwell sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.58 ps=5.16

* FINE TUNING
xta outa vcg ta vwell sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=2.32 as=3.48 pd=17.16 ps=25.74   ; lvt keeps the switch live over the vcg window; W sets how far the plate follows the node at 2.44 GHz
xtb outb vcg tb vwell sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=2.32 as=3.48 pd=17.16 ps=25.74
xca ta vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5   ; 50 fF; a larger plate lags the node and tunes less
xcb tb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends cobring_delay
