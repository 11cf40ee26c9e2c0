# cobring

cobring is a 2.45 GHz local oscillator for SKY130. It drives the gates of a single-phase passive mixer in a low-IF OOK wake-up receiver. A three-stage pseudo-differential ring runs from a 1.35 V rail that a small regulator makes from the 1.62 to 1.98 V supply. The delay cells' PMOS sit in a forward-biased n-well whose bias follows the PMOS threshold, so the slow, cold corners gain the most speed. A 4-bit capacitor bank sets the band, a control voltage tunes within it, and two AC-coupled buffers, biased from their own output duty, square the ring's outputs into the mixer gates. Every block is hand-written SPICE at transistor level on the kit's devices, and the ring core is drawn (`layout/cobring_core.py`) and signed off on its extracted netlist.

```
          vdd ──────────────────┬──────────────────────────────┬──────────────┐
                                │                              │              │
 vref ──► cobring_ldo ──────► vrail 1.35 V (14.4 pF)           │              │
 en   ──►  5T OTA, PMOS pass,   │                              │              │
           soft start ──── run ─┼──────────────────────────────┼─► enable     │
                                ▼                              ▼              │
 vc   ──► divider 0.6 ──► cobring_core (drawn) ── a3, b3 ──► cobring_buffer ──► lo_p, lo_n
 band[3:0] ─► levels ──►   3 x cobring_delay               AC-coupled,        (mixer gates)
                           6 x cobring_bank                duty-feedback bias,
                           cobring_well (n-well bias)      cross-coupled
                           start-up hold
```

## Results

The figures below are from one whole run of `.ci/run` on a clean clone (commit 0d2c56f), which runs `signoff run signoff/cobring.toml` and `signoff run signoff/core.toml`. The ring core is simulated as its C-only extraction (view "extracted") with the schematic regulator and buffers. A range gives the worst and best corner of the five, and the corner named is the worst. The model and the band-search logic are not built yet.

| row | limit | figure | corner | view | run |
|---|---|---|---|---|---|
| lo_typical | 2400 to 2480 MHz | 2425.8 MHz (code 5, vc 0.23 V) | tt | extracted core | `lo`, cobring |
| swing | at least 90% of vdd | 104.0 to 110.5% | ff_hot | extracted core | `channel`, cobring |
| coverage | margin at least 0 MHz | 50.4 to 94.2 MHz | tt | extracted core | `channel`, cobring |
| coverage_core | margin at least 0 MHz, core alone | 48.2 to 89.1 MHz | ff_cold | extracted core | `core`, core |
| kvco | 150 to 700 MHz/V | 209.8 to 411.2 MHz/V | ss_cold | extracted core | `channel`, cobring |
| pushing | at most 30 MHz/V | 12.4 to 21.7 MHz/V, residues at most 0.045 MHz | ss_hot | extracted core | `channel`, cobring |
| skew | -8 to 8 deg, mean +- 3 sigma | -3.07 to 3.13 deg | tt, 30 samples | extracted core | `lo`, cobring |
| duty_p | 46 to 54%, mean +- 3 sigma | 49.46 to 51.20% | tt, 30 samples | extracted core | `lo`, cobring |
| duty_n | 46 to 54%, mean +- 3 sigma | 49.54 to 51.14% | tt, 30 samples | extracted core | `lo`, cobring |
| phase_margin | at least 55 deg | 67.4 to 80.6 deg | ff_cold | extracted core | `loop`, cobring |
| startup | at most 400 ns | 30.2 to 97.2 ns | ss_cold | extracted core | `startup`, cobring |
| supply_current | at most 7 mA | 5.80 mA | tt | extracted core | `lo`, cobring |
| model_frequency | at most 2% | not built | | model | pending |
| phase_noise (stretch) | at most -88 dBc/Hz | not measured in this run | | | `noise`, cobring |
| band_bench, band_reset | 0 failures, 0 unknown outputs | not built | | logic | pending |
| flow_setup, flow_hold, flow_route | slack at least 0 ns, 0 violations | not built | | logic | pending |
| DRC, LVS, extraction of the core | zero errors, match, C only | pass | | layout | core |

Every transistor row of the specification is met at every corner on the drawn core. The ring reaches ss_cold because the delay cells' n-well is forward-biased by a diode-connected lvt PMOS, whose Vsg follows the PMOS threshold (`doc/band_plan.md`). The stretch row phase_noise printed no figure, because signoff found that the noise deck never uses `{vdd}` (its rail is ideal). Start-up also prints the rail overshoot (0.42 to 1.38% against a design target of 3%) and the time after enable from which the LO stays within 1% of its final frequency (72 to 155 ns), at code 6 and vc 0.44 V.

