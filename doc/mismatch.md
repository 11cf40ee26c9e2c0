# Mismatch

The specification's duty and skew rows are judged at tt over 30 mismatch samples, as mean +- 3 sigma, and CI runs those samples. `make mismatch` runs the same 30 samples of `lo` at tt, ss_hot and ff_cold too (`signoff sim signoff/cobring.toml lo --corner tt,ss_hot,ff_cold --samples 30`). Every sample runs on the extracted core with the schematic regulator and buffers, finds its own band code and vc, and is tuned into 2400 to 2480 MHz in its own run. The design target for the buffer is 3 points of duty and 5 deg of skew (mean +- 3 sigma) at these three corners. The figures below are from one run of `make mismatch` on commit 0267f7f (JOBS=7).

| corner | samples with figures | duty_p (%) | duty_n (%) | skew (deg) | frequency (MHz) | codes |
|---|---|---|---|---|---|---|
| tt | 30 of 30 | 49.32 to 51.03 | 49.42 to 51.01 | -3.67 to 2.92 | 2411.5 to 2460.2 | 4 |
| ss_hot | 30 of 30 | 48.96 to 51.56 | 48.93 to 51.46 | -5.65 to 4.45 | 2425.7 to 2439.8 | 0, 1 |
| ff_cold | 30 of 30 | 48.86 to 50.17 | 48.98 to 50.12 | -2.93 to 2.53 | 2429.9 to 2449.5 | 9 |

Duty and skew are mean +- 3 sigma, and frequency is the range of the samples. The specification's rows (duty 46 to 54%, skew -8 to 8 deg) hold at all three corners. The duty target of 3 points holds at all three (1.6 points at most). The skew target of 5 deg holds at tt and ff_cold and is missed at ss_hot, where the band reaches -5.65 deg (sigma 1.68 deg).

The duty-feedback bias of the buffer brought ff_cold's nominal duty from 48.4% to 49.5%, and its 3-sigma band from 46.9 to 49.9% to 48.9 to 50.1% (duty_p). A larger buffer with doubled latches reached 2.7 deg at ss_hot with five samples, but it cost 0.3 to 0.5 mA and put ff_hot over 7 mA on the schematic core, so it was not kept.

## Open

- The skew target at ss_hot is missed by 0.65 deg.
