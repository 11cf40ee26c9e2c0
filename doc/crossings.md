# Crossings

The five corners of the specification pair ss with 1.62 V and ff with 1.98 V, and put the passives at the transistors' own corner. The crossing corners in `crossings/crossings.toml` break those pairings: ss at -40 C and 1.98 V, ff at 85 C and 1.62 V, tt at 1.62 V and at 1.98 V, and the passives against the transistors (ss with res and cap low, ff with res and cap high, each at its corner's supply and temperature). CI does not run them.

`make crossings` runs `signoff sim crossings/crossings.toml core ldo buffer lo startup` at the eight corners with no mismatch. `lo`, `startup` and `core` run the extracted core (`lo` and `startup` with the schematic regulator and buffers), and `ldo` and `buffer` run their schematic block alone. The tables come from three sittings: `lo` at all eight corners and `startup` at six were run on commit d30426f; `core`, `ldo` and `buffer` at the remaining corners were run on commit 4c2ac28 (`signoff sim crossings/crossings.toml core` and `... ldo buffer`, with `--corner` naming the corners), and `startup` at ff_hot_rc_high and ff_cold_rc_high on commit 5c03ed8, whose core layout has the same geometry. Between the two commits the circuits did not change, but `lo` and `startup` no longer force the regulator's divider tap by `.ic` (see the failure notes), so their older figures come from runs that started the regulator slightly differently.

## Whole LO

`lo` finds its band code and vc in its own run and tunes into 2400 to 2480 MHz where the channel can be reached.

| corner | freq (MHz) | code | vc (V) | duty_p / duty_n (%) | skew (deg) | supply current (mA) |
|---|---|---|---|---|---|---|
| ss_cold_hv | 2097.2 | 0 | 1.200 | 50.23 / 50.32 | -0.13 | 3.66 |
| ff_hot_lv | 2434.3 | 15 | 0.218 | 49.60 / 49.65 | -0.05 | 6.18 |
| tt_lv | 2432.4 | 4 | 0.392 | 49.96 / 50.02 | -0.16 | 4.86 |
| tt_hv | 2438.0 | 4 | 0.394 | 50.24 / 50.27 | -0.14 | 5.22 |
| ss_cold_rc_low | 2124.8 | 0 | 1.200 | 50.45 / 50.58 | -0.19 | 3.42 |
| ss_hot_rc_low | 2436.9 | 0 | 0.317 | 50.15 / 50.16 | -0.22 | 4.48 |
| ff_hot_rc_high | 2441.7 | 12 | 0.311 | 49.93 / 49.95 | -0.05 | 6.61 |
| ff_cold_rc_high | 2439.3 | 6 | 0.293 | 49.46 / 49.49 | -0.12 | 5.49 |

Both cold ss crossings miss the channel, for the reason that ss_cold does: code 0 with vc at 1.2 V tops out at 2097 and 2125 MHz. The bench still measures there and prints the failing frequency. Every other crossing tunes into the channel, duty stays within 0.6 point of 50% and skew under 0.3 deg. The highest current is 6.61 mA at ff_hot_rc_high, under the specification's 7 mA, which the specification applies at tt.

## Start-up

`startup` enables the LO cold at code 6 and vc 0.44 V, a fixed point that is not tuned to the channel.

| corner | enable to full swing (ns) | rail overshoot (%) | frequency within 1% after (ns) | final frequency (MHz) |
|---|---|---|---|---|
| ss_cold_hv | 52.7 | 1.12 | 108.8 | 1478 |
| ff_hot_lv | 33.2 | 0.34 | 62.5 | 3143 |
| tt_lv | 42.3 | 0.51 | 99.1 | 2274 |
| tt_hv | 37.0 | 0.05 | 50.7 | 2280 |
| ss_cold_rc_low | 65.8 | 1.88 | 123.3 | 1630 |
| ss_hot_rc_low | 38.0 | 0.37 | 84.0 | 2057 |
| ff_hot_rc_high | 37.9 | 0.66 | 95.7 | 3059 |
| ff_cold_rc_high | 40.5 | 0.24 | 90.1 | 2496 |

The last two rows are from commit 5c03ed8, the others from d30426f. Start-up holds its 400 ns row with a wide margin at all eight crossings, and the rail overshoot stays under the 3% design target.

## Core alone

`core` runs the core alone on an ideal 1.35 V rail, loaded by the buffers' input stages, and prints the coverage margin of the best code near the searched one.

| corner | coverage margin (MHz) | best code | run |
|---|---|---|---|
| ss_cold_hv | -397.4 | 0 | d30426f |
| ff_hot_lv | 32.3 | 15 | 4c2ac28 |
| tt_lv | 62.3 | 4 | 4c2ac28 |
| tt_hv | 64.3 | 4 | 4c2ac28 |
| ss_cold_rc_low | -367.0 | 0 | 4c2ac28 |
| ss_hot_rc_low | 65.8 | 0 | 4c2ac28 |
| ff_hot_rc_high | 66.7 | 12 | 4c2ac28 |
| ff_cold_rc_high | 60.6 | 6 | 4c2ac28 |

