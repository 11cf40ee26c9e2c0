# cobring datasheet

cobring is a 2.45 GHz local oscillator for SKY130 that drives the gates of a single-phase passive mixer. A three-stage pseudo-differential ring, whose PMOS sit in a forward-biased n-well, runs from a 1.35 V rail made by a five-transistor OTA regulator. A 4-bit capacitor bank sets the band and vc tunes within it. Two AC-coupled buffers, biased from their own output duty, square the ring into the mixer gates. A band search in SystemVerilog sets the bank from the PLL's divided LO, and a timed real-number model stands in for the LO in the chip's simulations.

Every figure below names its run and its view. "Extracted" means the ring core's C-only extraction with the schematic regulator and buffers, which is how every whole-LO bench runs. signoff's own tables label these runs "schematic", because two of the three cells are schematic. "Model" is the real-number model in Icarus and "logic" the band search's RTL in Icarus or through the stock OpenROAD flow.

## Error budget

The tables split the LO's frequency, duty and skew errors among its blocks at tt, at the `lo` bench's typical point of that drawing (code 5, vc 0.23 V) wherever a point is fixed. The budget's runs were made on the drawing before the supply rework and were not repeated on the present one, which runs about 3.3% slower and has its typical point at vc 0.44 V. Each share comes from a run of that block alone or of the whole LO, listed with its command in the error-budget note (`doc/error_budget.md`). Mismatch runs use 30 samples with fixed seeds, and a band is mean +- 3 sigma as in the specification's rows.

| share of | ring core | bank | buffers | regulator | layout |
|---|---|---|---|---|---|
| frequency, nominal | 1882.7 (ss_cold) to 3144.6 MHz (ff_hot) against 2417.2 MHz at tt, taken up by the code | steps of 79.6 to 179.5 MHz between codes 3 to 7 at vc 0.35 V, bridged by vc | -24.7 MHz (-1.0%) for the buffer input against 5 fF | +3.6 MHz, of which the rail 1.35 mV high gives +6.2 MHz and -2.6 MHz is not traced | -611 MHz (-20%) for the drawn wiring |
| frequency, mismatch sigma | 7.4 MHz | in the core's figure | in the core's figure | about 14.3 MHz, by difference | in every extracted figure |
| duty, mismatch sigma (lo_p / lo_n) | below what 30 samples resolve at the outputs (0.15 / 0.14 points at a3 and b3, removed by the duty feedback) | in the core's figure | 0.27 / 0.29 points | 0.12 / 0.03 points, by difference, not resolved | +0.3 point at a3, -0.1 point at the outputs |
| skew, mismatch sigma | 0.60 deg at the outputs (3.52 deg at a3 and b3, passed at a slope of 0.17) | in the core's figure | 0.66 deg | 0.55 deg, by difference, not resolved | -0.55 deg at a3 and b3, -0.08 deg at the outputs |

The whole LO's duty sigma is 0.29 / 0.27 points and its skew sigma 1.03 deg at tt, and 0.42 / 0.38 points and 1.54 deg at ss_hot, the worst skew corner. The buffers carry most of the skew and all of the duty error. The core's own skew at a3 and b3 is large, but the buffers pass only 0.17 of it at tt (0.24 at ss_hot), and with that transfer the shares add as a root-sum-square (0.89 against 0.87 deg measured for core and buffers at tt, 1.48 against 1.42 deg at ss_hot). The regulator's shares are differences of two 30-sample sigmas, each known to about 13%, so they are not resolved. Over the corners the core's spread is taken up by the band code. At the model bench's six whole-LO points the whole LO runs from 1.0% slower to 1.2% faster than the model fitted to the core alone (`make model-check` on commit 705d89f), which holds the regulator's share and the model's own error together (see Model).

## Pins

| pin | direction | level | note |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply |
| vref | in | 0.900 V | from the chip's reference through about 1 kOhm; vrail is 1.5 x vref |
| en | in | CMOS, vdd | high runs the LO; low holds lo_p and lo_n low until the regulator's run signal rises |
| vc | in | 0.1 to 1.2 V | 100 kOhm to vss through the core's divider, so it must come from a buffer of at most 1 kOhm; higher vc gives higher frequency |
| band[3:0] | in | CMOS, vdd | higher code adds capacitance and lowers the frequency; set by the band search |
| lo_p, lo_n | out | rail to rail | each drives two nfet_01v8 gates of 10/0.15 um |

