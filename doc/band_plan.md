# Band plan

The ring runs on a regulated 1.35 V rail, so its frequency spread over the corners comes from the devices, the MIM corner and the drawn wiring. The delay cells' PMOS sit in an n-well that is forward-biased by a tracking diode, which narrows that spread from the slow side. The core is now drawn (`layout/cobring_core.py`), and every figure in this note comes from its C-only extraction (`signoff extract signoff/core.toml cobring_core`) unless it says schematic. The schematic core no longer carries wire estimates.

![f(vc) of every code at each corner, bandplan bench on the extracted core](plots/tuning.png)

## Choices

- Bank unit: one 2 x 2.8 um cap_mim_m3_1 per node, binary weights of 1, 2, 4 and 8 units, with the top plate on the ring node. The switches are nfet_01v8_lvt of 0.5, 1, 2 and 4 um, so that the series resistance scales with the capacitance. Their gates are driven from vrail by the core's band-level inverters. Each node's units are placed common-centroid in a 3 x 7 array with four dummies, which are shorted and tied to the substrate.
- Fine tuning: a pfet_01v8_lvt switch of 16/0.35 um and a 5 x 5 um MIM on each ring node, plus two fine segments (2.5/0.35 um switch, 2 x 2.8 um MIM) on bit 3 of each bank.
- Well bias: the n-well of the inverter PMOS, the cross-coupled pair, the tuning switches and the start-up hold hangs from a diode-connected pfet_01v8_lvt of 40/0.35 um with 8 kOhm to vss (`cells/cobring_well.spice`). Its Vsg, and so the forward bias of the ring PMOS, is 0.639 V at ss_cold, 0.467 V at tt, 0.466 V at ss_hot, 0.483 V at ff_cold and 0.329 V at ff_hot, at 70 to 120 uA (operating points of the extracted core of commit b4715da on a 1.35 V rail, design runs made for the design review of the well bias). The regular-Vt PMOS is the device that spreads the ring over the corners on a 1.35 V rail: at full gate drive it carries 48 uA/um at ss_cold against 102 uA/um at ff_hot, while the lvt NMOS carries 265 against 339 uA/um (operating points of single devices).
- Segment gates: the fine segments' gate g3 follows vcg only while bit 3 is set and sits at vrail otherwise. With the segment gates on vcg at every code, bit 3's open plate swung with the node and the segment switches loaded it through their channels, so the step from code 7 to code 8 was 48 MHz at tt and -17 MHz at ff_hot (schematic, bandplan bench at vc 0.65 V).
- vc divider: 40 kOhm over 60 kOhm of res_high_po, a ratio of 0.6. The switches are live for vcg between 0 and about 0.7 V, and this ratio spreads that window over the whole 0.1 to 1.2 V control range.
- Ring: inverter NMOS of 16 um (nfet_01v8_lvt, five fingers) and PMOS of 36 um, cross-coupled pair of 2 um. The NMOS was widened from 13.5 um and the pair cut from 3 um once the drawn wiring was known, which raised code 0 at ss_hot (vc 1.2 V) from 2437 to 2547 MHz.

## Coverage on the drawn core

The `core` bench searches the band bits with vc at 0.35 V, keeps the nearer of the final code and the next higher one as the channel bench does, and takes the best-covering code of the searched code and its neighbours. The core runs alone on an ideal 1.35 V rail, with the buffer's input stage on a3 and b3. The figures are from the whole run of `.ci/run` on a clean clone of commit bce6ed6 (`signoff run signoff/core.toml`, extracted, C only), on the drawing with the supply straps of the layout note.

| corner | best code | f at vc 0.1 V (MHz) | f at vc 1.2 V (MHz) | margin (MHz) | binding end |
|---|---|---|---|---|---|
| tt | 5 | 2272.4 | 2571.0 | 91.0 | vc 1.2 V |
| ss_hot | 1 | 2353.3 | 2594.5 | 46.7 | vc 0.1 V |
| ss_cold | 0 | 2287.6 | 2514.1 | 34.1 | vc 1.2 V |
| ff_hot | 13 | 2311.5 | 2584.8 | 88.5 | vc 0.1 V |
| ff_cold | 9 | 2309.6 | 2574.4 | 90.4 | vc 0.1 V |

