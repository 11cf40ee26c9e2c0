# Mismatch

The specification's duty and skew rows are judged at tt over 30 mismatch samples, as mean +- 3 sigma, and CI runs those samples. `make mismatch` runs the same 30 samples of `lo` at tt, ss_hot and ff_cold too (`signoff sim signoff/cobring.toml lo --corner tt,ss_hot,ff_cold --samples 30`). Every sample runs on the extracted core with the schematic regulator and buffers, finds its own band code and vc, and is tuned into 2400 to 2480 MHz in its own run. The design target for the buffer is 3 points of duty and 5 deg of skew (mean +- 3 sigma) at these three corners. The figures below are from one run of `make mismatch`.

| corner | samples with figures | duty_p (%) | duty_n (%) | skew (deg) | frequency (MHz) | codes |
|---|---|---|---|---|---|---|
| tt | 30 of 30 | 49.32 to 51.03 | 49.42 to 51.01 | -3.65 to 2.94 | 2427.0 to 2460.7 | 4 |
| ss_hot | 30 of 30 | 48.95 to 51.55 | 48.94 to 51.46 | -5.59 to 4.46 | 2429.3 to 2440.9 | 0, 1 |
| ff_cold | 22 of 30 | 48.92 to 50.12 | 49.00 to 50.13 | -2.61 to 2.58 | 2425.7 to 2453.1 | 9 |

Duty and skew are mean +- 3 sigma, and frequency is the range of the samples. The specification's rows (duty 46 to 54%, skew -8 to 8 deg) hold at all three corners. The duty target of 3 points holds at all three (1.6 points at most). The skew target of 5 deg holds at tt and ff_cold and is missed at ss_hot, where the band reaches -5.59 deg (sigma 1.68 deg).

The duty-feedback bias of the buffer brought ff_cold's nominal duty from 48.4% to 49.5%, and its 3-sigma band from 46.9 to 49.9% to 48.9 to 50.1% (duty_p). A larger buffer with doubled latches reached 2.7 deg at ss_hot with five samples, but it cost 0.3 to 0.5 mA and put ff_hot over 7 mA on the schematic core, so it was not kept.

## Open

- At ff_cold, 8 of the 30 samples (4, 9, 11, 18, 21, 23, 26 and 29) stopped with "the run has not settled after 80 periods". In each the frequency residue followed the rail residue (about -4 MHz with -0.7 mV in sample 4), so the rail was still moving when the measured run ended. The likely cause is the regulator's new soft-start node (the OTA's reference input), which `lo` does not set by `.ic`, so its 16 kOhm ramp is still settling. We have not confirmed it. The figures of those samples are missing, not voided, and the 22 others are above.
- The skew target at ss_hot is missed by 0.6 deg.
