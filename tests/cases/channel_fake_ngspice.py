#!/usr/bin/env python3
import os
import re
import sys

# LINEAR TUNING TABLE
BASE_MHZ = 3000.0
STEP_MHZ = 60.0  # per code, slower with code
KVCO_MHZ_PER_V = 400.0
PUSHING_MHZ_PER_V = 20.0
SWING_N = 0.95  # lo_n swing as a share of vdd

EDGE_S = 20e-12


def frequency_mhz(code, vc, vdd):
    return BASE_MHZ - STEP_MHZ * code + KVCO_MHZ_PER_V * (vc - 0.35) + PUSHING_MHZ_PER_V * (vdd - 1.8)


def square(t, period, high):
    phase = t % period
    if phase < EDGE_S:
        return high * phase / EDGE_S
    if phase < period / 2:
        return high
    if phase < period / 2 + EDGE_S:
        return high * (1 - (phase - period / 2) / EDGE_S)
    return 0.0


def main():
    deck = open(sys.argv[-1]).read()
    title = re.search(r"code (\d+), vc ([0-9.eE+-]+) V, vdd ([0-9.eE+-]+) V", deck)
    tran = re.search(r"^\.tran (\S+) (\S+)", deck, re.M)
    data = re.search(r"^wrdata (\S+)", deck, re.M).group(1)
    code, vc, vdd = int(title.group(1)), float(title.group(2)), float(title.group(3))
    step, stop = float(tran.group(1)), float(tran.group(2))
    mode = os.environ.get("CHANNEL_FAKE_MODE", "good")
    print("Circuit: fake")

    if mode == "error":
        print("Error: no such vector v(lo_p)")
    if mode == "missing":
        return
    if mode == "empty":
        open(data, "w").close()
        return

    # every code too slow for the channel
    shift = -950.0 if mode == "slow" else 0.0
    period = 1e-6 / (frequency_mhz(code, vc, vdd) + shift)
    lines = [" time v(lo_p) v(lo_n)"]
    for k in range(int(stop / step) + 1):
        t = k * step
        lo_p = square(t, period, vdd)
        lo_n = SWING_N * square(t + period / 2, period, vdd)
        lines.append(f" {t:.10e} {lo_p:.10e} {lo_n:.10e}")
    if mode == "garbled":
        lines[len(lines) // 2] = " 1.2e-09 0.9 overflow"
    open(data, "w").write("\n".join(lines) + "\n")

    # good data with a failing exit status
    if mode == "exit":
        sys.exit(1)


main()
