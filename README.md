# cobring

cobring is a 2.45 GHz local oscillator for SKY130. It drives the gates of a single-phase passive mixer in a low-IF OOK wake-up receiver. A three-stage pseudo-differential ring runs from a 1.35 V rail that a small regulator makes from the 1.62 to 1.98 V supply. The delay cells' PMOS sit in a forward-biased n-well whose bias follows the PMOS threshold, so the slow, cold corners gain the most speed. A 4-bit capacitor bank sets the band, a control voltage tunes within it, and two AC-coupled buffers, biased from their own output duty, square the ring's outputs into the mixer gates. Every block is hand-written SPICE at transistor level on the kit's devices, and the ring core is drawn (`layout/cobring_core.py`) and signed off on its extracted netlist. Its supply runs in met3 straps over the rows, fed from both ends, and p+ and n+ tie strips flank the forward-biased well (`doc/layout.md`). A band search in SystemVerilog (`rtl/band_search.sv`) sets the bank from the PLL's divided LO, and a timed real-number model (`model/cobring_vco.sv`), fitted at each corner, stands in for the LO in the chip's simulations. The datasheet is `doc/datasheet.md`.

```
          vdd ──────────────────┬──────────────────────────────┬──────────────┐
                                │                              │              │
 vref ──► cobring_ldo ──────► vrail 1.35 V (14.4 pF)           │              │
 en   ──►  5T OTA, PMOS pass,   │                              │              │
           soft start ──── run ─┼──────────────────────────────┼─► enable     │
                                ▼                              ▼              │
 vc   ──► divider 0.6 ──► cobring_core (drawn) ── a3, b3 ──► cobring_buffer ──► lo_p, lo_n
 band[3:0] ─► levels ──►   3 x cobring_delay               AC-coupled,        (mixer gates)
     ▲                     6 x cobring_bank                duty-feedback bias,      │
     │                     cobring_well (n-well bias)      cross-coupled            │
     │                     start-up hold                                            │
     │                                                                    PLL divider / 32
     └──── band_search (rtl): counts lo_div against ref_clk, successive ◄── lo_div ─┘
           approximation, nearer of the final and next code, flags
```

## Results

The figures below are from the whole run of `.ci/run` on a clean clone of commit 481a94c, which runs `signoff run signoff/cobring.toml` and `signoff run signoff/core.toml`. The ring core is simulated as its C-only extraction (view "extracted") with the schematic regulator and buffers; signoff's own tables call such a run "schematic", because two of its three cells are. A range gives the worst and best corner of the five, and the corner named is the worst. The model bench holds the committed parameter sets, which chip simulations use, as well as its fresh fit, and `make model-check` on commit 705d89f gave the same model_frequency figures. Every figure but phase_margin's equals that of the whole runs of commits b92b414 and 7d4e782, made before the row read the double injection. The datasheet (`doc/datasheet.md`) has every row at every corner, the error budget and the curves.

| row | limit | figure | corner | view | run |
|---|---|---|---|---|---|
| lo_typical | 2400 to 2480 MHz | 2442.0 MHz (code 5, vc 0.44 V) | tt | extracted core | `lo`, cobring |
| swing | at least 90% of vdd | 104.1 to 110.5% | ff_hot | extracted core | `channel`, cobring |
| coverage | margin at least 0 MHz | 40.8 to 93.9 MHz | ss_cold | extracted core | `channel`, cobring |
| coverage_core | margin at least 0 MHz, core alone | 34.1 to 91.0 MHz | ss_cold | extracted core | `core`, core |
| kvco | 150 to 700 MHz/V | 303.8 to 428.4 MHz/V | ss_hot | extracted core | `channel`, cobring |
| pushing | at most 30 MHz/V | 12.6 to 19.6 MHz/V | ss_hot | extracted core | `channel`, cobring |
| pushing_low_supply | at most 30 MHz/V at ff_hot and 1.62 V | 33.4 MHz/V, not met | ff_hot, 1.62 V | extracted core | `channel`, cobring |
| skew | -8 to 8 deg, mean +- 3 sigma | -2.76 to 2.47 deg | tt, 30 samples | extracted core | `lo`, cobring |
| duty_p | 46 to 54%, mean +- 3 sigma | 49.42 to 51.20% | tt, 30 samples | extracted core | `lo`, cobring |
| duty_n | 46 to 54%, mean +- 3 sigma | 49.51 to 51.13% | tt, 30 samples | extracted core | `lo`, cobring |
| phase_margin | at least 55 deg, loop broken at the sense line | fails: 44.9 deg at tt, loop broken at the sense line by double injection (loop bench `.ac`); 17.6 to 56.3 deg over the corners, met only at ff_hot | ss_cold | extracted core | `loop`, cobring |
| startup | at most 400 ns | 30.4 to 95.3 ns | ss_cold | extracted core | `startup`, cobring |
| supply_current | at most 7 mA | 5.81 mA | tt | extracted core | `lo`, cobring |
| model_frequency | at most 2% | 0.62 to 1.21% (fresh fit and committed set) | ss_cold | model against the whole LO, extracted core | `model`, cobring |
| phase_noise (stretch, an estimate) | at most -88 dBc/Hz | -95.3 to -96.9 dBc/Hz | tt | extracted core, `.noise` | `noise`, cobring |
| band_bench, band_reset | 0 failures, 0 unknown outputs | 0, 0 | | logic, Icarus | `band`, cobring |
| flow_setup, flow_hold, flow_route | slack at least 0 ns, 0 violations | 0.489 ns, 0.199 ns, 0 | slow, fast | logic, ORFS on sky130hd | `flow`, cobring |
| DRC, LVS, extraction of the core | zero errors, match, C only | pass | | layout | core |