The margin is the smaller of f(1.2 V) - 2480 MHz and 2400 MHz - f(0.1 V). Coverage holds at every corner. ss_cold now needs code 0, whose top end is the binding point of the whole band plan, and ff_hot takes code 13. On the drawing before the supply rework (commit b4715da) the margins were 48.2 (ff_cold) to 89.1 MHz (ss_hot), with 66.0 MHz at ss_cold on code 1; the rework's wiring cost the ring about 3.3% (see the failure notes).

## Wiring of the ring nodes

The first drawing put about 38 fF of wiring on every ring node, against the 4 to 6 fF of the estimates, and code 0 at ss_cold with vc at 1.2 V fell from 2546 MHz (schematic with estimates) to 1945 MHz. The wiring was read from the extracted netlist, per net, after each step. The frequency is that of the core bench's deck at ss_cold, code 0 and vc 1.2 V (extracted).

| step | a1 / a2 / a3 (fF) | a1's bit 3 plate (fF) | code 0 at ss_cold (MHz) |
|---|---|---|---|
| first drawing | 38.8 / 37.7 / 37.7 | 22.2 | 1945.1 |
| dummies off bit 3's plate | 38.8 / 37.7 / 37.7 | 18.5 | 1941.1 |
| source and drain straps on opposite halves of each finger | 32.5 / 32.1 / 32.1 | 18.2 | 2026.5 |
| met4 spine 0.4 um wide, from its own node's wire | 31.8 / 31.1 / 31.2 | 18.2 | 2035.4 |
| ring wires 0.3 um wide | 31.7 / 30.9 / 31.0 | 18.2 | 2038.3 |
| NMOS 16 um, cross-coupled pair 2 um | 32.2 / 31.3 / 31.5 | 18.2 | 2079.6 |
| bank units 2 x 2.8 um, well bias and its ties | 36.2 / 35.2 / 35.3 | | 2598.9 |
| supply straps, output buses over the diffusion, tie strips, a3 and b3 to the edge | 40.6 / 38.5 / 44.3 | | 2514.1 |

The b nodes lie within 0.2 fF of the a nodes. Cutting a1's wiring apart and extracting the pieces gave, at the first drawing, 18.4 fF in the delay cell's output, 13.8 fF in the bank plates and spine (8.5 fF of it to its own plates, which costs little at code 0), 4.1 fF at the next stage's input and 3.1 fF in the ring wire. With every wiring capacitor removed from the final extraction, code 0 at ss_cold would run at 2839 MHz. Of what the wiring costs there, 38% is ring node to vrail and vss, 33% bank plates to fixed nets (in series with the units while a bit is clear), 14% ring node to ring node, and 15% the rest. Some of it is a floor of the layout: a 2 x 2 um unit's bottom plate has 0.47 fF to the substrate, and a 20 um trunk has about 1.6 fF whatever its width.

## Resistance view

The C-only extraction carries no wire resistance, so a resistance extraction (`layout/core_rc.toml`, `parasitics = "rc"`) is run outside CI. On the drawing before the supply rework it ran the ring 41 to 47% slow: code 8 at vc 0.35 V gave 965.6 MHz against 1648.6 MHz at ss_cold and about 1372 against 2592.3 MHz at ff_cold, and the typical point of that time (code 5, vc 0.23 V) about 1320 against 2417.5 MHz at tt (core bench on the resistance view). `layout/rc_paths.py` solves the extraction's resistor networks for the paths that set this.

