# Crossings

The five corners of the specification pair ss with 1.62 V and ff with 1.98 V, and put the passives at the transistors' own corner. The crossing corners in `crossings/crossings.toml` break those pairings: ss at -40 C and 1.98 V, ff at 85 C and 1.62 V, tt at 1.62 V and at 1.98 V, and the passives against the transistors (ss with res and cap low, ff with res and cap high, each at its corner's supply and temperature). CI does not run them.

`make crossings` runs `signoff sim crossings/crossings.toml core ldo buffer lo startup` at the eight corners with no mismatch. `lo`, `startup` and `core` run the extracted core (`lo` and `startup` with the schematic regulator and buffers), and `ldo` and `buffer` run their schematic block alone. `lo`, `startup` and `core` were run at all eight corners on the well-biased core (commit b4715da, `signoff sim crossings/crossings.toml core lo startup`). At ss_cold_rc_low `lo` stopped there with "the ring runs too slowly for a settling pass", because its first pass started the pass gate at a guessed Vsg that let the rail sag to about 1.02 V. The deck now moves the gate by half the rail's error when the rail is more than 50 mV off, and that row comes from a rerun with the fixed deck (see the failure notes). The regulator and buffer tables are older (commit 4c2ac28), because those blocks did not change.

## Whole LO

`lo` finds its band code and vc in its own run and tunes into 2400 to 2480 MHz.

| corner | freq (MHz) | code | vc (V) | duty_p / duty_n (%) | skew (deg) | supply current (mA) |
|---|---|---|---|---|---|---|
| ss_cold_hv | 2428.0 | 1 | 0.350 | 50.74 / 50.77 | -0.15 | 5.11 |
| ff_hot_lv | 2440.2 | 14 | 0.424 | 49.59 / 49.63 | -0.07 | 6.72 |
| tt_lv | 2421.3 | 5 | 0.230 | 50.03 / 50.07 | -0.13 | 5.63 |
| tt_hv | 2428.2 | 5 | 0.230 | 50.39 / 50.42 | -0.11 | 6.00 |
| ss_cold_rc_low | 2433.9 | 1 | 0.316 | 50.47 / 50.45 | -0.15 | 4.88 |
| ss_hot_rc_low | 2433.2 | 2 | 0.296 | 50.17 / 50.17 | -0.19 | 5.22 |
| ff_hot_rc_high | 2440.9 | 12 | 0.378 | 49.94 / 49.96 | -0.05 | 6.97 |
| ff_cold_rc_high | 2435.3 | 7 | 0.284 | 49.58 / 49.62 | -0.09 | 6.36 |

Every crossing tunes into the channel, duty stays within 0.8 point of 50% and skew under 0.3 deg. The highest current is 6.97 mA at ff_hot_rc_high, just under 7 mA. The specification applies its 7 mA at tt, where the LO draws 5.80 mA, but the forward well bias makes the ring at fast corners draw more than it did (6.61 mA there before the change).

## Start-up

`startup` enables the LO cold at code 6 and vc 0.44 V, a fixed point that is not tuned to the channel.

| corner | enable to full swing (ns) | rail overshoot (%) | frequency within 1% after (ns) | final frequency (MHz) |
|---|---|---|---|---|
| ss_cold_hv | 50.4 | 0.46 | 96.4 | 1845 |
| ff_hot_lv | 35.0 | 0.31 | 65.7 | 3128 |
| tt_lv | 44.5 | 0.65 | 105.5 | 2390 |
| tt_hv | 38.3 | 0.66 | 85.7 | 2396 |
| ss_cold_rc_low | 77.7 | 1.97 | 122.1 | 1974 |
| ss_hot_rc_low | 39.5 | 0.56 | 92.7 | 2168 |
| ff_hot_rc_high | 38.9 | 0.80 | 98.9 | 3140 |
| ff_cold_rc_high | 42.6 | 0.70 | 94.9 | 2625 |

Start-up holds its 400 ns row with a wide margin at all eight crossings, and the rail overshoot stays under the 3% design target.

## Core alone

`core` runs the core alone on an ideal 1.35 V rail, loaded by the buffers' input stages, and prints the coverage margin of the best code near the searched one.

| corner | coverage margin (MHz) | best code |
|---|---|---|
| ss_cold_hv | 68.8 | 1 |
| ff_hot_lv | 83.4 | 14 |
| tt_lv | 56.8 | 5 |
| tt_hv | 53.9 | 5 |
| ss_cold_rc_low | 73.4 | 1 |
| ss_hot_rc_low | 107.3 | 3 |
| ff_hot_rc_high | 70.5 | 12 |
| ff_cold_rc_high | 73.5 | 7 |

The core's supply is its own rail, so the supply crossings give their process corner's figure within a few MHz (tt gives 55.3 MHz at 1.8 V). Coverage now holds at every crossing, the cold ss ones included.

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

The rail holds within 4.4 mV of 1.35 V at the nominal load at every crossing. At both hot ff crossings, though, the 800 um lvt pass device leaks about 165 uA when the regulator is off, which holds the disabled rail at 32 mV, and at 1 mA of load the rail rises to 1.365 and 1.373 V because the amplifier cannot lift the gate far enough to cut that device off. This gives the load figure of 4.0 and 7.5 mV/mA. The LO draws 6.7 to 7.0 mA there, so it never runs in that light-load range. The specification has no row for the off current.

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

- No failure of a row was found at a crossing on the well-biased core, so no crossing case was added to the project's configuration. The one bench failure (`lo` at ss_cold_rc_low) was the deck's, and it is mended.
- The LO draws up to 6.97 mA at ff_hot_rc_high and 7.26 mA at ff_hot (`lo`, both on the well-biased core). The specification's 7 mA holds at tt, where the limit applies.
- The regulator's off current of about 165 uA at the hot ff crossings has no row in the specification. It is recorded here and not mended.
- The buffers' outputs overshoot vdd by up to 99 mV (98.5 mV at ss_cold_rc_low), and at 1.98 V that is 2.07 V on the mixer's 1.8 V gates. The specification has no row for it. Recorded here, not mended.