Two rows are not met, and both stand open in `signoff/pending`. pushing_low_supply, the crossing of ff, 85 C and 1.62 V that the crossing runs found, reads 33.4 MHz/V because the regulator has too little headroom there. phase_margin fails: 44.9 deg at tt, loop broken at the sense line by double injection (loop bench `.ac`), and 52.1, 17.6, 56.3 and 36.6 deg at ss_hot, ss_cold, ff_hot and ff_cold (CI of 481a94c). The injection is made at the operating point, with neither the running ring nor its running load that the row also names. The loop bench also prints a step estimate with the ring running (67.4 to 80.6 deg, `pm_step_deg`), which judges nothing. Every other row is met at every corner. The ring reaches ss_cold because the delay cells' n-well is forward-biased by a diode-connected lvt PMOS, whose Vsg follows the PMOS threshold (`doc/band_plan.md`). The core's supply straps and tie strips cost it about 3.3% of speed on the C-only view, and ss_cold now needs code 0 (`doc/failures.md`). The phase-noise estimate is set by the regulator's noise on the rail (`doc/phase_noise.md`). Start-up also prints the rail overshoot (0.42 to 1.39% against a design target of 3%) and the time after enable from which the LO stays within 1% of its final frequency (72 to 154 ns), at code 6 and vc 0.44 V.

