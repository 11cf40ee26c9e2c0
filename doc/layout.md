# Core layout

The ring core (`layout/cobring_core.py`) places its three delay cells along an axis at a pitch of 15.4 um, 46.2 um in all, with the periphery (band-level inverters, start-up inverter, well-bias diode and load, vc divider and filter) on the right. Each cell has a half on either side of the axis, side a and side b, mirrored about it. The PMOS of both sides share one n-well, which the well-bias diode holds below vrail, and each side's NMOS row lies outside the well. The bank of each node sits beyond its NMOS row.

## Supply and ties

Every PMOS source strap leaves its finger through one via1 onto a met2 strip over the row, and one via2 per strap lands that strip on a met3 vrail strap 1.25 um wide over each PMOS row. The NMOS sources do the same through two via1 cuts each, a met2 strip and via2 cuts onto a met3 vss strap 2.15 um wide over each NMOS row, which also joins the tuning capacitors' bottom plates and the outer p-tap. The drains leave the other half of each finger through via1 onto met2 output buses that stay over the diffusion, and three met2 links a half join the PMOS and NMOS buses. No supply or output metal crosses a tie strip in met1, so the ties carry met1 along their whole length.

Each strap runs from a met4 column at the left end of the core to one at the right end, 1.6 um wide, with via3 arrays at both ends (3 x 2 cuts on vrail, 3 x 4 on vss). The right columns take the supply from the periphery, and a met5 strap 3.2 um wide along the axis (vrail) or over each NMOS row (vss) joins each right column to its left one through two via4 cuts at each end, so every strap is fed from both ends. The core's vrail and vss pins are the right columns.

The ties of side a, in y from the axis:

| item | drawn |
|---|---|
| n-well | y = -5.7 to 5.7 um over the whole 46.2 um |
| PMOS diffusion | y = 0.9 to 4.5 um: inverter 10 fingers of 3.6/0.15 um, cross-coupled pair 2 x 1.0 um, lvt tuning switch 4 x 4.0/0.35 um (to 4.9 um), start-up hold 2 x 2.0 um in cell x1 |
| n+ well tap | strip 0.34 um tall at y = 5.32 um with li and met1, broken over each tuning switch for 3.65 um, and one vertical tap a half at x = 8.9 um from y = 1.2 to 4.2 um; each piece reaches the met3 well line through a tap's stack |
| p+ tap between well and NMOS | strip 0.34 um tall at y = 6.10 um, 0.23 um outside the well edge, with li and met1 over the whole 46.2 um, joined to the outer p+ tap by met1 at both ends and to the vss tuning-capacitor plate (met3) at two places a cell half |
| NMOS diffusion | y = 6.95 to 10.15 um: nfet_01v8_lvt 5 fingers of 3.2/0.15 um |
| outer p+ tap | strip at y = 11.0 um with li and met1, tied to the vss met3 strap by a stack at seven places a cell half |

Each inverter row has a floating poly dummy 0.1 um beyond each end of its diffusion. The cross-coupled gates cross the axis in met4 at mirrored positions about the pair's centre, 0.425 um from the nearest structure on either side, and both crossings run from the pair's gate contact to the other side's output bus over the same length. The four start-up hold gates of cell x1 leave through the same stack and a met3 line to the right (vrail and run for the two PMOS, runb and vss for the two NMOS). a3 and b3 run on their met3 tracks to the block's right edge at x = 89 um, where the buffers take them. That wire adds 4.8 fF to each of a3 and b3 (C-only extraction), so node 3 carries more wiring than nodes 1 and 2.

## Latch-up

The delay cells' p+ sources, the n-well and the p-substrate form a vertical PNP, and the NMOS n+ sources, the substrate and the n-well form a lateral NPN. Because the well hangs below vrail, the PNP's emitter junctions are forward-biased at rest by the diode's Vsg, and current pulled from the well is sourced by the diode at about 1 kOhm rather than by a tap on vrail. The extraction holds no well or substrate resistance and the kit has no lateral NPN, so the thyristor cannot be simulated as drawn. What follows is a hand estimate from the kit's device models and sheet resistances, checked with a lumped deck. It is not a latch-up test.

