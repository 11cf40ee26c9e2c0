# Error budget

The LO's frequency, duty and skew errors come from five places: the ring core's devices, the band bank, the AC-coupled buffers, the 1.35 V regulator and the drawn wiring of the core. We split them at tt, and the mismatch shares at ss_hot too, by running each block alone, and the whole LO, at the `lo` bench's typical point (code 5, vc 0.23 V) wherever a point is fixed. Mismatch runs use 30 samples with the fixed seeds of `signoff sim`. Sigmas are sample standard deviations, and a band is mean +- 3 sigma, as the specification's rows take it. Every run in this note was made on the drawing before the supply rework, at its typical point. The redrawn core runs about 3.3% slower (see the band plan), and the typical point moved to code 5 at vc 0.44 V; the budget was not rerun on it.

Every run below is from the working tree on top of commit 353d90a, except the whole LO's mismatch run, which is the one the mismatch note reports. "Extracted" is the core's C-only extraction with the schematic regulator and buffers, and "schematic" is the schematic core.

## Runs

| run | command | view | commit |
|---|---|---|---|
| lo, mismatch | `signoff sim signoff/cobring.toml lo --corner tt,ss_hot,ff_cold --samples 30` (`make mismatch`) | extracted | b4715da |
| lo | `signoff sim signoff/cobring.toml lo --corner tt --samples 0 --out build/budget/lo_tt` | extracted | working tree |
| lo, schematic | `signoff sim signoff/cobring.toml lo --corner tt --samples 0 --schematic --out build/budget/lo_tt_sch` | schematic | working tree |
| buffer, mismatch | `signoff sim signoff/cobring.toml buffer --corner tt --samples 30 -j 1 --out build/budget/buffer_tt` | schematic buffer | working tree |
| buffer | `signoff sim signoff/cobring.toml buffer --corner tt --samples 0 --out build/budget/buffer_tt0` | schematic buffer | working tree |
| ring_skew, mismatch | `signoff sim signoff/cobring.toml ring_skew --corner tt --samples 30 -j 1 --out build/budget/ring_tt` | extracted | working tree |
| buffer, mismatch at ss_hot | `signoff sim signoff/cobring.toml buffer --corner ss_hot --samples 30 -j 1 --out build/budget/buffer_ss_hot` | schematic buffer | working tree |
| ring_skew, mismatch at ss_hot | `signoff sim signoff/cobring.toml ring_skew --corner ss_hot --samples 30 -j 1 --at code=2 --out build/budget/ring_ss_hot` | extracted | working tree |
| ring_skew | `signoff sim signoff/cobring.toml ring_skew --corner tt --samples 0 --out build/budget/ring_tt0` | extracted | working tree |
| ring_skew, fast corners | `signoff sim signoff/cobring.toml ring_skew --corner ss_hot,ss_cold,ff_hot,ff_cold --samples 0 -j 1 --out build/budget/ring_corners` (ff_hot and ff_cold) | extracted | working tree |
| ring_skew, slow corners | `signoff sim signoff/cobring.toml ring_skew --corner ss_hot,ss_cold --samples 0 -j 1 --out build/budget/ring_corners_ss` | extracted | working tree |
| ring_skew, schematic | `signoff sim signoff/cobring.toml ring_skew --corner tt --samples 0 --schematic --out build/budget/ring_tt_sch` | schematic | working tree |
| ring_skew, rail | `signoff sim signoff/cobring.toml ring_skew --corner tt --samples 0 --at rail=1.35135 --out build/budget/ring_tt_rail` | extracted | working tree |
| ring_skew, tuning node | `signoff sim signoff/cobring.toml ring_skew --corner tt --samples 0 --at vcg_ic=0.1569 --out build/budget/ring_tt_vcg` | extracted | working tree |
| core_typical | `signoff sim signoff/cobring.toml core_typical --corner tt --samples 0 --out build/budget/core_typical_tt` | extracted | working tree |
| core_typical, schematic | `signoff sim signoff/cobring.toml core_typical --corner tt --samples 0 --schematic --out build/budget/core_typical_tt_sch` | schematic | working tree |
| core_search | `signoff sim signoff/cobring.toml core_search --corner tt --samples 0 --out build/budget/core_search_tt` | extracted | working tree |
| bandplan | `signoff sim signoff/cobring.toml bandplan --corner tt --samples 0 --out build/budget/bandplan_tt` | extracted | working tree |
| model | `signoff sim signoff/cobring.toml model --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 5 --out build/model_sets` | extracted | working tree |