The band search (`rtl/band_search.sv`) sits in the PLL's logic.

| port | direction | width | note |
|---|---|---|---|
| ref_clk | in | 1 | PLL reference, 16 MHz nominal |
| lo_div | in | 1 | LO divided by 32, up to 125 MHz; asynchronous to ref_clk |
| rst_n | in | 1 | asynchronous reset, released through a synchroniser in each domain |
| start | in | 1 | a rising level starts a search; a level held high through reset must fall first |
| target | in | 16 | expected lo_div count over one window (f_target / 32 x 128 / f_ref) |
| pull_up, pull_down | in | 16 each | count that vc can add or remove at the end codes from the search voltage |
| band | out | 4 | code to the oscillator; 8 after a dead search |
| hold_vc | out | 1 | high while vc must sit at the search voltage of 0.35 V |
| busy, done | out | 1 each | done rises with the result |
| out_of_band | out | 1 | the search ended at code 0 or 15 with a count error larger than the pull in its direction |
| dead | out | 1 | no lo_div edge for 64 ref_clk cycles during the search |
| count | out | 16 | count at the kept code, valid with done |

One window is 128 ref_clk cycles (8 us), so one count is 4 MHz of LO. Each band change is followed by 16 cycles of settling. A search takes six windows (four bits, the final code and the next higher one), about 54 us. The code is valid near the temperature of its search, so the search is repeated whenever the temperature may have changed since the last one. The lo_div count crosses into ref_clk as a Gray code through a two-flop synchroniser.

## Operating conditions

| parameter | range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| process | tt, ss and ff, resistors and capacitors high at ss and low at ff |
| channel | 2400 to 2480 MHz |
| load | two nfet_01v8 gates of 10/0.15 um on each output |

## Results

Every row of the specification at every corner, from the whole run of `.ci/run` on a clean clone of commit 481a94c (`signoff run signoff/cobring.toml` and `signoff run signoff/core.toml`), on the redrawn core with its supply straps. The table was written by `doc/results_table.py` from the run's two `spec/values.csv`. Every figure but phase_margin's equals that of the whole runs of commits b92b414 and 7d4e782, and the model_frequency row that of `make model-check` on commit 705d89f. Mismatch rows are mean +- 3 sigma over 30 samples at tt, and pushing_low_supply stands in the mismatch column with its point. Two rows are not met. pushing_low_supply reads 33.4 MHz/V against 30. phase_margin fails: 44.9 deg at tt, loop broken at the sense line by double injection (loop bench `.ac`, at the operating point), and it holds 55 deg only at ff_hot. The loop bench also prints a step estimate with the ring running (67.4 to 80.6 deg), which judges nothing. Both rows stand open in the pending list; the README says why.

| row | unit | tt | ss_hot | ss_cold | ff_hot | ff_cold | mismatch | view |
|---|---|---|---|---|---|---|---|---|
| lo_typical | MHz | 2442 |  |  |  |  |  | extracted core, schematic regulator and buffers |
| swing | % of vdd | 106.1 | 107 | 110.5 | 104.1 | 104.9 |  | extracted core, schematic regulator and buffers |
| coverage | MHz | 93.9 | 42.9 | 40.8 | 73.9 | 80.3 |  | extracted core, schematic regulator and buffers |
| kvco | MHz/V | 377.2 | 303.8 | 428.4 | 407.8 | 427.6 |  | extracted core, schematic regulator and buffers |
| pushing | MHz/V | 15.2 | 19.6 | 18.9 | 15.3 | 12.6 |  | extracted core, schematic regulator and buffers |
| pushing_low_supply | MHz/V |  |  |  |  |  | ff_hot vdd=1.62: 33.4 | extracted core, schematic regulator and buffers |
| skew | deg |  |  |  |  |  | tt, 3sigma of 30 samples: -2.76 to 2.473 | extracted core, schematic regulator and buffers |
| duty_p | % |  |  |  |  |  | tt, 3sigma of 30 samples: 49.42 to 51.2 | extracted core, schematic regulator and buffers |
| duty_n | % |  |  |  |  |  | tt, 3sigma of 30 samples: 49.51 to 51.12 | extracted core, schematic regulator and buffers |
| phase_margin | deg | 44.9 | 52.1 | 17.57 | 56.31 | 36.55 |  | extracted core, schematic regulator and buffers |
| startup | ns | 40.46 | 50.67 | 95.31 | 30.45 | 33.21 |  | extracted core, schematic regulator and buffers |
| supply_current | mA | 5.815 |  |  |  |  |  | extracted core, schematic regulator and buffers |
| model_frequency | % | 0.648 | 0.987 | 1.21 | 0.615 | 0.905 |  | model against whole LO (extracted core) |
| phase_noise | dBc/Hz | -95.25 | -96.91 | -95.75 | -96.17 | -96.89 |  | extracted core, schematic regulator and buffers |
| band_bench |  | 0 |  |  |  |  |  | logic |
| band_reset |  | 0 |  |  |  |  |  | logic |
| flow_setup | ns | 0.4888 |  |  |  |  |  | logic |
| flow_hold | ns | 0.1991 |  |  |  |  |  | logic |
| flow_route |  | 0 |  |  |  |  |  | logic |
| coverage_core | MHz | 91 | 46.7 | 34.1 | 88.5 | 90.4 |  | extracted core alone |