The PNP is the kit's sky130_fd_pr__pnp_05v5_W3p40L3p40 (emitter 3.4 x 3.4 um) scaled to 41.0 um2, m = 3.55. The kit's combined model multiplies its bf by the transistor corner's n-well sheet factor to the power 0.95 (sw_nw_rs_mult, 1.3 at ss and 0.8 at ff), so the PNP is strongest at ss. The NPN's emitter is the kit's n+ to p-well junction (sky130_fd_pr__diode_pw2nd_05v5) over the NMOS sources, a model with no process corner, and its gain is taken anywhere from 1 to 50. The sheet resistances are the kit's model parameters at each corner's resistor setting and temperature: sw_rnw of the n-well resistor (1700, 2160 and 1240 Ohm/sq nominal, high and low at 30 C, with tc1 = 1.483e-3 and tc2 = 7.824e-6) and sw_pw_rs of the isolated p-well resistor sky130_fd_pr__res_iso_pw (3816, 4850 and 2800 Ohm/sq, with 3.531e-3 and 7.238e-6). The SkyWater SKY130 Process Design Rules give 1700 and 3050 Ohm/sq nominal (Parasitic Layout Extraction, Resistance Values). The kit gives no sheet resistance for the p-substrate, so the p-well's stands in for it. That leaves out the bulk below the p-well and overstates the substrate resistance.

The estimate was made for a plan of the ties that the drawing then moved outward to make room for the p+ strip. The plan put the well edge at 5.3 um, the n+ strip at 4.94 um, the p+ strips at 5.67 and 10.4 um and the NMOS at 6.4 to 9.6 um, and the source areas below are those of the plan and of the drawing alike (41.0 um2 of p+ on vrail, 16.7 um2 of n+ on vss). On the drawing the NMOS middle lies 2.45 um from each p+ strip and the inner PMOS edge 4.25 um from the n+ strip, which raises R_sub by about 11% and R_well by about 10% over the figures below. We did not rerun the deck for the drawn distances. The resistances follow from the planned tap distances:

- Well. The inner edge of the PMOS (y = 0.9 um) is 3.87 um from the n+ strip, so R_well = R_nw x 3.87/11.8 a half. Only the PNP's own base current crosses it, and that current lowers the bias under the PMOS. The NPN collects at the well edge, 0.19 um outside the strip (about 38 Ohm a half at ss_hot), so its current reaches a tap without passing under the PMOS. Over each tuning switch, where the strip is broken, the edge is up to 1.8 um from a strip end, and that stretch is not in the estimate. The well side of the loop is therefore shunted by the diode alone.
- Substrate. The middle of the NMOS (y = 8.0 um) is 2.16 um from the inner p+ strip and 2.23 um from the outer one, 1.10 um in parallel, so R_sub = R_pw x 1.10/15.4 a half, or R_pw x 1.10/92 for all six halves. This lets all of the PNP's collector current reach the NMOS, whereas the inner strip lies between the well and the NMOS and takes most of it first. It overstates the NPN's base drive.

| | ss_hot | ff_hot | ss_cold |
|---|---|---|---|
| models, resistors, temperature | ss, high, 85 C | ff, low, 85 C | ss, high, -40 C |
| forward bias at rest (V) | 0.466 | 0.329 | 0.639 |
| n-well sheet (Ohm/sq) | 2387 | 1370 | 2019 |
| p-well sheet (Ohm/sq) | 5898 | 3405 | 3823 |
| R_well, a half / whole well (Ohm) | 783 / 130 | 449 / 75 | 662 / 110 |
| R_sub, a half / all six halves (Ohm) | 420 / 70 | 243 / 41 | 272 / 46 |
| PNP substrate current at rest | 118 nA | 2.0 nA | 0.78 nA |
| PNP gain at rest / highest | 19.7 / 25.5 | 9.1 / 16.5 | 3.2 / 11.3 |
| NPN turn-on, 10 uA in the sources' junction (V) | 0.512 | 0.512 | 0.751 |
| substrate current that turns the NPN on, all halves / one half (mA) | 7.3 / 1.2 | 12.6 / 2.1 | 16.5 / 2.8 |
| well current at which the PNP alone delivers it (mA) | 2.5 | 7.9 | beyond 10 |

The bias at rest comes from the well-bias cell with the drawn diode (16 fingers of 2.5/0.35 um), which gives the extracted core's bias to within 1 mV. The PNP's gain is collector over base current at rest and at its highest while 0 to 3 mA is pulled from the well. The currents at rest lie below the model's stated range of 0.01 to 10 uA/um2 (SkyWater SKY130 Process Design Rules, Device Details, Bipolar (PNP)), whose E-test table gives the 3.4 um device a gain of 13.2 (5.93 to 20.2) at 0.1 uA.

At rest the loop is far from closing. The PNP's 118 nA at ss_hot raises the substrate by 8 uV across 70 Ohm, against the 0.51 V the NPN needs. The product of the two gains exceeds 1 at every corner for any NPN gain in the range, so the shunts decide. With them the loop gain is close to (gm_p x r_d) x (gm_n x R_sub), where r_d is the diode's resistance seen from the well. At ss_hot the first factor is (118 nA / 31 mV) x 0.92 kOhm = 0.0035 at rest and passes 1 once about 0.3 mA is pulled from the well. The second passes 1 only when the NPN carries n x Vt / R_sub = 40 mV / 70 Ohm = 0.57 mA, which needs the substrate at the NPN's turn-on. The trigger is therefore a substrate current of about V_on / R_sub, or the well current at which the PNP delivers it (the last two rows).

