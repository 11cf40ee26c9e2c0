# Crossings

The five corners of the specification pair ss with 1.62 V and ff with 1.98 V, and put the passives at the transistors' own corner. The crossing corners in `crossings/crossings.toml` break those pairings: ss at -40 C and 1.98 V, ff at 85 C and 1.62 V, tt at 1.62 V and at 1.98 V, and the passives against the transistors (ss with res and cap low, ff with res and cap high, each at its corner's supply and temperature). CI does not run them.

`make crossings` runs `signoff sim crossings/crossings.toml core ldo buffer lo startup channel` at the eight corners with no mismatch. `lo`, `startup`, `channel` and `core` run the extracted core (the first three with the schematic regulator and buffers), and `ldo` and `buffer` run their schematic block alone. `lo`, `startup` and `channel` were run at all eight corners on the redrawn core with its supply straps (commit c4f4968, the same drawing as the sign-off run of b92b414). Because the locked rows include pushing_low_supply, which sits at 1.62 V, `signoff sim` also ran `channel` at each crossing with its supply at 1.62 V; those runs are not tabled. The regulator and buffer tables are older (commit 4c2ac28), because those blocks did not change.

## Whole LO

`lo` finds its band code and vc in its own run and tunes into 2400 to 2480 MHz.

| corner | freq (MHz) | code | vc (V) | duty_p / duty_n (%) | skew (deg) | supply current (mA) |
|---|---|---|---|---|---|---|
| ss_cold_hv | 2431.1 | 0 | 0.439 | 50.69 / 50.71 | -0.14 | 5.08 |
| ff_hot_lv | 2439.0 | 13 | 0.354 | 49.59 / 49.63 | -0.05 | 6.71 |
| tt_lv | 2437.8 | 5 | 0.440 | 50.01 / 50.06 | -0.13 | 5.64 |
| tt_hv | 2444.4 | 5 | 0.440 | 50.37 / 50.40 | -0.11 | 6.01 |
| ss_cold_rc_low | 2444.3 | 0 | 0.392 | 50.44 / 50.42 | -0.14 | 4.86 |
| ss_hot_rc_low | 2438.9 | 1 | 0.284 | 50.16 / 50.16 | -0.17 | 5.20 |
| ff_hot_rc_high | 2440.3 | 11 | 0.197 | 49.95 / 49.96 | -0.04 | 6.93 |
| ff_cold_rc_high | 2432.4 | 7 | 0.443 | 49.55 / 49.59 | -0.09 | 6.38 |

Every crossing tunes into the channel, duty stays within 0.7 point of 50% and skew under 0.2 deg. The highest current is 6.93 mA at ff_hot_rc_high, just under 7 mA. The specification applies its 7 mA at tt, where the LO draws 5.81 mA.

## Channel

`channel` tunes the LO to 2440 MHz in its own run, measures Kvco and pushing there, and the coverage of the best band code.

| corner | code | vc (V) | freq (MHz) | Kvco (MHz/V) | pushing (MHz/V) | swing (% of vdd) | coverage margin (MHz, code) |
|---|---|---|---|---|---|---|---|
| ss_cold_hv | 0 | 0.467 | 2449.4 | 486.6 | 11.4 | 106.7 | 46.9 (0) |
| ff_hot_lv | 13 | 0.356 | 2439.2 | 402.6 | 33.4 | 105.4 | 82.5 (13) |
| tt_lv | 5 | 0.449 | 2440.6 | 357.4 | 22.6 | 107.5 | 90.5 (5) |
| tt_hv | 5 | 0.435 | 2441.8 | 382.2 | 12.7 | 105.2 | 96.1 (5) |
| ss_cold_rc_low | 0 | 0.377 | 2438.3 | 264.0 | 10.6 | 110.6 | 84.4 (0) |
| ss_hot_rc_low | 2 | 0.532 | 2440.5 | 306.0 | 15.2 | 107.0 | 66.8 (2) |
| ff_hot_rc_high | 11 | 0.200 | 2441.6 | 527.6 | 22.8 | 104.0 | 10.6 (11) |
| ff_cold_rc_high | 7 | 0.468 | 2440.2 | 347.2 | 17.1 | 104.9 | 62.3 (7) |