| row | limit |
|---|---|
| lo_typical | 2400 to 2480 MHz at the band plan's typical point (code 5, vc 0.44 V) |
| swing | at least 90% of vdd |
| coverage, coverage_core | margin at least 0 MHz |
| kvco | 150 to 700 MHz/V |
| pushing | at most 30 MHz/V |
| skew | -8 to 8 deg |
| duty_p, duty_n | 46 to 54% |
| phase_margin | at least 55 deg |
| startup | at most 400 ns |
| supply_current | at most 7 mA at tt |
| model_frequency | at most 2% |
| phase_noise (stretch, an estimate) | at most -88 dBc/Hz |
| band_bench, band_reset | 0 failures, 0 unknown outputs |
| flow_setup, flow_hold | at least 0 ns at the slow and fast corners with a 5% derate |
| flow_route | 0 violations |

The drawn core also passes DRC, LVS against its schematic and extraction in `signoff/core.toml`. Three planted faults are caught: a bank unit drawn small (LVS), a regulator divider unit 10% long (model_frequency) and the band search's nearer-code comparison reversed (band_bench). The fourth, the regulator's feed-forward capacitor shrunk, can catch nothing while phase_margin fails without it, and stands open in the pending list.

The band search's flow figures are the worst over its slow and fast corners: setup 0.4888 ns at the slow corner (the lo_div counter at 125 MHz) and hold 0.1991 ns at the fast corner, with 1143 cells in 13,946 um2. The model bench also runs the band search's RTL on its fresh fit at every corner, and the code it keeps covers the channel over vc in the model:

| corner | code kept for 2440 MHz | f at vc 0.1 V (MHz) | f at vc 1.2 V (MHz) | coverage margin (MHz) |
|---|---|---|---|---|
| tt | 5 | 2283.7 | 2560.0 | 80.0 |
| ss_hot | 1 | 2356.9 | 2565.6 | 43.1 |
| ss_cold | 0 | 2288.3 | 2520.1 | 40.1 |
| ff_hot | 13 | 2324.1 | 2596.3 | 75.9 |
| ff_cold | 9 | 2291.8 | 2587.2 | 107.2 |

These are model figures of the `make model-check` run of commit 705d89f, whose fresh fits are the committed parameter sets to the last digit. On the transistors the whole LO at tt runs code 5 from 2279.6 to 2577.0 MHz over vc 0.1 to 1.2 V (`model_sweep`, same run).

## Curves

All plots are of the extracted core with the schematic regulator and buffers, except where the model is named.

![f(vc) of every code at each corner](plots/tuning.png)

Tuning curves of every code at the five corners, with the channel shaded (`bandplan` bench on the extracted core alone with 5 fF on a3 and b3, see the band plan for its runs). The buffers' input is about 10 fF, so the LO runs about 1% below these curves.

![model against transistors](plots/model_tuning.png)

The committed parameter sets' f(vc) of every code (lines, `make model-records`) against the 18 fit points of the extracted core alone (circles) and the six whole-LO points of the model bench (triangles: the two check points and codes 0 and 15 at both ends of vc) at each corner, from `make model-check` on commit 705d89f. The fit points show the fit's residue, at most 1.28% (ss_cold), and are not an independent check. At the whole-LO points the committed set is off by -0.65 to -0.10% at tt, -0.90 to +0.99% at ss_hot, -1.21 to +0.20% at ss_cold, -0.62 to -0.17% at ff_hot and -0.90 to +0.62% at ff_cold. The crosses at tt are the `bandplan` bench's 48 points on the extracted core alone with 5 fF on a3 and b3 (`signoff sim signoff/cobring.toml bandplan --corner tt` on commit 705d89f), whose lighter load puts the model up to 2.06% low against them.