The lumped deck closes the loop with these parts: the well-bias cell with the drawn diode on an ideal 1.35 V rail, the PNP with half the whole well's R_well in its base, an NPN whose saturation current and emission coefficient (1.29) are fitted to the sources' junction at each temperature, with the well edge's resistance in its collector, and R_sub of all six halves from the substrate node to vss. A current into the substrate node, or out of the well, ramps to 40 mA over 10 us and back to zero over 10 us. The figures are ranges over NPN gains of 1, 10 and 50, and 75 um2 of emitter adds the p+ drains and tuning-switch diffusion of the three ring nodes that sit high at any moment.

| lumped deck | ss_hot | ff_hot | ss_cold |
|---|---|---|---|
| substrate current that turns the loop on (mA) | 9.2 to 9.5 | 16.7 to 17.0 | 18.6 to 19.1 |
| substrate current below which it falls back (mA) | 2.8 to 5.7 | 11.0 to 15.2 | 15.9 to 17.9 |
| well current that turns the NPN on (mA) | 2.8 to 3.0, falls back on release | none up to 20 | none up to 20 |
| latched with nothing injected | no | no | no |
| R_sub that leaves a latched state, 41 um2 of emitter | 1.4 x (gain 50), 1.5 x (gain 10) | above 2 x | above 2 x |
| the same with 75 um2 of emitter | 1.0 x | 1.8 x (gain 50) | above 2 x |

A trigger confined to one half turns that half's NPN on at 1.6, 2.8 and 3.1 mA (ss_hot, ff_hot and ss_cold, gain 50), and none of those cases stayed on. tt behaves much as ff_hot does (the loop turns on at 17.2 to 17.6 mA), and ff_cold needs about 33 mA.

With the planned ties, ff_hot and ss_cold keep a margin of nearly two in R_sub even with the drains counted, or about 1.7 on the drawn distances. ss_hot does not. The loop falls back only once the injection is under about 3 mA, and a latched state appears, for NPN gains of 10 and more, if the substrate resistance is 40% above our estimate or if the high nodes' drains inject as the sources do. On the drawn distances that state appears at about 1.26 times our R_sub. Our R_sub is pessimistic for the reason given above, so at ss_hot the margin rests on the inner p+ strip, which is drawn unbroken over the whole core with met1 along it, tied to vss at both ends and twice in every cell half through the tuning capacitor's bottom plate.

The forward bias at rest is a weak lever. With a fixed offset that lowers the bias at the taps but keeps the diode's resistance, the latched state at 1.4 times R_sub (ss_hot) goes away with about 0.15 V less bias, which leaves about 0.32 V at rest, close to ff_hot's 0.33 V. The state with 75 um2 of emitter needs 0.33 V less, and the one at twice R_sub stays even with no bias at rest. The latched states draw 12 to 19 mA from the ideal rail with the well pulled to 0.89 to 0.91 V of forward bias, so it is the diode's Vsg at milliamperes that holds them. Lower substrate resistance or a well source that stays stiff at milliamperes would remove them. These states lie more than 20 times above the PNP model's current range, and the deck leaves out the regulator's current limit.

The runs were design runs of ngspice on the kit's combined models, at each corner's model section, resistor setting and temperature as the sign-off corners use them, and are not committed: the well-bias cell and the PNP at rest and with 0 to 20 mA pulled from the well, the sources' junction at each temperature, and the lumped deck with its trigger ramps, with R_sub from 0.5 to 2 times the estimate, 41 and 75 um2 of emitter and bias offsets from 0 to 0.466 V. No extracted netlist, well or substrate mesh or bipolar parasitic of the drawn core was simulated.

## Supply currents and electromigration

The ring draws 4.6 mA on average from vrail and returns it to vss, about 0.77 mA in each delay half. Each segment's average current follows from that split and the feed points, divided by the segment's width or cut count. An inner source stripe serves two fingers, so its strap carries 2/10 of a half's current in the PMOS and 2/5 in the NMOS. The met3 straps are fed from both ends, which we take to share equally, and the table also gives the case of one end alone in parentheses. vrail and vss arrive on the right met4 columns, and the left columns reach them through the met5 straps. We assume that the current of each inverter peaks at about 4 times its average. As rectangular pulses a quarter of a period long, that gives an RMS of twice the average.

