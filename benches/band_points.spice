* BAND PLAN POINTS
* Code and vc that put the schematic LO at 2440 MHz at each corner, from the channel search.
.param code_tt=6 vc_tt=0.44
.param code_ss_hot=3 vc_ss_hot=0.48
.param code_ss_cold=0 vc_ss_cold=0.37
.param code_ff_hot=15 vc_ff_hot=0.34
.param code_ff_cold=12 vc_ff_cold=0.35

* RUNNING PASS-DEVICE VSG
* The decks set the pass gate to this by .ic, because the operating point holds the ring's nodes
* and draws another current, and the rail would then need 50 ns or more to recover.
.param vsg_tt=0.572 vsg_ss_hot=0.597 vsg_ss_cold=0.746 vsg_ff_hot=0.419 vsg_ff_cold=0.566

* CORNER DECODE
* Both ss corners share a supply, as do both ff corners, so temperature tells them apart.
bcode codes 0 v = vdd < 1.7 ? (temper > 30 ? code_ss_hot : code_ss_cold) : (vdd > 1.9 ? (temper > 30 ? code_ff_hot : code_ff_cold) : code_tt)
bvc vcs 0 v = vdd < 1.7 ? (temper > 30 ? vc_ss_hot : vc_ss_cold) : (vdd > 1.9 ? (temper > 30 ? vc_ff_hot : vc_ff_cold) : vc_tt)
bvsg vsgs 0 v = vdd < 1.7 ? (temper > 30 ? vsg_ss_hot : vsg_ss_cold) : (vdd > 1.9 ? (temper > 30 ? vsg_ff_hot : vsg_ff_cold) : vsg_tt)

* BAND BITS
bb3 b3s 0 v = vdd * floor(v(codes) / 8)
bb2 b2s 0 v = vdd * (floor(v(codes) / 4) - 2 * floor(v(codes) / 8))
bb1 b1s 0 v = vdd * (floor(v(codes) / 2) - 2 * floor(v(codes) / 4))
bb0 b0s 0 v = vdd * (v(codes) - 2 * floor(v(codes) / 2))