The design benches `ring_skew`, `core_typical` and `core_search` (`benches/core.py --point 5 0.35`) are listed in `signoff/cobring.toml` and used by no row. `ring_skew` and `core_typical` now sit at vc 0.44 V, and the runs below were made at 0.23 V. The runs were made from a copy of the configuration that held the same entries.

`benches/ring_skew.sp` runs the core alone on an ideal 1.35 V rail at code 5 and vc 0.23 V, loaded by `cobring_buffer` and the mixer gates as in the `core` bench, with the buffers on an ideal supply. It measures a3 and b3 at mid-rail (0.675 V) and lo_p and lo_n at vdd / 2, with the definitions of `lo`: duty is high time over period, and skew is the centre of the complement's pulse less the centre of the true side's pulse, less half a period. It reads two windows of 8 periods after 24, and goes on one window at a time until the frequency agrees within 1 MHz, every duty within 0.1 point and both skews within 0.1 deg between the windows. Its `ring_*` figures are the core's own, and its `out_*` figures are the core and buffers together without the regulator. The ss corners need `may_fail`, because a3 gives fewer edges than the first window asks for and the deck then runs on. The runs at tt were made before the deck took its `vcg_ic` parameter, whose default gives the same start.

## Duty and skew under mismatch at tt

| block | run | duty_p sigma (points) | duty_n sigma (points) | skew sigma (deg) | skew, mean +- 3 sigma (deg) |
|---|---|---|---|---|---|
| whole LO | lo, mismatch | 0.29 | 0.27 | 1.03 | -3.07 to 3.13 |
| core and buffers, ideal rails (lo_p, lo_n) | ring_skew, mismatch | 0.27 | 0.27 | 0.87 | -2.70 to 2.52 |
| buffers alone | buffer, mismatch | 0.27 | 0.29 | 0.66 | -2.04 to 1.94 |
| ring core alone (a3, b3) | ring_skew, mismatch | 0.15 | 0.14 | 3.52 | -11.3 to 9.8 |
| ring core, referred to lo_p and lo_n | ring_skew, mismatch | | | 0.60 | |
| regulator, by difference | lo against ring_skew | 0.12 | 0.03 | 0.55 | |

The nominal figures are 50.25 / 50.29% and -0.11 deg for the whole LO, 50.27 / 50.26% and -0.07 deg for core and buffers on ideal rails, 50.30 / 50.30% and 0.00 deg for the buffers alone, and 48.57 / 48.61% and -0.46 deg at a3 and b3.

The buffer bench prints the duty of each output and two edge skews, `skew_deg` (the lo_n rising edge against half a period after the lo_p rising edge) and `edge_skew_deg` (the lo_n falling edge against the lo_p rising edge, a crossing figure). Neither is the centre skew of `lo`, so the buffer row uses skew_deg + 1.8 (duty_n - duty_p) of each sample, which is that centre skew. The bench's own skew_deg has a sigma of 0.83 deg, and edge_skew_deg one of 0.89 deg about a mean of 1.09 deg.

The shares do not add as they stand:

- The ring's own skew at a3 and b3 is large, 3.52 deg sigma, but the buffers pass little of it. Over the 30 samples of the ring_skew run, where core and buffers share one netlist, the output skew follows the ring's skew with a least-squares slope of 0.17 (correlation 0.69). Referred to the outputs the core gives 0.17 x 3.52 = 0.60 deg, and with the buffers' own 0.66 deg that is 0.89 deg as a root-sum-square, against 0.87 deg measured. With that transfer the sigmas combine as a root-sum-square, and without it they would overstate the skew fourfold.
- The buffers' duty feedback removes the ring's duty. a3 runs at 48.6% at mid-rail, yet the outputs sit at 50.2%, and the output duty sigma with the real ring (0.27 points) equals that of the buffers driven from pulse sources. The ring's duty share at the mixer gates is below what 30 samples resolve, and the buffers carry the whole duty error.
- The regulator's share is a difference in quadrature of the whole LO and the core and buffers on ideal rails, and is not measured by a run of its own. With 30 samples a sigma is known to about 13%, so the 0.55 deg of skew and 0.12 point of duty lie within the uncertainty of the two figures they come from. The whole-LO run also retuned some samples (vc 0.23 to 0.32 V) and drew its samples on another netlist, so no sample pairs with one of ring_skew.

## Duty and skew under mismatch at ss_hot

The whole LO tunes to code 2 or 3 at ss_hot, so ring_skew ran there at code 2 and vc 0.23 V, where the core alone gives 2407.5 MHz (mean of the samples). The buffer bench drives its 2440.2 MHz at every corner.

