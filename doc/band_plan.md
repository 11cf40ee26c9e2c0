# Band plan

The ring runs on a regulated 1.35 V rail, so its frequency spread over the corners comes from the devices, the MIM corner and the drawn wiring. The core is now drawn (`layout/cobring_core.py`), and every figure in this note comes from its C-only extraction (`signoff extract signoff/core.toml cobring_core`) unless it says schematic. The schematic core no longer carries wire estimates.

![f(vc) of every code at each corner, bandplan bench on the extracted core](plots/tuning.png)

## Choices

- Bank unit: one 2 x 2 um cap_mim_m3_1 per node, binary weights of 1, 2, 4 and 8 units, with the top plate on the ring node. The switches are nfet_01v8_lvt of 0.5, 1, 2 and 4 um, so that the series resistance scales with the capacitance. Their gates are driven from vrail by the core's band-level inverters. Each node's units are placed common-centroid in a 3 x 7 array with four dummies, which are shorted and tied to the substrate.
- Fine tuning: a pfet_01v8_lvt switch of 16/0.35 um and a 5 x 5 um MIM on each ring node, plus two fine segments (2.5/0.35 um switch, 2 x 2 um MIM) on bit 3 of each bank.
- Segment gates: the fine segments' gate g3 follows vcg only while bit 3 is set and sits at vrail otherwise. With the segment gates on vcg at every code, bit 3's open plate swung with the node and the segment switches loaded it through their channels, so the step from code 7 to code 8 was 48 MHz at tt and -17 MHz at ff_hot (schematic, bandplan bench at vc 0.65 V).
- vc divider: 40 kOhm over 60 kOhm of res_high_po, a ratio of 0.6. The switches are live for vcg between 0 and about 0.7 V, and this ratio spreads that window over the whole 0.1 to 1.2 V control range.
- Ring: inverter NMOS of 16 um (nfet_01v8_lvt, five fingers) and PMOS of 36 um, cross-coupled pair of 2 um. The NMOS was widened from 13.5 um and the pair cut from 3 um once the drawn wiring was known, which raised code 0 at ss_hot (vc 1.2 V) from 2437 to 2547 MHz.

## Coverage on the drawn core

The `core` bench searches the band bits with vc at 0.35 V, keeps the nearer of the final code and the next higher one as the channel bench does, and takes the best-covering code of the searched code and its neighbours. The core runs alone on an ideal 1.35 V rail, with the buffer's input stage on a3 and b3. The figures are from the sign-off run of `signoff run signoff/core.toml` (extracted).

| corner | best code | margin (MHz) | binding end |
|---|---|---|---|
| tt | 4 | 63.3 | |
| ss_hot | 0 | 66.7 | code 0 at vc 1.2 V |
| ss_cold | 0 | -400.4 | code 0 reaches 1945 to 2080 MHz over vc |
| ff_hot | 15 | 30.5 | code 15 at vc 0.1 V reaches 2369.5 MHz |
| ff_cold | 9 | 75.6 | |

The margin is the smaller of f(1.2 V) - 2480 MHz and 2400 MHz - f(0.1 V). Coverage holds at four corners. At ss_cold the drawn core misses by 400 MHz, and `coverage_core` stays in the pending list with that figure.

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

The b nodes lie within 0.2 fF of the a nodes. Cutting a1's wiring apart and extracting the pieces gave, at the first drawing, 18.4 fF in the delay cell's output, 13.8 fF in the bank plates and spine (8.5 fF of it to its own plates, which costs little at code 0), 4.1 fF at the next stage's input and 3.1 fF in the ring wire. With every wiring capacitor removed from the final extraction, code 0 at ss_cold would run at 2839 MHz. Of what the wiring costs there, 38% is ring node to vrail and vss, 33% bank plates to fixed nets (in series with the units while a bit is clear), 14% ring node to ring node, and 15% the rest. Some of it is a floor of the layout: a 2 x 2 um unit's bottom plate has 0.47 fF to the substrate, and a 20 um trunk has about 1.6 fF whatever its width.