![duty and skew over 30 mismatch samples](plots/mismatch.png)

Duty of lo_p and lo_n and skew of the 30 mismatch samples of the `lo` bench at tt, with mean and mean +- 3 sigma and the specification's limits (the whole sign-off run of commit 07799b0).

![start-up from a cold enable](plots/startup.png)

Rail and run signal, ring outputs and mixer gates from a cold enable at 5 ns, at tt with code 6 and vc 0.44 V (`startup_wave`, a design copy of the startup bench's cold run, `signoff sim signoff/cobring.toml startup_wave --corner tt`). The run signal rises 37.4 ns after enable, lo_p first reaches 90% of vdd at 40.8 ns, and the rail overshoots by 0.94%.

![regulator loop gain](plots/loop_gain.png)

The regulator's loop gain at tt with code 6 and vc 0.44 V from one `loop` run (`signoff sim signoff/cobring.toml loop --corner tt` on commit cd054b6, drawn by `doc/plots/plot_waves.py --loop`). phase_margin fails: 44.9 deg at 14.0 MHz, loop broken at the sense line by double injection (loop bench `.ac`, at the operating point), against the row's 55 deg (dotted). The step response with the ring running gives a step estimate (15.9 MHz, 71.3 deg) that judges nothing; it is drawn to 100 MHz, above which its smoothing leaves noise.

## Model

`model/cobring_vco.sv` gives the LO's frequency from band and vc, and lo_p and lo_n as timed edges with the duty and skew of the corner. Its ports are en, band[3:0], vc (a real, in volts), lo_p, lo_n and freq_hz (a real). The frequency is f = 1 / (6 t_d) for the three stages, and the stage delay solves

t_d = t_node + S (1 - t_switch / t_d),

where t_node is the delay of the node's fixed capacitance and S the delay of every capacitor behind a switch: the bank bits set, the fine-tuning capacitors at vc and, while bit 3 is set, its fine segments. A switched capacitor takes only part of its charge within one stage delay, so its share falls as t_switch / t_d. The fine-tuning delay is a table over vc with knots at 0.1, 0.35 and 0.7 V and zero at 1.2 V, where the switches are off, and the segments add segment_ratio times that table. Every capacitance enters as its delay R C for one stage. The lo_p pulse is duty_p of the period, and the lo_n pulse, duty_n of it, is centred half a period plus skew_deg after it. The outputs start t_start_ns after en rises.

The `model` bench fits these parameters at each corner from 18 points of the extracted core alone on a 1.35 V rail with its buffers and mixer load, all in one ngspice process. It then runs in Icarus both its fresh fit and the corner's committed parameter set, the one that chip simulations use, and compares each with fresh runs of the whole LO at six points that the fit did not use: the code that the model's own search picks for 2440 MHz and the next slower code, each at the vc that the model gives for 2440 MHz, and codes 0 and 15 at vc 0.1 and 1.2 V. The model_frequency figure is the largest error of either set. Duty and skew are the means over the fit points. t_start_ns is 100 ns at every corner and is not fitted (the startup row's worst is 97 ns).

The parameter sets below are those of `tests/cases/model_CORNER.fit`, which `make model-sets` wrote from the model bench's fits on the tree of commit 705d89f. `make model-check` on that commit refitted every corner to the same values and held each set to the whole LO:

| corner | worst error at the model bench's six points | worst error over every code at vc 0.1 and 1.2 V (`model_sweep`, 32 whole-LO runs) |
|---|---|---|
| tt | -0.65% (code 6, vc 1.17 V) | -1.04% (code 2, vc 0.1 V) |
| ss_hot | +0.99% (code 0, vc 0.1 V) | -1.21% (code 2, vc 1.2 V) |
| ss_cold | -1.21% (code 1, vc 1.17 V) | -1.71% (code 2, vc 1.2 V) |
| ff_hot | -0.62% (code 14, vc 0.67 V) | -0.98% (code 8, vc 0.1 V) |
| ff_cold | -0.91% (code 15, vc 1.2 V) | -1.80% (code 8, vc 0.1 V) |

The segment ratio is the parameter that the fit determines least well, because the bit-3 codes can trade it against t_switch, and it swings from 0 to 0.45 over the corners.

| parameter | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| t_node (ps) | 54.49 | 64.10 | 66.13 | 44.95 | 46.05 |
| t_switch (ps) | 32.20 | 49.71 | 34.21 | 29.08 | 12.05 |
| bit 0 (ps) | 2.94 | 3.66 | 4.40 | 1.89 | 2.30 |
| bit 1 (ps) | 8.33 | 10.98 | 11.82 | 5.61 | 5.26 |
| bit 2 (ps) | 18.06 | 24.48 | 26.35 | 11.79 | 11.31 |
| bit 3 (ps) | 33.27 | 46.43 | 49.41 | 21.50 | 20.29 |
| fine at 0.1 V (ps) | 12.09 | 18.59 | 12.63 | 9.37 | 6.47 |
| fine at 0.35 V (ps) | 6.48 | 10.37 | 6.03 | 5.12 | 3.15 |
| fine at 0.7 V (ps) | 1.68 | 3.30 | 1.11 | 1.55 | 0.67 |
| segment ratio | 0.10 | 0.00 | 0.15 | 0.05 | 0.45 |
| duty_p | 0.5020 | 0.5014 | 0.5039 | 0.4999 | 0.4943 |
| duty_n | 0.5019 | 0.5010 | 0.5038 | 0.4998 | 0.4943 |
| skew (deg) | -0.089 | -0.123 | -0.087 | -0.080 | -0.081 |

The model's duty and skew are its parameters, the means over the fit points of the core with its buffers on ideal rails, so in Icarus it reproduces them to 0.01 point and 0.001 deg (model bench, `make model-check` on commit 705d89f). The whole LO's nominal figures at tt, from the error budget's run on the drawing before the supply rework, differ by a few hundredths of a point.

| corner | model duty_p / duty_n (%) | model skew (deg) | core and buffers, fit points (%, deg) | whole LO, `lo` with no mismatch, error-budget run (%, deg) |
|---|---|---|---|---|
| tt | 50.20 / 50.19 | -0.089 | 50.20 / 50.19, -0.089 | 50.25 / 50.29, -0.11 |
| ss_hot | 50.14 / 50.10 | -0.123 | 50.14 / 50.10, -0.123 | |
| ss_cold | 50.39 / 50.38 | -0.087 | 50.39 / 50.38, -0.087 | |
| ff_hot | 49.99 / 49.98 | -0.080 | 49.99 / 49.98, -0.080 | |
| ff_cold | 49.43 / 49.43 | -0.081 | 49.43 / 49.43, -0.081 | |

The model carries no mismatch. For the spread of duty and skew over samples use the error budget above.

`make model CODE=5 VC=0.35 CORNER=tt` prints the model's frequency, duty and skew at one point, and `make model-records` writes every code over vc from 0.1 to 1.2 V in steps of 50 mV at every corner into `build/model_records/`. `make model-sets` runs the model bench at the five corners and writes the parameter sets into `tests/cases/model_CORNER.fit`, and `make model-check` runs the model bench and `model_sweep` on the committed sets at the five corners.

## Phase noise

The stretch row's figure is an estimate from `.noise`, since ngspice has no periodic noise analysis (method and limits in the phase-noise note). The stage's noise is taken along an edge and weighted by the ring's measured impulse sensitivity, the regulator's and the vc divider's noise enter as frequency modulation, and the bench stops if the ring's own term beats the bound 7.33 kT/P (f0/df)^2 for the ring's measured power. Figures are from the whole sign-off run of 07799b0, at 10 MHz offset.

| corner | total (dBc/Hz) | ring's own term (dBc/Hz) | bound (dBc/Hz) | margin to the bound (dB) | jitter per stage (fs) |
|---|---|---|---|---|---|
| tt | -95.0 | -120.6 | -125.3 | 4.7 | 29.9 |
| ss_hot | -96.6 | -120.4 | -124.0 | 3.6 | 30.9 |
| ss_cold | -95.4 | -122.4 | -125.6 | 3.2 | 24.4 |
| ff_hot | -96.2 | -119.2 | -125.4 | 6.3 | 35.9 |
| ff_cold | -97.0 | -122.2 | -126.9 | 4.7 | 24.7 |

The regulator's noise on the rail (41 to 55 nV/rtHz at 10 MHz) sets the total. A seeded transient-noise run (`make noise-transient`, trrandom sources on the ring nodes sized from `.noise`, about 400 edges) gave a jitter per stage of 27.8 fs at tt and 26.1 fs at ss_cold, against 29.6 and 24.6 fs that the `.noise` method predicts for the same sources, within 0.6 dB (design runs on the working tree before commit 07799b0, with the same noise deck, outside CI).

## Comparison with published ring oscillators

The first paper below is the origin of cobring's delay cell. Both papers report simulations in 0.18 um CMOS at 1.8 V, the first after layout, and neither reports duty or skew. The figures are typed from their Table I. cobring's figures are from the whole sign-off run (extracted core), except the phase noise, which is the noise bench's estimate at tt.

| | A Low Power 3-Stage Voltage-Controlled Ring Oscillator in 0.18 um CMOS Process for Active RFID Transponder (Table I, "this work") | low-power, low-phase-noise four-stage VCRO at 2.45 GHz (Table I, "this work"; its title is not in our copy) | cobring, tt |
|---|---|---|---|
| stages | 3, single delay loop | 4, single delay loop | 3, pseudo-differential, with a 4-bit bank |
| process, supply | 0.18 um, 1.8 V | 0.18 um, 1.8 V | SKY130, 1.62 to 1.98 V (1.35 V ring rail) |
| centre, tuning range | 2.45 GHz, 2.36 to 2.85 GHz over 0 to 1.1 V | 2.45 GHz | 2.40 to 2.48 GHz at every corner by a band code; at tt code 5 tunes 2279.6 to 2577.0 MHz over 0.1 to 1.2 V (`model_sweep`, `make model-check` on 705d89f) |
| power | 6.99 mW | 2.57 mW | ring 6.16 mW from its rail; whole LO 10.4 mW from 1.8 V (5.80 mA), regulator and buffers included |
| phase noise at 10 MHz | -112 dBc/Hz | -110 dBc/Hz (offset not stated in the text) | -95.0 dBc/Hz estimated, set by the regulator's noise; the ring's own term -120.6 dBc/Hz |
| FOM | -151.34 dB | | -134.8 dB for the estimate, -160.5 dB for the ring's own term, against the ring bound of -165.2 dB |

The FOM is L - 20 log10(f0 / df) + 10 log10(P / 1 mW), as in the first paper. By this estimate cobring's ring alone is about 9 dB better than the first paper's ring at a similar power. Its whole-LO figure is worse because the regulator's noise reaches the ring through a rail pushing of about 4.7 GHz/V (see the phase-noise note), which neither paper has, since both run their rings from the supply. cobring's bank gives every corner its own band, where the first paper covers the channel at typical with one 490 MHz tuning curve.

## What was not run

- The buffers and the regulator are not drawn, so their figures are schematic with estimated wire loads. Only the ring core is extracted, and its sign-off extraction is capacitance only. A resistance view of the core runs outside CI; its path resistances are in the band plan and the layout note, and its ring transients were not completed on the present drawing (see the band plan).
- No latch-up loop was simulated on the drawn core, because the extraction holds no well or substrate resistance and the kit has no lateral NPN. The layout note gives a hand estimate with a lumped deck: no corner stays latched once the trigger is removed, the loop turns on at about 9 mA of substrate current at ss_hot and 17 to 19 mA at ff_hot and ss_cold, and at ss_hot a latched state appears if the substrate resistance is about 1.26 times the estimate for the drawn distances. It is an estimate, not a test.
- Mismatch is run at tt in CI and at ss_hot and ff_cold by `make mismatch`; the duty and skew rows are judged at tt.
- The curves and figures of this datasheet that name commit 07799b0 (the mismatch plot, the phase-noise note's runs), the error budget and the mismatch runs at ss_hot and ff_cold were made on the drawing before the supply rework and not repeated on the present one.
- The error budget was made at tt (and its mismatch shares at ss_hot), not at every corner, and its regulator shares are differences of two 30-sample sigmas, which do not resolve them.
- The phase noise is an estimate from `.noise` along the edge and leaves out the well bias, the buffers, the band levels and the chip's reference; the transient cross-check was run at tt and ss_cold only.
- In CI the model is compared with the whole LO at six points a corner (the two check points and codes 0 and 15 at both ends of vc). Every code at both ends of vc is compared only by `make model-check`, outside CI, and vc between the ends only at the check points and the fit points.
- The LO draws up to 7.26 mA at ff_hot, above the 7 mA that the specification bounds at tt only.