| path (resistance view, 4.6 mA shared among the inverter sources) | before the rework | this drawing |
|---|---|---|
| vrail pin to the 60 PMOS finger sources (Ohm, min / median / max) | 101.3 / 109.0 / 244.5 | 89.6 / 89.8 / 218.6 |
| vrail pin to all PMOS sources shorted (Ohm) | 22.2 | 3.4 |
| mean drop at the PMOS sources, nearest and farthest cell (mV) | 92.4 / 123.0 | 15.5 / 16.0 |
| vss pin to the 30 NMOS finger sources (Ohm, median) | 56.2 | 41.9 |
| mean drop at the NMOS sources, nearest and farthest cell (mV) | 39.6 / 50.2 | 12.8 / 12.9 |
| drivers to next-stage gate fingers (Ohm, min / median / max) | 906 / 1289 / 1926 | 944 / 1329 / 1966 |

The supply is now shared: the far cell sees 0.5 mV more drop than the near one, and what remains in every cell lies in each finger's own contacts and li. The gate paths are unchanged, because the bars are still contacted at one end (see the design review, R14). Part of that figure is the extraction's own. Magic ties each finger's gate terminal to its bar through about the whole finger's poly: 970 Ohm at the median over the 60 PMOS fingers (0.15 x 3.6 um, 24 squares at about 48 Ohm/sq, 1157 Ohm) and 839 Ohm over the 30 NMOS fingers (0.15 x 3.2 um, 1028 Ohm). A distributed gate contacted at one end acts as one third of its finger, 386 and 343 Ohm. With about 5 fF of gate a finger, the lumping adds roughly 3 ps to each stage's gate delay, about 4% of a 68 ps stage, so by this hand estimate it explains only a small part of the slowdown, and the rest is the drawing's own.

We started the core bench on the resistance view of this drawing at tt (code 5, vc 0.44 V) and at ss_cold and ss_hot (code 0, vc 1.2 V), the points that bound coverage at the fast end. None finished: a 31 ns ring transient on this netlist takes most of an hour of CPU, the first attempts ran into the bench's and `signoff sim`'s time limits, and the later ones shared the machine with the sign-off run. So coverage_core is not shown on the resistance view, and the C-only and resistance figures cannot yet stand side by side here. The before-rework figures above are the only resistance-view frequencies we have.

## Attempts at ss_cold

Four attempts were made and recorded, each on the extracted core with the core bench's deck at ss_cold (code 0, vc 1.2 V) and ff_hot (code 15, vc 0.1 V). The fourth met the row.

1. Layout compaction, the table above: 1945 to 2038 MHz.
2. Rebalancing the ring against its fixed load (NMOS 16 um, pair 2 um): 2080 MHz, and ss_hot from -43 to +67 MHz of margin. Cutting the tuning switch, removing the hold devices or the fine segments, or raising vcg above 0.72 V each gave 1% or less.
3. Scaling studies on copies of the extracted netlist, taken at the spine step with the old sizes:

| change | code 0 at ss_cold | code 15 at ff_hot |
|---|---|---|
| ring x 1.3 | +11% | +21% |
| ring, bank and tuning x 1.3 | +8% | +2% |
| PMOS x 1.5, NMOS x 1.1, bank x 1.5 | 2191 MHz | 1999 MHz |

A fit to these points needs about a ring 1.7 times as wide with a bank twice as large, roughly 70% more ring current. The LO drew 5.41 mA at tt on the drawn core (lo bench, extracted), so that would exceed the specification's 7 mA. With the original sizes both the ss_cold fast end and the ff_hot slow end pass only with 4 to 12 fF of wiring per node, and the layout's own floors use most of that. A fix had to change the architecture rather than the sizes.