## Attempts at ss_cold

Three attempts were made and recorded, each on the extracted core with the core bench's deck at ss_cold (code 0, vc 1.2 V) and ff_hot (code 15, vc 0.1 V).

1. Layout compaction, the table above: 1945 to 2038 MHz.
2. Rebalancing the ring against its fixed load (NMOS 16 um, pair 2 um): 2080 MHz, and ss_hot from -43 to +67 MHz of margin. Cutting the tuning switch, removing the hold devices or the fine segments, or raising vcg above 0.72 V each gave 1% or less.
3. Scaling studies on copies of the extracted netlist, taken at the spine step with the old sizes:

| change | code 0 at ss_cold | code 15 at ff_hot |
|---|---|---|
| ring x 1.3 | +11% | +21% |
| ring, bank and tuning x 1.3 | +8% | +2% |
| PMOS x 1.5, NMOS x 1.1, bank x 1.5 | 2191 MHz | 1999 MHz |

A fit to these points needs about a ring 1.7 times as wide with a bank twice as large, roughly 70% more ring current. The LO drew 5.41 mA at tt on the drawn core (lo bench, extracted), so that would exceed the specification's 7 mA. With the original sizes both the ss_cold fast end and the ff_hot slow end pass only with 4 to 12 fF of wiring per node, and the layout's own floors use most of that. We keep the row open with its figure. A real fix changes the architecture (for example fewer units at the node with the bank on the switch side of smaller plates, or a rail that tracks the process), and is not part of this cut.

## Steps between codes

The `bandplan` bench runs the core alone on an ideal 1.35 V rail, with 5 fF on a3 and b3, at every code and at vc = 0.1, 0.35 and 1.2 V. It prints the smallest step between adjacent codes at the search voltage of 0.35 V (`min_step_mhz`) and over all four control voltages.

| corner | code 0 at vc 1.2 V (MHz) | code 15 at vc 0.1 V (MHz) | smallest step at 0.35 V (MHz) | step 7 to 8 at 0.35 V (MHz) | smallest step over all three vc (MHz) |
|---|---|---|---|---|---|
| tt | 3016 | 1605 | 35.6 (code 14 to 15) | 66.1 | 33.2 (code 14 to 15, vc 0.1 V) |
| ss_hot | 2584 | 1319 | 33.6 (code 14 to 15) | 76.2 | 31.6 (code 14 to 15, vc 0.1 V) |
| ss_cold | 2110 | 991 | 26.2 (code 14 to 15) | 51.9 | 24.4 (code 14 to 15, vc 0.1 V) |
| ff_hot | 3867 | 2384 | 42.2 (code 14 to 15) | 76.8 | 40.5 (code 14 to 15, vc 0.1 V) |
| ff_cold | 3536 | 1983 | 36.7 (code 14 to 15) | 77.4 | 34.2 (code 14 to 15, vc 0.1 V) |

These are from `signoff sim signoff/cobring.toml bandplan --corner C` at each of the five corners (extracted core). Every adjacent step is positive at every corner, at the search voltage and at both ends of the control range. The smallest step is the last one, from code 14 to 15, and the 7 to 8 carry is now 52 to 77 MHz. The bench's lighter load (5 fF against the buffer's input stage) makes its figures a little faster than the core bench's, for example 2384 against 2370 MHz for code 15 at ff_hot.

## Tuned points of the whole LO

The `lo` and `channel` benches find their own band code and vc in their own run at every corner and supply. Their figures stand in the README's results table. The typical point of `lo` is code 4 with vc at 0.40 V (2438.2 MHz at tt on the extracted core), from which it searches when the LO starts outside 2400 to 2480 MHz. The last whole run started from code 7 and 0.33 V, which the drawn core had made stale, and found code 4 and 0.40 V itself. `startup` and `loop` run at code 6 and vc 0.44 V at every corner, a fixed point that is not tuned to the channel.
