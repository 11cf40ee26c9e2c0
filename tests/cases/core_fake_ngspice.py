#!/usr/bin/env python3
import math
import os
import re
import sys

# LINEAR TUNING TABLE
BASE_MHZ = 2700.0
STEP_MHZ = 60.0  # per code, slower with code
KVCO_MHZ_PER_V = 300.0
RAIL = 1.35


def frequency_mhz(code, vc):
    return BASE_MHZ - STEP_MHZ * code + KVCO_MHZ_PER_V * (vc - 0.35)


def main():
    deck = open(sys.argv[-1]).read()
    title = re.search(r"code (\d+), vc ([0-9.eE+-]+) V", deck)
    code, vc = int(title.group(1)), float(title.group(2))
    step, stop = (float(x) for x in re.search(r"^\.tran (\S+) (\S+)", deck, re.M).groups())
    data = re.search(r"^wrdata (\S+)", deck, re.M).group(1)
    mode = os.environ.get("CORE_FAKE_MODE", "good")
    print("Circuit: fake")
    if mode == "error":
        print("Error: no such vector v(a3)")
        return
    if mode == "missing":
        return

    # A run that drifts slows by 0.1% every period and never settles.
    freq = frequency_mhz(code, vc) * 1e6
    rows = ["time v(a3)"]
    phase = 0.0
    for k in range(int(stop / step) + 1):
        t = k * step
        if mode == "dead":
            value = RAIL / 2 + 0.01 * math.sin(2 * math.pi * freq * t)
        else:
            rate = freq * (1 - 1e-3 * freq * t) if mode == "drift" else freq
            value = RAIL / 2 * (1 + math.sin(phase))
            phase += 2 * math.pi * rate * step
        rows.append(f"{t:.6e} {value:.6e}")
    if mode == "garbled":
        rows[len(rows) // 2] = "1.2e-9 0.6x"
    with open(data, "w") as output:
        output.write("\n".join(rows) + "\n")


if __name__ == "__main__":
    sys.exit(main())