| block | run | duty_p sigma (points) | duty_n sigma (points) | skew sigma (deg) | skew, mean +- 3 sigma (deg) |
|---|---|---|---|---|---|
| whole LO | lo, mismatch | 0.42 | 0.38 | 1.54 | -4.76 to 4.48 |
| core and buffers, ideal rails (lo_p, lo_n) | ring_skew, mismatch at ss_hot | 0.38 | 0.40 | 1.42 | -4.53 to 4.01 |
| buffers alone | buffer, mismatch at ss_hot | 0.43 | 0.44 | 1.14 | -3.52 to 3.33 |
| ring core alone (a3, b3) | ring_skew, mismatch at ss_hot | 0.14 | 0.14 | 3.91 | -13.0 to 10.4 |
| ring core, referred to lo_p and lo_n | ring_skew, mismatch at ss_hot | | | 0.95 | |
| regulator, by difference | lo against ring_skew | 0.17 | none | 0.59 | |

At ss_hot the buffers pass more of the ring's skew, a slope of 0.24 (correlation 0.67), so the core's share at the outputs grows to 0.95 deg. With the buffers' own 1.14 deg the root-sum-square is 1.48 deg, against 1.42 deg measured. The buffers remain the larger share of skew and carry the whole duty error, as at tt. The whole LO's duty_n sigma is below that of core and buffers on ideal rails, so the difference gives the regulator no duty_n share, and its skew share of 0.59 deg is within the uncertainty of 30 samples, as at tt.

## Frequency at tt

| share | figure | run | view |
|---|---|---|---|
| core over the corners, code 5, vc 0.23 V | 2417.2 MHz at tt, 1882.7 (ss_cold) to 3144.6 MHz (ff_hot) | ring_skew, ring_skew fast and slow corners | extracted |
| core mismatch, code 5, vc 0.23 V | sigma 7.4 MHz | ring_skew, mismatch | extracted |
| whole LO mismatch at the same point | sigma 16.1 MHz (`typical_freq_mhz`) | lo, mismatch | extracted |
| regulator mismatch, by difference | sigma 14.3 MHz | lo against ring_skew | extracted |
| bank, steps near the channel at vc 0.35 V | smallest 79.6 MHz (code 6 to 7), largest 179.5 MHz (code 3 to 4), codes 4 to 5 80.7 MHz, 5 to 6 133.0 MHz | bandplan | extracted |
| buffer load, code 5, vc 0.35 V | 2477.6 MHz with the buffers and mixer gates against 2502.3 MHz with 5 fF, -24.7 MHz (-1.0%) | core_search, bandplan | extracted |
| regulator, nominal, code 5, vc 0.23 V | whole LO 2425.8 MHz against core alone 2422.2 MHz, +3.6 MHz | lo, ring_skew tuning node | extracted |
| regulator's rail offset | rail 1.35135 V, +6.2 MHz (2423.4 against 2417.2 MHz) | ring_skew rail, ring_skew | extracted |
| layout, code 5, vc 0.23 V | 3029.0 MHz schematic against 2417.5 MHz extracted, -611.5 MHz (-20.2%) | core_typical, both views | both |

The other corners of the core at code 5 and vc 0.23 V are 2153.5 MHz at ss_hot and 2813.6 MHz at ff_cold. The core alone moves by -22% to +30% of tt over the corners. The band search takes that up with the code, and vc must then bridge the step between the chosen code and its neighbour. The steps in the table are those among codes 3 to 7, whose ranges lie nearest the channel at tt. The largest (179.5 MHz) is where bit 2 takes over from bits 1 and 0, and codes 5, 6 and 7, which reach 2440 MHz at tt, lie 133.0 and 79.6 MHz apart.

The buffers' input is about 10 fF (`cin_ff` of the buffer bench, 9.95 fF), twice the 5 fF of the bandplan bench, which is the 1.0% between them.

The tuning node is the slowest part of the core's settling. The divider's 24 kOhm and the 0.5 pF on vcg give about 12 ns, and the ring's kick through the switch gates lifts vcg from 0.138 V (0.6 vc) to about 0.157 V, where the `lo` passes found it. Started from 0.6 vc, ring_skew met its 1 MHz window test at 64 periods with the frequency still rising (2417.2 MHz, 0.90 MHz between windows). Started at 0.1569 V it read 2422.2 MHz at 40 periods with 0.14 MHz between windows. The regulator's nominal share is therefore taken from the second run. The core and bandplan benches start vcg at 0.6 vc with the same 1 MHz test, so their figures at tt read a few MHz low in the same way (core_typical gave 2417.5 MHz). The two rail runs give 4.6 MHz per mV of rail. Both started vcg at 0.6 vc and stopped at the same count of periods, so their settling errors cancel in the difference.

