#!/usr/bin/env python3
import argparse
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_waves(wave_path, names):
    data = np.loadtxt(wave_path, skiprows=1)
    if data.ndim != 2 or data.shape[1] < len(names) + 1:
        sys.exit(f"{wave_path}: expected time, {', '.join(names)}")
    return data[:, :len(names) + 1].T


def three_panels(time, panels, xlabel, output, width=1.5):
    """One panel a group of (label, trace) pairs, with its y label."""
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.2))
    for axis, (ylabel, traces) in zip(axes, panels):
        for label, trace in traces:
            axis.plot(time, trace, lw=width, label=label)
        axis.set_ylabel(ylabel)
        if len(traces) > 1:
            axis.legend(loc="lower right", fontsize=8)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel(xlabel)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def running_lo(wave_path, output):
    """Rail, ring outputs and buffer outputs over the last three periods of a `lo` run."""
    time, rail, a3, b3, lo_p, lo_n = read_waves(wave_path, ["vrail", "a3", "b3", "lo_p", "lo_n"])
    window = time > time[-1] - 1.25e-9
    t_ps = (time[window] - time[window][0]) * 1e12
    three_panels(t_ps, [
        ("vrail (mV)", [("vrail", rail[window] * 1e3)]),
        ("ring (V)", [("a3", a3[window]), ("b3", b3[window])]),
        ("mixer gates (V)", [("lo_p", lo_p[window]), ("lo_n", lo_n[window])]),
    ], "time (ps)", output)


def startup(wave_path, output):
    """Rail, run, ring outputs and buffer outputs from a cold enable."""
    time, rail, run, a3, b3, lo_p, lo_n = read_waves(wave_path, ["vrail", "run", "a3", "b3", "lo_p", "lo_n"])
    three_panels(time * 1e9, [
        ("V", [("vrail", rail), ("run", run)]),
        ("ring (V)", [("a3", a3), ("b3", b3)]),
        ("mixer gates (V)", [("lo_p", lo_p), ("lo_n", lo_n)]),
    ], "time (ns), en rises at 5 ns", output, width=0.6)


def tuning(logs, output):
    """f(vc) of every band code from `bandplan` run logs, one panel a corner."""
    pattern = re.compile(r"^code=(\d+) vc=([\d.]+) f=([\d.]+)\s*$")
    figure, axes = plt.subplots(1, len(logs), sharey=True, figsize=(2.2 * len(logs), 3.6))
    axes = np.atleast_1d(axes)
    for axis, path in zip(axes, logs):
        corner = re.search(r"/([a-z_]+)/run\.log$", path)
        curves = {}
        with open(path) as log:
            for line in log:
                match = pattern.match(line)
                if match:
                    curves.setdefault(int(match[1]), []).append((float(match[2]), float(match[3])))
        if not curves:
            sys.exit(f"{path}: no band-plan lines")
        for code, points in sorted(curves.items()):
            points.sort()
            axis.plot(*zip(*points), color=plt.cm.viridis(code / 15), lw=1)
        axis.axhspan(2400, 2480, color="red", alpha=0.2)
        axis.set_title(corner[1] if corner else path, fontsize=9)
        axis.set_xlabel("vc (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("f (MHz), codes 0 (top) to 15")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description="Plots for the datasheet from signoff run folders.")
    parser.add_argument("--wave", help="wave.txt of a lo run with vrail, a3, b3, lo_p, lo_n")
    parser.add_argument("--startup", help="wave file of a cold enable with vrail, run, a3, b3, lo_p, lo_n")
    parser.add_argument("--bandplan", nargs="*", default=[], help="run.log of bandplan runs")
    parser.add_argument("--out", required=True)
    options = parser.parse_args()
    if options.wave:
        running_lo(options.wave, options.out)
    elif options.startup:
        startup(options.startup, options.out)
    elif options.bandplan:
        tuning(options.bandplan, options.out)
    else:
        parser.error("give --wave, --startup or --bandplan")


if __name__ == "__main__":
    main()
