# cobring

cobring is a 2.45 GHz local oscillator for SKY130. It drives the gates of a single-phase passive mixer in a low-IF OOK wake-up receiver. A three-stage pseudo-differential ring runs from a 1.35 V rail that a small regulator makes from the 1.62 to 1.98 V supply. A 4-bit capacitor bank sets the band, a control voltage tunes within it, and two AC-coupled, replica-biased buffers square the ring's outputs into the mixer gates. Every block is hand-written SPICE at transistor level on the kit's devices.

```
          vdd ──────────────────┬──────────────────────────────┬──────────────┐
                                │                              │              │
 vref ──► cobring_ldo ──────► vrail 1.35 V (14.4 pF)           │              │
 en   ──►  5T OTA, PMOS pass,   │                              │              │
           start-up path ─ run ─┤                              │              │
                                ▼                              ▼              │
 vc   ──► divider 0.6 ──► cobring_core ──── a3, b3 ────► cobring_buffer ──► lo_p, lo_n
 band[3:0] ─► levels ──►   3 x cobring_delay               AC-coupled,        (mixer gates)
                           6 x cobring_bank                replica bias,
                           start-up hold                   cross-coupled
```

## Results

Figures are from one whole sign-off run, `signoff run signoff/cobring.toml`, on the schematic with estimated wire loads. Nothing is drawn yet, so no figure comes from an extracted layout, and the model does not exist yet. A range gives the worst and best corner.

| row | limit | figure | corner | from | run |
|---|---|---|---|---|---|
| lo_typical | 2400 to 2480 MHz | 2439.4 MHz | tt (code 6, vc 0.44 V) | schematic | `lo` |
| swing | at least 90% of vdd | 104.4 to 110.7% | ff_hot to ss_cold | schematic | `channel` |
| coverage | margin at least 0 MHz, on the extracted core | 65.7 to 153.5 MHz | ss_cold to tt | schematic only, pending on the extracted core | `channel` |
| kvco | 150 to 700 MHz/V | 429.2 to 547.2 MHz/V | ss_cold to ff_hot | schematic | `channel` |
| pushing | at most 30 MHz/V | 0.1 to 23.5 MHz/V | ff_cold to ss_hot | schematic | `channel` |
| skew | -8 to 8 deg, mean +- 3 sigma, on the extracted core | -2.60 to 2.88 deg | tt, 30 samples | schematic only, pending on the extracted core | `lo` |
| duty_p | 46 to 54%, mean +- 3 sigma | 48.18 to 51.22% | tt, 30 samples | schematic | `lo` |
| duty_n | 46 to 54%, mean +- 3 sigma | 47.56 to 51.41% | tt, 30 samples | schematic | `lo` |
| phase_margin | at least 55 deg | 73.1 to 82.9 deg | ff_cold to ss_hot | schematic | `loop` |
| startup | at most 400 ns | 25.1 to 59.9 ns | ff_hot to ss_cold | schematic | `startup` |
| supply_current | at most 7 mA | 4.94 mA | tt | schematic | `lo` |
| model_frequency | at most 2% | not built | | model | pending |
| phase_noise (stretch) | at most -88 dBc/Hz | -117.4 to -122.8 dBc/Hz, an estimate from .noise | ff_hot to ss_cold | schematic | `noise` |
| band_bench, band_reset | 0 failures, 0 unknown outputs | not built | | logic | pending |
| flow_setup, flow_hold, flow_route | slack at least 0 ns, 0 violations | not built | | logic | pending |

![whole LO running at tt: rail, ring outputs a3 and b3, mixer gates](doc/plots/lo_tt.png)

The `lo` bench also runs at every corner with the corner's own band point (`signoff sim signoff/cobring.toml lo --corner C --samples 0`). There the LO ran at 2439.4 to 2443.1 MHz, with a nominal duty of 48.4% (ff_cold) to 50.5% (ss_hot) and skew under 0.05 deg. The sign-off run judges duty and skew at tt with mismatch only.

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. The run ends in SIGNOFF OPEN today, because the rows and parts in `signoff/pending` are not built or not met.

## Use

| pin | direction | level | note |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply |
| vref | in | 0.900 V | from the chip's reference through about 1 kOhm; vrail is 1.5 x vref |
| en | in | CMOS, vdd | high runs the LO; low holds lo_p and lo_n low |
| vc | in | 0.1 to 1.2 V | buffered input: 100 kOhm to vss through the core's divider, so the source must be a buffer of at most 1 kOhm output resistance (1% of the divider), never the PLL's loop filter itself; higher vc gives higher frequency |
| band[3:0] | in | CMOS, vdd | higher code adds capacitance and lowers the frequency |
| lo_p, lo_n | out | rail to rail | each drives two nfet_01v8 gates of 10/0.15 um |

The band code and vc that put the LO at 2440 MHz at each corner are in `doc/band_plan.md`. At tt they are code 6 and 0.44 V.

## Files

| path | contents |
|---|---|
| `cells/` | one subcircuit a block: `cobring_delay`, `cobring_bank`, `cobring_core`, `cobring_ldo`, `cobring_buffer` and the top `cobring_lo` |
| `benches/` | ngspice decks `lo`, `loop`, `startup`, `noise`, `bandplan`, `buffer`; the channel search `channel.py`; the loop post script `loop_pm.py`; the band plan's points `band_points.spice` |
| `signoff/` | `cobring.toml` (kind models), the locked limits it includes, and `pending` |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
| `doc/` | band plan, design review, failure notes, plots and the script that draws them |

## Set-up and commands

The project needs `signoff` (the sign-off command), ngspice, Python 3 with pip, and the SKY130 kit under `$PDK_ROOT`. Both commands below install the Python packages of `requirements.txt` first.

```
make lo        # whole LO at tt: frequency, supply current, duty of each side and skew
make check     # tests of the measurement code
```

`make signoff` runs `signoff run` on every configuration in `signoff/`, and `.ci/run` does what CI does: the tests, the whole sign-off run and a print of `signoff/pending`.

## CI time

The whole `signoff run signoff/cobring.toml` took 11.9 minutes on 8 cores and 76 CPU-minutes (user and system time of the run and its ngspice processes), against the plan's budget of 180 CPU-minutes. The start-up bench (two runs a corner, 450 and 100 ns) and the 30 mismatch samples of `lo` take most of it.
