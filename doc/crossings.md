# Crossings

The five corners of the specification pair ss with 1.62 V and ff with 1.98 V, and put the passives at the transistors' own corner. The crossing corners in `crossings/crossings.toml` break those pairings: ss at -40 C and 1.98 V, ff at 85 C and 1.62 V, tt at 1.62 V and at 1.98 V, and the passives against the transistors (ss with res and cap low, ff with res and cap high, each at its corner's supply and temperature). CI does not run them.

`make crossings` runs `signoff sim crossings/crossings.toml core ldo buffer lo startup` at the eight corners with no mismatch. Every run below is on the extracted core with the schematic regulator and buffers. The one run of `make crossings` so far was stopped after `lo` at all eight corners, `startup` at six and `core` at one, so that the whole sign-off run had the machine. `core` at the other seven corners, `ldo` and `buffer` at all eight, and `startup` at ff_hot_rc_high and ff_cold_rc_high were not run.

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

Start-up holds its 400 ns row with a wide margin, and the rail overshoot stays under the 3% design target at every crossing that was run.

## Core alone

| corner | coverage margin (MHz) | best code |
|---|---|---|
| ss_cold_hv | -397.4 | 0 |

The core's supply is its own 1.35 V rail, so ss_cold_hv gives the ss_cold figure within a few MHz. The miss is the one listed for `coverage_core` in `signoff/pending`.

## Open

- The ss cold crossings miss the channel, as ss_cold does. No new failure was found at a crossing, so no crossing case was added to the project's configuration.
- The crossing runs not made are listed above. They stay to be run with `make crossings`.
