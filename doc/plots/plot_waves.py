#!/usr/bin/env python3
import argparse
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def running_lo(wave_path, output):
    """Rail, ring outputs and buffer outputs over the last three periods of a `lo` run."""
    data = np.loadtxt(wave_path, skiprows=1)
    if data.ndim != 2 or data.shape[1] < 6:
        sys.exit(f"{wave_path}: expected time, vrail, a3, b3, lo_p, lo_n")
    time, rail, a3, b3, lo_p, lo_n = data[:, :6].T
    window = time > time[-1] - 1.25e-9
    t_ps = (time[window] - time[window][0]) * 1e12

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.2))
    axes[0].plot(t_ps, rail[window] * 1e3)
    axes[0].set_ylabel("vrail (mV)")
    axes[1].plot(t_ps, a3[window], label="a3")
    axes[1].plot(t_ps, b3[window], label="b3")
    axes[1].set_ylabel("ring (V)")
    axes[1].legend(loc="upper right", fontsize=8)
    axes[2].plot(t_ps, lo_p[window], label="lo_p")
    axes[2].plot(t_ps, lo_n[window], label="lo_n")
    axes[2].set_ylabel("mixer gates (V)")
    axes[2].set_xlabel("time (ps)")
    axes[2].legend(loc="upper right", fontsize=8)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def startup(wave_path, output):
    """Rail, run, ring outputs and buffer outputs from a cold enable."""
    data = np.loadtxt(wave_path, skiprows=1)
    if data.ndim != 2 or data.shape[1] < 7:
        sys.exit(f"{wave_path}: expected time, vrail, run, a3, b3, lo_p, lo_n")
    time, rail, run, a3, b3, lo_p, lo_n = data[:, :7].T
    t_ns = time * 1e9

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.2))
    axes[0].plot(t_ns, rail, label="vrail")
    axes[0].plot(t_ns, run, label="run")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="lower right", fontsize=8)
    axes[1].plot(t_ns, a3, lw=0.6, label="a3")
    axes[1].plot(t_ns, b3, lw=0.6, label="b3")
    axes[1].set_ylabel("ring (V)")
    axes[1].legend(loc="lower right", fontsize=8)
    axes[2].plot(t_ns, lo_p, lw=0.6, label="lo_p")
    axes[2].plot(t_ns, lo_n, lw=0.6, label="lo_n")
    axes[2].set_ylabel("mixer gates (V)")
    axes[2].set_xlabel("time (ns), en rises at 5 ns")
    axes[2].legend(loc="lower right", fontsize=8)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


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
