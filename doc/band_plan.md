# Band plan

The ring runs on a regulated 1.35 V rail, so its frequency spread over the corners comes from the devices and the MIM corner alone. We measured the ring core with its real loads (bank on every node, tuning switches and MIMs, 5 fF for each buffer input and the wire estimates in `cobring_core`) on an ideal 1.35 V rail at every code and at vc = 0.1, 0.65 and 1.2 V. These figures come from the `bandplan` bench on the schematic (`signoff sim signoff/cobring.toml bandplan --corner C`, one run per corner). The whole LO was then tuned to 2440 MHz at each corner by the `channel` bench, which adds the regulator and the buffers.

![f(vc) of every code at each corner](plots/tuning.png)

## Spread

| corner | code 0 at vc 1.2 V (MHz) | code 15 at vc 0.1 V (MHz) |
|---|---|---|
| ss_cold | 2579 | 1032 |
| ss_hot | 2961 | 1287 |
| tt | 3504 | 1597 |
| ff_cold | 4262 | 2057 |
| ff_hot | 4269 | 2286 |

The fastest point spans 1.66 to 1 between ff_hot and ss_cold, and the slowest 2.2 to 1. A ring of regular-Vt inverters ran at about 2.57 GHz at ss_cold with no bank at all, so the inverter NMOS are nfet_01v8_lvt (see the failure notes).

## Choices

- Bank unit: one 2 x 2 um cap_mim_m3_1 per node, binary weights of 1, 2, 4 and 8 units. The switches are nfet_01v8_lvt of 0.5, 1, 2 and 4 um, so that the series resistance scales with the capacitance. Their gates are driven from vrail by the core's band-level inverters.
- Fine tuning: a pfet_01v8_lvt switch of 16/0.35 um and a 5 x 5 um MIM on each ring node, plus two fine segments (2.5/0.35 um switch, 2 x 2 um MIM) on bit 3 of each bank. The segments on bit 3 keep the fine range near a fixed fraction of frequency at the high codes that the fast corners use.
- vc divider: 40 kOhm over 60 kOhm of res_high_po, a ratio of 0.6. The switches are live for vcg between 0 and about 0.7 V, and this ratio spreads that window over the whole 0.1 to 1.2 V control range. The input resistance at vc is 100 kOhm.
- Fine range: 11% (ss_cold) to 18% (ss_hot) of frequency at the codes that serve the channel.

## Coverage by corner

| corner | best code | its range, vc 0.1 to 1.2 V (MHz) | margin (MHz) | other covering codes | fine range at best code | step to next code at vc 0.65 V |
|---|---|---|---|---|---|---|
| ss_cold | 0 | 2295 to 2579 | 99 | none | 284 MHz (11.1%) | 134 MHz |
| ss_hot | 3 | 2222 to 2673 | 178 | 2, 4 | 451 MHz (17.7%) | 184 MHz |
| tt | 6 | 2233 to 2660 | 167 | 5, 7 | 427 MHz (16.8%) | 101 MHz |
| ff_cold | 12 | 2264 to 2619 | 136 | 11, 13 | 355 MHz (13.9%) | 87 MHz |
| ff_hot | 15 | 2286 to 2686 | 114 | 14 | 400 MHz (15.5%) | 93 MHz (from 14) |

The margin is the smaller of f(1.2 V) - 2480 MHz and 2400 MHz - f(0.1 V). Code 0 with vc at 1.2 V reaches 2.48 GHz at the slowest corner, and code 15 with vc at 0.1 V reaches 2.40 GHz at both fast corners, as the plan requires.

The plan asks for a fine range above 1.2 x (largest step + 80 MHz). For the steps next to the codes that serve the channel this holds at every corner (ss_cold: 284 MHz against 1.2 x (134 + 80) = 257 MHz). Taken over all sixteen codes it does not hold at ss_cold, where the step from code 1 to code 2 is 173 MHz and would need 304 MHz. Those codes lie between 2.0 and 2.4 GHz at ss_cold and never serve the channel there. The step from code 7 to code 8 is small (48 MHz at tt) and slightly negative at ff_hot (-17 MHz at vc 0.65 V), so bit 3 is worth less than the seven units below it at mid-window. We have not yet found the cause. Adjacent bands overlap by far more than one step, so coverage does not suffer, but a band search that assumes a monotonic bank can misjudge that carry at the fast corners.

## Tuned points of the whole LO

The `channel` bench searches the band bits with vc at 0.35 V, takes the best-covering code of the searched code and its neighbours, and solves vc for 2440 MHz. The figures below are from the whole sign-off run (`signoff run signoff/cobring.toml`, schematic), after the buffer's neutralization and the wider pass device. The core-alone table above was run before those changes, which lowered the LO by about 15 MHz at tt.

| corner | code | vc (V) | Kvco (MHz/V) | coverage margin (MHz) |
|---|---|---|---|---|
| ss_cold | 0 | 0.375 | 429 | 66 |
| ss_hot | 3 | 0.480 | 495 | 150 |
| tt | 6 | 0.438 | 499 | 154 |
| ff_cold | 12 | 0.346 | 511 | 106 |
| ff_hot | 15 | 0.339 | 547 | 103 |

The typical point is code 6 with vc at 0.44 V, and `benches/band_points.spice` holds the point of every corner for the decks. At tt the `lo` bench gave 2439.4 MHz there. Kvco stays inside the plan's 200 to 600 MHz/V at every corner.