The core's supply is its own rail, so the supply crossings give their process corner's figure within a few MHz (tt gives 63.3 MHz at 1.8 V). Both cold ss crossings miss for the reason that ss_cold does (`coverage_core` in `signoff/pending`). Low passives help ss_cold by 33 MHz through the smaller MIM and bank capacitance, which is far from enough.

## Regulator alone

`ldo` loads the regulator with a stand-in for the ring (3 mA nominal, stepped to 1 and 4 mA) and steps the supply between 1.62 and 1.98 V.

| corner | rail (V) | run after enable (ns) | settled after (ns) | quiescent (uA) | load (mV/mA) | dip (mV) | line (mV/V, low / high) | off rail (mV) | off current (uA) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 1.3516 | 44.6 | 87 | 77.6 | 0.21 | 62.0 | -0.04 / 0.30 | 0.001 | 0.38 |
| ff_hot_lv | 1.3531 | 25.8 | 68 | 105.5 | 4.03 | 80.8 | 6.68 / -8.38 | 31.9 | 164.9 |
| tt_lv | 1.3517 | 36.2 | 75 | 89.2 | 2.46 | 76.0 | 1.36 / 0.72 | 0.17 | 1.40 |
| tt_hv | 1.3521 | 33.0 | 77 | 90.9 | 2.02 | 64.0 | -0.14 / 1.26 | 0.17 | 1.42 |
| ss_cold_rc_low | 1.3514 | 56.0 | 111 | 99.0 | 1.20 | 56.8 | 1.86 / 0.78 | 0.001 | 0.39 |
| ss_hot_rc_low | 1.3517 | 33.2 | 71 | 102.1 | 1.18 | 82.9 | 1.74 / -1.16 | 0.56 | 2.99 |
| ff_hot_rc_high | 1.3544 | 29.2 | 80 | 83.0 | 7.47 | 84.2 | 12.8 / 6.3 | 32.0 | 165.0 |
| ff_cold_rc_high | 1.3520 | 36.4 | 94 | 80.2 | 0.11 | 57.9 | -0.90 / 0.48 | 0.014 | 0.49 |

The rail holds within 4.4 mV of 1.35 V at the nominal load at every crossing. At both hot ff crossings, though, the 800 um lvt pass device leaks about 165 uA when the regulator is off, which holds the disabled rail at 32 mV, and at 1 mA of load the rail rises to 1.365 and 1.373 V because the amplifier cannot lift the gate far enough to cut that device off. This gives the load figure of 4.0 and 7.5 mV/mA. The LO draws 5.5 to 6.6 mA there, so it never runs in that light-load range. The specification has no row for the off current.

## Buffer alone

`buffer` drives the buffers from an ideal 2440.2 MHz source with the ring's swing and loads them with the mixer gates.

| corner | duty_p / duty_n (%) | edge skew (deg) | swing (% of vdd) | supply current (mA) | gate bias (V) |
|---|---|---|---|---|---|
| ss_cold_hv | 50.80 / 50.80 | 2.88 | 106.9 | 1.25 | 0.94 |
| ff_hot_lv | 49.88 / 49.88 | -0.45 | 105.7 | 1.06 | 0.82 |
| tt_lv | 50.11 / 50.11 | 0.40 | 107.7 | 0.99 | 0.78 |
| tt_hv | 50.43 / 50.43 | 1.53 | 105.4 | 1.32 | 0.98 |
| ss_cold_rc_low | 50.43 / 50.43 | 1.56 | 110.8 | 0.92 | 0.73 |
| ss_hot_rc_low | 50.32 / 50.32 | 1.16 | 107.2 | 0.99 | 0.80 |
| ff_hot_rc_high | 50.08 / 50.08 | 0.30 | 104.3 | 1.49 | 1.00 |
| ff_cold_rc_high | 49.59 / 49.59 | -1.47 | 105.2 | 1.30 | 0.97 |

Duty stays within 0.8 point of 50% and the edge skew within 2.9 deg. The swing is above 100% of vdd because each output overshoots vdd by 61 to 99 mV and undershoots ground by 25 to 77 mV, from the Miller kick of its own input edge. At the 1.98 V crossings that puts up to 2.07 V on the mixer gates (ss_cold_hv).

## Open

- The ss cold crossings miss the channel, as ss_cold does. No new failure of a row was found at a crossing, so no crossing case was added to the project's configuration.
- The regulator's off current of about 165 uA at the hot ff crossings has no row in the specification. It is recorded here and not mended.
- The buffers' outputs overshoot vdd by up to 99 mV (98.5 mV at ss_cold_rc_low), and at 1.98 V that is 2.07 V on the mixer's 1.8 V gates. The specification has no row for it. Recorded here, not mended.