4. Forward well bias. The PMOS that slow the ring at ss_cold were given a lower threshold there by forward-biasing their n-well, by an amount that follows the PMOS threshold, so that the fast corners gain less. The bank then needs less range, and longer units pull code 15 back below 2400 MHz at ff_hot. The studies below were made on copies of the extracted netlist with the well tied to an ideal source or to a generator written into the copy, and the bank units scaled in the copy (core bench's deck, `--point`).

| well | bank unit | code 0 at ss_cold (MHz) | code 15 at ff_hot (MHz) |
|---|---|---|---|
| on vrail (drawn core before the change) | 2 x 2 um | 2079.8 | 2369.4 |
| ideal, 0.3 V forward | 2 x 2 um | 2330.4 | 2472.0 |
| ideal, 0.4 V forward | 2 x 2 um | 2426.0 | 2512.6 |
| ideal, 0.5 V forward | 2 x 2 um | 2527.0 | 2553.5 |
| ideal, 0.5 V forward | 2.19 x 2.19 um | 2516.7 | 2433.6 |
| 0.85 of a pfet_01v8 diode's Vsg, 24 kOhm divider | 2 x 2.8 um | 2577.4 | 2299.4 |

A fixed bias helps ss_cold at the cost of ff_hot, where code 15 rose above 2400 MHz. A bias that follows the threshold gives the slow corner more and the fast corner less, and the growth of the bank costs code 0 little (2527.0 against 2516.7 MHz for 20% more unit area). A divider-fed generator of this kind (5/6 of the Vsg, 30 kOhm over 6 kOhm) was drawn first, and then replaced by a diode-connected pfet_01v8_lvt alone, because the divider's 7 to 15 kOhm let the ring's start kick the well and weakened the latch-up margin (see the failure notes and the design review). The lvt diode's Vsg spans 0.33 V (ff_hot) to 0.64 V (ss_cold), which tracks the slow corner harder than the divider did, and the drawn core with it gives the margins in the table at the top of this note.

## Steps between codes

The `bandplan` bench runs the core alone on an ideal 1.35 V rail, with 5 fF on a3 and b3, at every code and at vc = 0.1, 0.35 and 1.2 V. It prints the smallest step between adjacent codes at the search voltage of 0.35 V (`min_step_mhz`) and over all four control voltages.

| corner | code 0 at vc 1.2 V (MHz) | code 15 at vc 0.1 V (MHz) | smallest step at 0.35 V (MHz) | step 7 to 8 at 0.35 V (MHz) | smallest step over all three vc (MHz) |
|---|---|---|---|---|---|
| tt | 3214 | 1591 | 46.5 (code 14 to 15) | 76.5 | 43.1 (code 14 to 15, vc 0.1 V) |
| ss_hot | 2750 | 1349 | 17.0 (code 0 to 1) | 109.8 | 15.0 (code 0 to 1, vc 1.2 V) |
| ss_cold | 2651 | 1150 | 36.9 (code 14 to 15) | 85.6 | 36.9 (code 14 to 15, vc 0.35 V) |
| ff_hot | 3894 | 2262 | 49.3 (code 0 to 1) | 73.1 | 44.5 (code 0 to 1, vc 1.2 V) |
| ff_cold | 3799 | 1950 | 48.0 (code 14 to 15) | 76.4 | 44.8 (code 14 to 15, vc 0.1 V) |

These are from `signoff sim signoff/cobring.toml bandplan --corner C` at each of the five corners (extracted core, commit 5b3cfc2, before the well ties along the PMOS rows were drawn, which slowed the core by about 0.6%). Every adjacent step is positive at every corner, at the search voltage and at both ends of the control range. With the well bias the smallest step is the first one at the hot corners, where code 0 and code 1 lie only 15 to 17 MHz apart at ss_hot, and the last one elsewhere. The bench's lighter load (5 fF against the buffer's input stage) makes its figures a little faster than the core bench's.

## Tuned points of the whole LO

The `lo` and `channel` benches find their own band code and vc in their own run at every corner and supply. Their figures stand in the README's results table. The typical point of `lo` is code 5 with vc at 0.23 V, where the whole LO ran at 2439.4 MHz at tt (`signoff sim signoff/cobring.toml lo --corner tt --samples 0`, extracted core). That run started from the previous typical point of code 4 and 0.40 V, which the well bias had made stale, and found code 5 and 0.23 V itself, and the deck now starts there. The bench searches from it when the LO starts outside 2400 to 2480 MHz. `startup` and `loop` run at code 6 and vc 0.44 V at every corner, a fixed point that is not tuned to the channel.