Every crossing covers the channel and keeps Kvco within 150 to 700 MHz/V. Pushing is 33.4 MHz/V at ff_hot_lv, over the 30 MHz/V limit; that crossing is the locked row pushing_low_supply (ff at 85 C and 1.62 V), which stands open in `signoff/pending` until the regulator gives more headroom. The thinnest coverage is ff_hot_rc_high, 10.6 MHz on code 11. The swing is the peak-to-peak of the outputs, which overshoot the rails, so it reads above 100% of vdd.

## Start-up

`startup` enables the LO cold at code 6 and vc 0.44 V, a fixed point that is not tuned to the channel, and then starts it again from an in-phase ring.

| corner | enable to full swing (ns) | rail overshoot (%) | frequency within 1% after (ns) | final frequency (MHz) |
|---|---|---|---|---|
| ss_cold_hv | 50.0 | 0.46 | 96.3 | 1790 |
| ff_hot_lv | 35.3 | 0.31 | 65.8 | 3028 |
| tt_lv | 43.0 | 0.66 | 105.0 | 2316 |
| tt_hv | 38.0 | 0.66 | 85.7 | 2322 |
| ss_cold_rc_low | 76.9 | 2.00 | 121.7 | 1918 |
| ss_hot_rc_low | 38.6 | 0.56 | 92.6 | 2101 |
| ff_hot_rc_high | 39.3 | 0.80 | 98.7 | 3028 |
| ff_cold_rc_high | 42.4 | 0.71 | 94.7 | 2545 |

Start-up holds its 400 ns row with a wide margin at every crossing, and the rail overshoot stays under the 3% design target. The two ff rows with res and cap high were rerun alone after their first runs passed `signoff sim`'s 40-minute limit at low priority on a shared machine.

## Core alone

`core` runs the core alone on an ideal 1.35 V rail, loaded by the buffers' input stages, and prints the coverage margin of the best code near the searched one. These are from the redrawn core (`signoff sim crossings/crossings.toml core`, commit c4f4968; ss_cold_hv was rerun alone after its first run timed out on a shared machine).

| corner | coverage margin (MHz) | best code |
|---|---|---|
| ss_cold_hv | 36.6 | 0 |
| ff_hot_lv | 90.5 | 13 |
| tt_lv | 89.9 | 5 |
| tt_hv | 92.1 | 5 |
| ss_cold_rc_low | 86.0 | 0 |
| ss_hot_rc_low | 66.3 | 2 |
| ff_hot_rc_high | 25.6 | 11 |
| ff_cold_rc_high | 56.0 | 7 |

The core's supply is its own rail, so the supply crossings give their process corner's figure within a few MHz (ss_cold gives 34.1 MHz and tt 91.0 MHz at 1.8 V in the sign-off run). Coverage holds at every crossing. The thinnest are ss_cold_hv on code 0 and ff_hot_rc_high on code 11.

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

- Pushing at ff_hot_lv (33.4 MHz/V) is the one row missed at a crossing. The locked configuration keeps that case as the row pushing_low_supply, open until the regulator is redesigned. An earlier bench failure (`lo` at ss_cold_rc_low) was the deck's, and it is mended.
- The LO draws up to 6.93 mA at ff_hot_rc_high (`lo` on the redrawn core) and drew 7.26 mA at ff_hot on the earlier drawing. The specification's 7 mA holds at tt, where the limit applies.
- The regulator's off current of about 165 uA at the hot ff crossings has no row in the specification. It is recorded here and not mended.
- The buffers' outputs overshoot vdd by up to 99 mV (98.5 mV at ss_cold_rc_low), and at 1.98 V that is 2.07 V on the mixer's 1.8 V gates. The specification has no row for it. Recorded here, not mended.