![the drawn ring core: delay cells along the axis, each node's bank above and below, band-level inverters with the well-bias diode at their end, and the vc divider with the well-bias resistor on the right](doc/plots/core_layout.png)

`doc/crossings.md` and `doc/mismatch.md` hold the runs outside CI: the whole LO and each block alone at the eight crossing corners, and 30 mismatch samples at tt, ss_hot and ff_cold. The crossings found three things that no row of the specification covers: the regulator leaks about 165 uA when off at hot ff, the buffers put up to 2.07 V on the mixer gates at 1.98 V, and the LO draws up to 7.26 mA at ff_hot (the 7 mA row applies at tt).

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. `signoff/core.toml` ends in SIGNOFF PASS. `signoff/cobring.toml` ends in SIGNOFF OPEN, because the model, the band-search logic and its flow rows in `signoff/pending` are not built yet.

## Use

| pin | direction | level | note |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply |
| vref | in | 0.900 V | from the chip's reference through about 1 kOhm; vrail is 1.5 x vref |
| en | in | CMOS, vdd | high runs the LO; low holds lo_p and lo_n low, and they stay low until the regulator's run signal rises |
| vc | in | 0.1 to 1.2 V | buffered input: 100 kOhm to vss through the core's divider, so the source must be a buffer of at most 1 kOhm output resistance (1% of the divider), never the PLL's loop filter itself; higher vc gives higher frequency |
| band[3:0] | in | CMOS, vdd | higher code adds capacitance and lowers the frequency |
| lo_p, lo_n | out | rail to rail | each drives two nfet_01v8 gates of 10/0.15 um |

The band code must come from a search at the chip's own corner (the band-search logic is not built yet). `doc/band_plan.md` has the bank's steps and coverage on the drawn core, and the `lo` bench's typical point is code 5 with vc at 0.23 V, where the LO ran at 2439.4 MHz at tt (`signoff sim signoff/cobring.toml lo --corner tt --samples 0`, extracted core, a run that found this point itself).

## Files

| path | contents |
|---|---|
| `cells/` | one subcircuit a block: `cobring_delay`, `cobring_bank`, `cobring_well`, `cobring_core` (which includes the first three), `cobring_ldo`, `cobring_buffer` and the top `cobring_lo` |
| `layout/cobring_core.py` | the ring core's layout, drawn with klayout.db into `build/gds/cobring_core.gds` (`make layout`; the GDS is not committed) |
| `benches/` | ngspice decks `lo`, `loop`, `startup`, `noise`, `bandplan`, `buffer`, `ldo` and the shared fixture of the whole LO; the channel search `channel.py`; the core-alone coverage bench `core.py`; the band search and coverage arithmetic that both share, `tuning.py`; the loop post script `loop_pm.py` |
| `signoff/` | `cobring.toml` (kind models, the whole LO), `core.toml` (kind analog, the drawn core: DRC, LVS, extraction and its coverage row), the locked limits they include, and `pending` |
| `crossings/` | `crossings.toml`, the same cells and benches at the crossing corners, outside CI |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | band plan, crossings, mismatch, design review, failure notes, and the plots with the scripts that draw them |

## Set-up and commands

The project needs `signoff` (the sign-off command, whose last line `SIGNOFF PASS` alone is a sign-off), ngspice, Python 3 with pip, the KLayout Python module (in `$PYTHON_EXE`), Magic and Netgen for `signoff`, and the SKY130 kit under `$PDK_ROOT`. Both commands below install the Python packages of `requirements.txt` and draw the core first.

```
make lo        # whole LO at tt on the extracted core: frequency, supply current, duty of each side and skew
make check     # tests of the measurement code
```

`make signoff` runs `signoff run` on both configurations in `signoff/`, and `.ci/run` does what CI does: the tests, the layout, both sign-off runs and a print of `signoff/pending`. `make crossings` and `make mismatch` run the crossing corners and 30 mismatch samples at tt, ss_hot and ff_cold, outside CI. `make plots` redraws the layout plot.

## CI time

The last whole run of `.ci/run` (commit 0d2c56f, on a clean clone of an otherwise idle machine) took 42.3 minutes on 8 cores and 274 CPU-minutes (user and system time of the runs and their ngspice processes). The two configurations run at once and share the cores.

| configuration | main run | fault phase | whole run on 8 cores | CPU-minutes | verdict |
|---|---|---|---|---|---|
| `signoff/cobring.toml` | 2083 s | 445 s | 42.1 min | 201.5 | OPEN |
| `signoff/core.toml` | 773 s | 1182 s | 32.6 min | 72.3 | PASS |

This is over the aim of 30 minutes, and longer than the 36.0 minutes of the run before the well bias (commit 0a3c480). The `channel` bench now tunes and measures at ss_cold too, where before it stopped after the coverage search, and the core's fault phase took 1182 s against 803 s.