The rail offset of 1.35 mV alone would give +6.2 MHz, more than the +3.6 MHz between the whole LO and the core on an ideal rail, so about -2.6 MHz comes from the rest of the whole LO. We have not separated it further (the buffers' supply through 0.5 Ohm and the rail's ripple are the candidates). Under mismatch the whole LO spreads twice as far as the core alone at the same code and vc. At 4.6 MHz/mV, the 14.3 MHz left by the difference corresponds to about 3.1 mV of rail sigma, if all of it comes from the regulator's offset. The `lo` bench does not print its rail, so that sigma is inferred and not measured.

The model bench compares its model with the whole LO at two tuned points per corner. The model is fitted to the core alone with buffer load on a 1.35 V rail, so its error against the whole LO holds the regulator's share and the fit's own error together.

| corner | point 1 (code, vc) | model / whole LO (MHz) | error | point 2 (code, vc) | model / whole LO (MHz) | error | worst fit error |
|---|---|---|---|---|---|---|---|
| tt | 5, 0.270 V | 2439.99 / 2445.56 | -0.23% | 6, 0.608 V | 2439.99 / 2448.65 | -0.35% | 0.84% |
| ss_hot | 2, 0.320 V | 2434.45 / 2448.68 | -0.58% | 3, 0.507 V | 2440.01 / 2468.39 | -1.15% | 1.17% |
| ss_cold | 1, 0.467 V | 2440.01 / 2462.78 | -0.92% | 2, 1.170 V | 2384.18 / 2426.86 | -1.76% | 1.41% |
| ff_hot | 14, 0.473 V | 2440.01 / 2464.77 | -1.00% | 15, 0.656 V | 2439.98 / 2458.88 | -0.77% | 0.41% |
| ff_cold | 10, 0.463 V | 2440.01 / 2438.08 | +0.08% | 11, 0.670 V | 2433.03 / 2426.74 | +0.26% | 1.05% |

The whole LO is faster than the model at every corner but ff_cold, by 0.2 to 1.8%. At tt this matches the +3.6 MHz (+0.15%) between the whole LO and the core above, within the model's own fit error.

## Layout at tt

| figure | schematic core | extracted core | run |
|---|---|---|---|
| whole LO at code 5, vc 0.23 V (`typical_freq_mhz`) | 3037.0 MHz | 2425.8 MHz | lo, lo schematic |
| whole LO's tuned point | code 10, vc 0.454 V, 2446.9 MHz | code 5, vc 0.23 V, 2425.8 MHz | lo, lo schematic |
| duty_p / duty_n at the tuned point | 50.28 / 50.31% | 50.25 / 50.29% | lo, lo schematic |
| skew at the tuned point | -0.01 deg | -0.11 deg | lo, lo schematic |
| core alone at code 5, vc 0.23 V | 3029.0 MHz | 2417.5 MHz | core_typical, both views |
| core alone at code 5, vc 0.23 V | 3024.8 MHz | 2417.2 MHz | ring_skew, ring_skew schematic |
| a3 / b3 duty at mid-rail | 48.27 / 48.29% | 48.57 / 48.61% | ring_skew, ring_skew schematic |
| a3 / b3 skew | +0.09 deg | -0.46 deg | ring_skew, ring_skew schematic |
| lo_p / lo_n duty, ideal rails | 50.38 / 50.37% | 50.27 / 50.26% | ring_skew, ring_skew schematic |
| lo_p / lo_n skew, ideal rails | +0.01 deg | -0.07 deg | ring_skew, ring_skew schematic |

The drawn wiring costs 611 MHz at the typical point, in the core alone and in the whole LO alike, which is the wiring that the band plan describes. Its duty and skew shares are small. At the same code and vc the wiring moves the ring's own skew by -0.55 deg and its duty by +0.3 point, and at the outputs the difference is -0.08 deg and -0.1 point, at a frequency 20% lower. The schematic whole LO had to tune to code 10, so its duty and skew are at another code, and they differ from the extracted core's by at most 0.02 point and 0.1 deg.

## Open

- ss_hot has no frequency or layout rows, and its ring_skew run sits at vc 0.23 V rather than at each sample's own tuned vc.
- The regulator's skew and duty shares rest on a difference of two 30-sample sigmas and are not resolved. A run of the whole LO and of ring_skew with several hundred samples, or a deck that swaps the regulator for an ideal rail within one netlist, would settle them.
- The rail's sigma under mismatch is inferred from the frequency, because `lo` does not print the rail.
- The core and bandplan benches read a few MHz low at tt, because their 1 MHz window test passes while vcg still settles. The coverage margins of the band plan carry this error.