![the drawn ring core: delay cells along the axis, each node's bank above and below, band-level inverters with the well-bias diode at their end, and the vc divider with the well-bias resistor on the right](doc/plots/core_layout.png)

`doc/crossings.md` and `doc/mismatch.md` hold the runs outside CI: the whole LO and each block alone at the eight crossing corners, and 30 mismatch samples at tt, ss_hot and ff_cold (the mismatch runs were made on the drawing before the supply rework). On the redrawn core `lo`, `startup` and `channel` tune, start and cover at every crossing, and pushing at ff with 1.62 V is the one row missed. The crossings also found three things that no row of the specification covers: the regulator leaks about 165 uA when off at hot ff, the buffers put up to 2.07 V on the mixer gates at 1.98 V, and the LO draws up to 6.93 mA at ff_hot_rc_high (the 7 mA row applies at tt). The resistance view of the core, outside CI, is in the band plan and the layout note: the supply now drops about 16 mV to every cell, but the gates still hang from bars contacted at one end, and ring transients on that view were not completed.

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. In that run `signoff/core.toml` ended in SIGNOFF PASS and `signoff/cobring.toml` in SIGNOFF OPEN, with pushing_low_supply, phase_margin and the fault small_feedforward_cap its open items, so the whole LO is not signed off. Three planted faults are caught: a bank unit drawn small (LVS, core), a regulator divider unit 10% long (model_frequency) and the band search's nearer-code comparison reversed (band_bench). The fourth, the regulator's feed-forward capacitor shrunk, lowers the phase margin (34.3 deg at tt against 44.9, extracted core, fault phase of that run) but can catch nothing while phase_margin fails without it, so it stands in `signoff/pending`.

## Use

| pin | direction | level | note |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply |
| vref | in | 0.900 V | from the chip's reference through about 1 kOhm; vrail is 1.5 x vref |
| en | in | CMOS, vdd | high runs the LO; low holds lo_p and lo_n low, and they stay low until the regulator's run signal rises |
| vc | in | 0.1 to 1.2 V | buffered input: 100 kOhm to vss through the core's divider, so the source must be a buffer of at most 1 kOhm output resistance (1% of the divider), never the PLL's loop filter itself; higher vc gives higher frequency |
| band[3:0] | in | CMOS, vdd | higher code adds capacitance and lowers the frequency |
| lo_p, lo_n | out | rail to rail | each drives two nfet_01v8 gates of 10/0.15 um |

The band code must come from a search at the chip's own corner, which `rtl/band_search.sv` makes with vc held at 0.35 V (its ports and timing are in the datasheet). The code is valid near the temperature of its search, so the search is repeated whenever the temperature may have changed since the last one. `doc/band_plan.md` has the bank's steps and coverage on the drawn core, and the `lo` bench's typical point is code 5 with vc at 0.44 V, where the LO ran at 2442 MHz at tt in the sign-off run of b92b414 (extracted core). That point came from `signoff sim signoff/cobring.toml lo --corner tt --samples 0` on the redrawn core, which started from the previous point (vc 0.23 V, 2351.4 MHz there) and tuned itself to vc 0.457 V.

## Files

| path | contents |
|---|---|
| `cells/` | one subcircuit a block: `cobring_delay`, `cobring_bank`, `cobring_well`, `cobring_core` (which includes the first three), `cobring_ldo`, `cobring_buffer` and the top `cobring_lo` |
| `layout/cobring_core.py` | the ring core's layout, drawn with klayout.db into `build/gds/cobring_core.gds` (`make layout`; the GDS is not committed) |
| `layout/core_rc.toml`, `layout/rc_paths.py` | the core's resistance view outside CI (the core bench on an extraction with wire resistance) and the script that solves its supply and gate paths |
| `benches/` | ngspice decks `lo`, `loop`, `startup`, `noise`, `bandplan`, `buffer`, `ldo`, the design decks `ring_skew`, `startup_wave` and `noise_transient`, and the shared fixture of the whole LO; the command benches `channel.py`, `core.py` (core-alone coverage), `model.py` (fit of the model, and the fresh fit and the committed parameter set against the whole LO; with `--sweep`, the committed set at every code at both ends of vc), `band.py` (band-search bench and reset test, with `band_tb.sv`, `band_reset_tb.sv`) and `flow.py` (the band search through ORFS); the band search and coverage arithmetic that the Python benches share, `tuning.py`; the loop post script `loop_pm.py`; the model probe `model_probe.sv`; the transient-noise driver `noise_transient.py` |
| `model/cobring_vco.sv` | the timed real-number model of the LO |
| `rtl/band_search.sv` | the band search, synthesisable SystemVerilog |
| `flow/` | the stock ORFS flow's configuration for the band search on sky130hd, its SDC and two hooks |
| `signoff/` | `cobring.toml` (kind models, the whole LO), `core.toml` (kind analog, the drawn core: DRC, LVS, extraction and its coverage row), the locked limits they include, and `pending` |
| `crossings/` | `crossings.toml`, the same cells and benches at the crossing corners, outside CI |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` (among them the five corners' model parameter sets, which `make model-sets` writes), and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the error budget, band plan, layout note (supply, ties, latch-up estimate, current densities), phase noise, crossings, mismatch, design review, failure notes, the results-table script, and the plots with the scripts that draw them |

## Set-up and commands

The project needs `signoff` (the sign-off command, whose last line `SIGNOFF PASS` alone is a sign-off), ngspice, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` with its Yosys and OpenROAD, Python 3 with pip, the KLayout Python module (in `$PYTHON_EXE`), Magic and Netgen for `signoff`, and the SKY130 kit under `$PDK_ROOT`. Both commands below install the Python packages of `requirements.txt` and draw the core first.

```
make lo        # whole LO at tt on the extracted core: frequency, supply current, duty of each side and skew
make check     # tests of the measurement code
```

`make signoff` runs `signoff run` on both configurations in `signoff/`, and `.ci/run` does what CI does: the tests, the layout, both sign-off runs and a print of `signoff/pending`. `make model CODE=5 VC=0.35 CORNER=tt` prints the model's frequency, duty and skew at a code and control voltage of your choice, `make model-records` writes every code over the control range at every corner from the model, `make model-sets` refits the five corners and rewrites their parameter sets in `tests/cases/`, and `make model-check` runs the model bench on those sets at the five corners with `model_sweep`, which holds each set to the whole LO at every code at both ends of vc. `make band` and `make flow` run the band-search bench and the flow alone. Outside CI, `make crossings` and `make mismatch` run the crossing corners and 30 mismatch samples at tt, ss_hot and ff_cold, `make startup-mismatch` the startup bench over 30 samples at tt, `make noise-transient` the transient-noise cross-check, and `make plots` redraws the plots. `signoff sim layout/core_rc.toml core_typical --corner tt` runs the core on its resistance view (about an hour a run), and `python3 layout/rc_paths.py build/extracted/cobring_core.spice` solves that extraction's supply and gate paths after `signoff extract layout/core_rc.toml cobring_core`.

## CI time

The whole run of `.ci/run` on a clean clone of commit 481a94c, with an empty HOME and nothing else of ours running on the machine, took 108.5 minutes on 8 cores and 601.6 CPU-minutes (user and system time of `.ci/run` and all its children). The two configurations run at once and share the cores.

| configuration | main run | fault phase | whole run | CPU-minutes | verdict |
|---|---|---|---|---|---|
| `signoff/cobring.toml` | 4003 s | 2484 s | 108.1 min | 548.5 | OPEN |
| `signoff/core.toml` | 1483 s | 6 s | 24.8 min | 52.7 | PASS |

This is well over the aim of 30 minutes and 180 CPU-minutes, and close to CI's own limit of 120 minutes on this machine; a machine with 2 cores would not finish within 120 minutes. The run of 7d4e782, with the same simulations, took 99.3 minutes and 532.8 CPU-minutes (main run of `signoff/cobring.toml` 3515 s); the change since then only renames the loop bench's printed figures, and the 9-minute difference was not traced. The model bench and its planted fault, the `lo` bench's 30 mismatch samples and the `channel` searches remain the bulk.
