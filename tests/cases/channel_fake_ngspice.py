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


def frequency_mhz(code, vc, vdd):
    return BASE_MHZ - STEP_MHZ * code + KVCO_MHZ_PER_V * (vc - 0.35) + PUSHING_MHZ_PER_V * (vdd - 1.8)


def main():
    deck = open(sys.argv[-1]).read()
    title = re.search(r"code (\d+), vc ([0-9.eE+-]+) V, vdd ([0-9.eE+-]+) V, (\w+)", deck)
    vdd_after = float(re.search(r"^let vdd_after = (\S+)", deck, re.M).group(1))
    code, vc, vdd, kind = int(title.group(1)), float(title.group(2)), float(title.group(3)), title.group(4)
    mode = os.environ.get("CHANNEL_FAKE_MODE", "good")
    print("Circuit: fake")

    if mode == "error":
        print("Error: no such vector v(lo_p)")
    if mode == "missing":
        return
    if mode == "noring":
        print("result running = 0")
        return

    # every code too slow for the channel
    shift = -950.0 if mode == "slow" else 0.0
    freq = frequency_mhz(code, vc, vdd) + shift
    residue = 2.5 if mode == "unsettled" else 0.01
    results = {"running": 1, "f_coarse": freq, "converged": 1, "passes": 2}
    if kind != "coarse":
        results |= {"settled": 0 if mode == "unsettled" else 1, "freq_mhz": freq, "freq_residue_mhz": residue,
                    "rail_residue_mv": 0.02, "swing_p_v": vdd, "swing_n_v": SWING_N * vdd, "periods_run": 40}
    if kind == "pushing":
        # a slow drift of 0.4 MHz over the run, which the step back cancels
        results |= {"before_mhz": freq - 0.2, "before_residue_mhz": -0.02, "before_rail_residue_mv": 0.01,
                    "after_mhz": frequency_mhz(code, vc, vdd_after) + shift, "after_residue_mhz": 0.03,
                    "after_rail_residue_mv": 0.02, "freq_mhz": freq + 0.2, "freq_residue_mhz": 0.01}
    results |= {"vsg": 0.57, "vcg": 0.2, "ga": 0.6, "gb": 1.17, "rail": 1.352, "simulations": 3}
    for name, value in results.items():
        print(f"result {name} = {value:.10g}")
    if mode == "garbled":
        print("result freq_mhz = 24#0.5")

    # good output with a failing exit status
    if mode == "exit":
        sys.exit(1)


main()
