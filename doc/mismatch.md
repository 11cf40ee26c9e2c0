# Mismatch

The specification's duty and skew rows are judged at tt over 30 mismatch samples, as mean +- 3 sigma, and CI runs those samples. `make mismatch` runs the same 30 samples of `lo` at tt, ss_hot and ff_cold too (`signoff sim signoff/cobring.toml lo --corner tt,ss_hot,ff_cold --samples 30`). Every sample runs on the extracted core with the schematic regulator and buffers, finds its own band code and vc, and is tuned into 2400 to 2480 MHz in its own run. The design target for the buffer is 3 points of duty and 5 deg of skew (mean +- 3 sigma) at these three corners. The figures below are from one run of `make mismatch` on the well-biased core (commit b4715da, JOBS=5). That run's `lo` deck predates the gate step for a rail far off in the first pass (see the failure notes), and no pass of these runs measured its rail more than 50 mV off, the case that the step handles.

| corner | samples with figures | duty_p (%) | duty_n (%) | skew (deg) | frequency (MHz) | codes |
|---|---|---|---|---|---|---|
| tt | 30 of 30 | 49.46 to 51.20 | 49.54 to 51.14 | -3.07 to 3.13 | 2402.0 to 2454.7 | 5 |
| ss_hot | 30 of 30 | 49.11 to 51.61 | 49.12 to 51.38 | -4.76 to 4.48 | 2436.8 to 2440.4 | 2, 3 |
| ff_cold | 30 of 30 | 48.97 to 50.27 | 49.04 to 50.23 | -2.22 to 2.13 | 2436.5 to 2445.5 | 9, 10 |

Duty and skew are mean +- 3 sigma, and frequency is the range of the samples. The specification's rows (duty 46 to 54%, skew -8 to 8 deg) hold at all three corners, and so do the design targets of 3 points of duty (1.6 points at most) and 5 deg of skew (4.76 deg at ss_hot, sigma 1.54 deg). Before the well bias the same run on commit 0267f7f gave -5.65 to 4.45 deg at ss_hot, with sigma 1.68 deg. The faster PMOS sharpen the ring's edges into the buffer, which is the likely reason, but we have not separated it from the change of code (0 and 1 then, 2 and 3 now).

The duty-feedback bias of the buffer brought ff_cold's nominal duty from 48.4% to 49.5%, and its 3-sigma band from 46.9 to 49.9% to 48.9 to 50.1% (duty_p) before the well bias. A larger buffer with doubled latches reached 2.7 deg at ss_hot with five samples, but it cost 0.3 to 0.5 mA and put ff_hot over 7 mA on the schematic core, so it was not kept.

## Open

- ss_hot's skew band (4.76 deg) sits within 0.24 deg of the 5 deg design target.
