* SUPPLY
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5

* CONTROL VOLTAGE AND BAND BITS
* The band plan's typical point, retuned by the decks where they need another.
.param code=6 vc_set=0.44
vvc vcs 0 {vc_set}
rvc vcs vc 1k
cvc vc 0 20p
vb3 b3s 0 {vdd * floor(code / 8)}
vb2 b2s 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vb1 b1s 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vb0 b0s 0 {vdd * (code - 2 * floor(code / 2))}
rb3 b3s band3 100
rb2 b2s band2 100
rb1 b1s band1 100
rb0 b0s band0 100

* DEVICE UNDER TEST
.include cells/cobring_lo.spice
xdut vdd 0 en vref vc band3 band2 band1 band0 lo_p lo_n cobring_lo

* MIXER GATE LOAD
vmix mix 0 0.6
xmp1 mix lo_p mix 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp2 mix lo_p mix 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn1 mix lo_n mix 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn2 mix lo_n mix 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