The SkyWater SKY130 Process Design Rules carry no electromigration limits that we could find. The kit's standard-cell technology LEF (sky130_fd_sc_hd, nominal) does, as the DCCURRENTDENSITY AVERAGE and ACCURRENTDENSITY RMS entries of each layer, stated for Tj = 90 C: 2.8 and 6.1 mA/um for met1 and met2, 6.8 and 14.9 mA/um for met3 and met4, 10.17 and 22.34 mA/um for met5, and average currents of 0.36 mA a cut for mcon, 0.29 mA for via1, 0.48 mA for via2 and via3 and 2.49 mA for via4. These are the limits below.

| segment | average current | width or cuts | per um or per cut | average limit | share |
|---|---|---|---|---|---|
| PMOS inner source strap, met1 | 0.153 mA | 0.26 um | 0.59 mA/um | 2.8 mA/um | 21% |
| mcon under it | 0.153 mA | 5 cuts | 0.031 mA | 0.36 mA | 9% |
| via1 from it to the met2 strip | 0.153 mA | 1 cut | 0.153 mA | 0.29 mA | 53% |
| via2 above it, to the met3 strap | 0.153 mA | 1 cut | 0.153 mA | 0.48 mA | 32% |
| vrail met3 strap, each row, at a fed end | 1.15 (2.3) mA | 1.25 um | 0.92 (1.84) mA/um | 6.8 mA/um | 14% (27%) |
| via3 from a vrail strap end to its column | 1.15 (2.3) mA | 6 cuts | 0.19 (0.38) mA | 0.48 mA | 40% (80%) |
| right met4 column, either side of the pin | 2.3 mA | 1.6 um | 1.44 mA/um | 6.8 mA/um | 21% |
| via4 at each column end of a met5 strap | 2.3 mA | 2 cuts | 1.15 mA | 2.49 mA | 46% |
| met5 strap, vrail or vss | 2.3 mA | 3.2 um | 0.72 mA/um | 10.17 mA/um | 7% |
| NMOS inner source strap, met1 | 0.307 mA | 0.26 um | 1.18 mA/um | 2.8 mA/um | 42% |
| mcon under it | 0.307 mA | 4 cuts | 0.077 mA | 0.36 mA | 21% |
| via1 from it to the met2 strip | 0.307 mA | 2 cuts | 0.153 mA | 0.29 mA | 53% |
| met2 strip to the via2 beside the strap | 0.307 mA | 0.7 um | 0.44 mA/um | 2.8 mA/um | 16% |
| via2 to the vss met3 strap, three a half | 0.26 mA | 1 cut | 0.26 mA | 0.48 mA | 53% |
| vss met3 strap, each row, at a fed end | 1.15 (2.3) mA | 2.15 um | 0.53 (1.07) mA/um | 6.8 mA/um | 8% (16%) |
| via3 from a vss strap end to its column | 1.15 (2.3) mA | 12 cuts | 0.096 (0.19) mA | 0.48 mA | 20% (40%) |
| previous drawing, met1 line on the axis at its fed end | 4.6 mA | 0.29 um | 15.9 mA/um | 2.8 mA/um | 570% |
| previous drawing, via1 at the feed | 4.6 mA | 1 cut | 4.6 mA | 0.29 mA | 1590% |
| previous drawing, via2 and via3 at the feed | 4.6 mA | 1 cut each | 4.6 mA | 0.48 mA | 960% |

Every segment of the drawing stays within the kit's average limits, with a strap fed from one end alone too. The via3 cuts at a vrail strap's end and the source straps' via1 and via2 cuts have the least room. With the RMS at twice the average, the NMOS inner source strap carries 2.36 mA/um against 6.1 mA/um (39%), and a vrail strap fed from one end 3.7 mA/um against 14.9 mA/um. The peaks are about 0.61 mA in a PMOS inner strap and 1.23 mA in an NMOS inner strap. The previous drawing exceeded the average limit 5.7 times on its met1 line and 9.6 to 15.9 times at its single cuts, and its line carried 31.7 mA/um RMS against 6.1 mA/um.

The kit's maintainers also publish estimated limits, scaled from other aluminium processes by metal thickness, in the electromigration table of their layer resistance and capacitance spreadsheet: 0.65 mA/um for met1 and met2, 1.5 mA/um for met3 and met4 and 2.3 mA/um for met5, with none for vias. Against those the NMOS source straps (1.18 mA/um) and a vrail strap fed from one end (1.84 mA/um) would be over, the right met4 column (1.44 mA/um) and the PMOS source straps (0.59 mA/um) close to the limit, and the rest within it. The LEF figures hold at a junction temperature of 90 C, above the hot corners' 85 C.
