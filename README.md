# cobring

cobring is a 2.45 GHz local oscillator for SKY130. It drives the gates of a single-phase passive mixer in a low-IF OOK wake-up receiver. A three-stage pseudo-differential ring runs from a 1.35 V rail that a small regulator makes from the 1.62 to 1.98 V supply. A 4-bit capacitor bank sets the band, a control voltage tunes within it, and two AC-coupled buffers, biased from their own output duty, square the ring's outputs into the mixer gates. Every block is hand-written SPICE at transistor level on the kit's devices, and the ring core is drawn (`layout/cobring_core.py`) and signed off on its extracted netlist.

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
                           start-up hold                   cross-coupled
```

@@RESULTS@@

## Use

| pin | direction | level | note |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply |
| vref | in | 0.900 V | from the chip's reference through about 1 kOhm; vrail is 1.5 x vref |
| en | in | CMOS, vdd | high runs the LO; low holds lo_p and lo_n low, and they stay low until the regulator's run signal rises |
| vc | in | 0.1 to 1.2 V | buffered input: 100 kOhm to vss through the core's divider, so the source must be a buffer of at most 1 kOhm output resistance (1% of the divider), never the PLL's loop filter itself; higher vc gives higher frequency |
| band[3:0] | in | CMOS, vdd | higher code adds capacitance and lowers the frequency |
| lo_p, lo_n | out | rail to rail | each drives two nfet_01v8 gates of 10/0.15 um |

The band code must come from a search at the chip's own corner (the band-search logic is not built yet). `doc/band_plan.md` has the bank's steps and coverage on the drawn core, and the `lo` bench's typical point is code 7 with vc at 0.33 V.

## Files

| path | contents |
|---|---|
| `cells/` | one subcircuit a block: `cobring_delay`, `cobring_bank`, `cobring_core` (which includes the first two), `cobring_ldo`, `cobring_buffer` and the top `cobring_lo` |
| `layout/cobring_core.py` | the ring core's layout, drawn with klayout.db into `build/gds/cobring_core.gds` (`make layout`; the GDS is not committed) |
| `benches/` | ngspice decks `lo`, `loop`, `startup`, `noise`, `bandplan`, `buffer`, `ldo` and the shared fixture of the whole LO; the channel search `channel.py`; the core-alone coverage bench `core.py`; the loop post script `loop_pm.py` |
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

@@CITIME@@
