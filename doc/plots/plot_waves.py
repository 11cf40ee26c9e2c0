#!/usr/bin/env python3
import argparse
import io
import math
import os
import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))

import loop_pm
import model

DUTY_LIMITS = (46, 54)  # %
SKEW_LIMITS = (-8, 8)  # deg
CHANNEL = (2400, 2480)  # MHz
MODEL_CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]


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


def sample_figures(log_path, names):
    """The figures of one sample's run.log, each printed exactly once as a finite number."""
    if not os.path.isfile(log_path):
        sys.exit(f"{log_path}: no run log")
    with open(log_path) as log:
        text = log.read()
    figures = {}
    for name in names:
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(values) != 1:
            sys.exit(f"{log_path}: {name} printed {len(values)} times, once expected")
        try:
            figures[name] = float(values[0])
        except ValueError:
            sys.exit(f"{log_path}: {name} = {values[0]} is not a number")
        if not math.isfinite(figures[name]):
            sys.exit(f"{log_path}: {name} is not finite")
    return figures


def spread_lines(axis, values, color, label):
    """Mean and mean +- 3 sigma of the samples, sigma with n - 1 as the sign-off statistic."""
    mean = values.mean()
    sigma = values.std(ddof=1)
    axis.axhline(mean, color=color, lw=0.8, label=f"{label} mean {mean:.2f}")
    for bound, bound_label in zip((mean - 3 * sigma, mean + 3 * sigma), [f"{label} +- 3 sigma", None]):
        axis.axhline(bound, color=color, lw=0.8, ls="--", label=bound_label)
    return mean - 3 * sigma, mean + 3 * sigma


def limit_band(axis, limits):
    for bound, label in zip(limits, ["limit", None]):
        axis.axhline(bound, color="red", lw=1.2, label=label)
    low, high = limits
    margin = 0.15 * (high - low)
    axis.set_ylim(low - margin, high + margin)


def mismatch(folder, corner, count, output):
    """Duty of both outputs and skew of every mismatch sample of a `lo` run."""
    names = ["duty_p_pct", "duty_n_pct", "skew_deg", "freq_mhz"]
    if not os.path.isdir(folder):
        sys.exit(f"{folder}: no run folder")
    found = sorted(int(match[1]) for match in (re.fullmatch(rf"{corner}_sample_(\d+)", entry)
                                               for entry in os.listdir(folder)) if match)
    if found != list(range(1, count + 1)):
        sys.exit(f"{folder}: {len(found)} samples at {corner}, numbered 1 to {count} expected")
    samples = [sample_figures(os.path.join(folder, f"{corner}_sample_{number}", "run.log"), names)
               for number in range(1, count + 1)]
    index = np.arange(1, count + 1)
    duty_p = np.array([sample["duty_p_pct"] for sample in samples])
    duty_n = np.array([sample["duty_n_pct"] for sample in samples])
    skew = np.array([sample["skew_deg"] for sample in samples])

    figure, (duty_axis, skew_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    duty_axis.plot(index, duty_p, "o", ms=3.5, color="C0", label="lo_p")
    duty_axis.plot(index, duty_n, "s", ms=3.5, color="C1", label="lo_n")
    spans = {"duty_p": spread_lines(duty_axis, duty_p, "C0", "lo_p"),
             "duty_n": spread_lines(duty_axis, duty_n, "C1", "lo_n")}
    limit_band(duty_axis, DUTY_LIMITS)
    duty_axis.set_ylabel("duty (%)")
    duty_axis.legend(loc="upper right", fontsize=7, ncol=4)
    duty_axis.grid(alpha=0.3)

    skew_axis.plot(index, skew, "o", ms=3.5, color="C2", label="skew")
    spans["skew"] = spread_lines(skew_axis, skew, "C2", "skew")
    limit_band(skew_axis, SKEW_LIMITS)
    skew_axis.set_ylabel("skew (deg)")
    skew_axis.set_xlabel(f"mismatch sample at {corner}")
    skew_axis.legend(loc="upper right", fontsize=7, ncol=4)
    skew_axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)

    for name, (low, high) in spans.items():
        print(f"{name} mean +- 3 sigma: {low:.3f} to {high:.3f}")
    frequency = np.array([sample["freq_mhz"] for sample in samples])
    print(f"freq_mhz: {frequency.min():.1f} to {frequency.max():.1f}")


def step_loop(record_path):
    frequency, loop = loop_pm.step_loop(*loop_pm.read_record(record_path))
    margin, crossover = loop_pm.unity_margin(frequency, loop)
    return frequency, loop, margin, crossover


def injection(directory):
    frequency, voltage_run = loop_pm.read_ac(os.path.join(directory, loop_pm.AC_VOLTAGE), "rail_ac")
    frequency_current, current_run = loop_pm.read_ac(os.path.join(directory, loop_pm.AC_CURRENT), "probe_ac")
    if len(frequency) != len(frequency_current) or not np.allclose(frequency, frequency_current, rtol=1e-9):
        raise loop_pm.LoopError("the two ac runs have different frequencies")
    loop = loop_pm.injection_loop(voltage_run, current_run)
    margin, crossover = loop_pm.unity_margin(frequency, loop)
    return frequency, loop, margin, crossover


MIN_MARGIN = 55  # deg, the phase_margin row's limit


def loop_gain(directory, output):
    """Regulator loop gain from the step record and from the double injection of a `loop` run."""
    try:
        step = step_loop(os.path.join(directory, loop_pm.RECORD))
        ac = injection(directory)
    except loop_pm.LoopError as error:
        sys.exit(f"{directory}: {error}")

    # The step estimate is drawn to a tenth of the smoothing rate only. Above it the two smoothed
    # spectra are too small for their ratio to mean anything.
    step_top = 0.1 / loop_pm.SMOOTH
    figure, (magnitude_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    for (frequency, loop, margin, crossover), label, color, top in [
            (step, "step estimate, judges nothing", "C0", step_top),
            (ac, "double injection, the row's figure", "C1", ac[0][-1])]:
        shown = frequency <= top
        frequency = frequency[shown]
        loop = loop[shown]
        phase = np.degrees(np.unwrap(np.angle(loop)))
        phase -= 360 * np.round(phase[0] / 360)
        magnitude_axis.semilogx(frequency, 20 * np.log10(np.abs(loop)), color=color, lw=1,
                                label=f"{label}: {crossover / 1e6:.1f} MHz, PM {margin:.1f} deg")
        phase_axis.semilogx(frequency, phase, color=color, lw=1)
        magnitude_axis.axvline(crossover, color=color, lw=0.8, ls="--")
        phase_axis.axvline(crossover, color=color, lw=0.8, ls="--")
        phase_axis.plot(crossover, margin - 180, "o", color=color, ms=4)
        print(f"{label}: crossover {crossover / 1e6:.3f} MHz, phase margin {margin:.2f} deg")

    magnitude_axis.axhline(0, color="black", lw=0.8)
    magnitude_axis.set_ylabel("|T| (dB)")
    magnitude_axis.legend(loc="lower left", fontsize=7)
    magnitude_axis.grid(alpha=0.3, which="both")
    phase_axis.axhline(-180, color="black", lw=0.8)
    phase_axis.axhline(MIN_MARGIN - 180, color="red", lw=0.8, ls=":", label=f"{MIN_MARGIN} deg margin, the row's limit")
    phase_axis.legend(loc="lower left", fontsize=7)
    phase_axis.set_ylabel("phase of T (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def model_records(path):
    """Frequency of every code and vc from a table of `model.py --records`, as {code: (vc, MHz)}."""
    if not os.path.isfile(path):
        sys.exit(f"{path}: no model table")
    with open(path) as table:
        lines = [line.strip() for line in table if line.strip()]
    if not lines or lines[0] != "code,vc_v,freq_mhz,duty_p_pct,duty_n_pct,skew_deg":
        sys.exit(f"{path}: not a table of model records")
    curves = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            code, vc, frequency = int(fields[0]), float(fields[1]), float(fields[2])
        except (IndexError, ValueError):
            sys.exit(f"{path}:{number}: garbled row")
        if len(fields) != 6 or not (math.isfinite(vc) and math.isfinite(frequency)):
            sys.exit(f"{path}:{number}: garbled row")
        curves.setdefault(code, []).append((vc, frequency))
    if sorted(curves) != list(range(16)) or len({len(points) for points in curves.values()}) != 1:
        sys.exit(f"{path}: every code from 0 to 15 needs the same vc points")
    return {code: np.array(sorted(points)).T for code, points in curves.items()}


def model_at(curves, code, vc):
    vc_grid, frequency = curves[code]
    hits = np.nonzero(np.isclose(vc_grid, vc, atol=1e-6))[0]
    if len(hits) != 1:
        sys.exit(f"no model record at code {code}, vc {vc:.3f} V")
    return frequency[hits[0]]


def fit_points(run_folder):
    """Transistor frequency of the model bench's fit points, from its fit.log, as (code, vc, MHz)."""
    path = os.path.join(run_folder, "fit.log")
    if not os.path.isfile(path):
        sys.exit(f"{path}: no fit log")
    with open(path) as log:
        try:
            measured = model.parse_points(log.read(), model.FIT_POINTS)
        except model.ModelError as error:
            sys.exit(f"{path}: {error}")
    points = []
    for (code, vc), values in zip(model.FIT_POINTS, measured):
        if values is None or values["settled"] != 1:
            sys.exit(f"{path}: code {code} at vc {vc} V did not run or settle")
        points.append((code, vc, values["f2_hz"] / 1e6))
    return points


COMPARED = ("check1", "check2", "edge1", "edge2", "edge3", "edge4")


def check_points(run_folder):
    """Committed set and whole LO at the model bench's check points and band ends, from its command.log."""
    names = [f"{label}_{name}" for label in COMPARED for name in ("code", "vc_v", "committed_mhz", "lo_mhz")]
    figures = sample_figures(os.path.join(run_folder, "command.log"), names)
    return [(int(figures[f"{label}_code"]), figures[f"{label}_vc_v"], figures[f"{label}_committed_mhz"],
             figures[f"{label}_lo_mhz"]) for label in COMPARED]


def bandplan_points(path):
    pattern = re.compile(r"^code=(\d+) vc=([\d.]+) f=([\d.]+)\s*$")
    if not os.path.isfile(path):
        sys.exit(f"{path}: no bandplan log")
    with open(path) as log:
        points = [(int(match[1]), float(match[2]), float(match[3]))
                  for match in map(pattern.match, log) if match]
    if len(points) != 48:
        sys.exit(f"{path}: {len(points)} band-plan lines, 16 codes at 3 vc expected")
    return points


def model_tuning(records_folder, fit_folder, bandplan_log, output):
    """Model f(vc) of every code against the transistor points that the model bench ran at each corner."""
    figure, axes = plt.subplots(1, len(MODEL_CORNERS), sharey=True, figsize=(2.2 * len(MODEL_CORNERS), 3.8))
    for axis, corner in zip(axes, MODEL_CORNERS):
        curves = model_records(os.path.join(records_folder, f"{corner}.csv"))
        for code, (vc, frequency) in sorted(curves.items()):
            axis.plot(vc, frequency, color=plt.cm.viridis(code / 15), lw=0.8)

        run_folder = os.path.join(fit_folder, corner)
        points = fit_points(run_folder)
        errors = [100 * (model_at(curves, code, vc) - f) / f for code, vc, f in points]
        axis.plot([vc for _, vc, _ in points], [f for _, _, f in points], "o", ms=3.5, mfc="none",
                  color="black", label="core, fit points")
        checks = check_points(run_folder)
        axis.plot([vc for _, vc, _, _ in checks], [f for _, _, _, f in checks], "^", ms=4.5, color="red",
                  label="whole LO")
        check_errors = [100 * (m - f) / f for _, _, m, f in checks]
        print(f"{corner}: fit points worst {max(errors, key=abs):+.2f}%, "
              f"whole LO {', '.join(f'{e:+.2f}%' for e in check_errors)}")

        if bandplan_log and corner == "tt":
            band = bandplan_points(bandplan_log)
            axis.plot([vc for _, vc, _ in band], [f for _, _, f in band], "x", ms=3.5, color="C1",
                      label="bandplan bench")
            band_errors = [100 * (model_at(curves, code, vc) - f) / f for code, vc, f in band]
            print(f"{corner}: bandplan points worst {max(band_errors, key=abs):+.2f}%")

        axis.axhspan(*CHANNEL, color="red", alpha=0.2)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vc (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("f (MHz), codes 0 (top) to 15")
    axes[0].legend(loc="lower right", fontsize=6)
    figure.tight_layout()

    # Eighty antialiased curves take about 100 kB as RGBA, so the plot is kept as a palette image.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=90)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(output, optimize=True)


def main():
    parser = argparse.ArgumentParser(description="Plots for the datasheet from signoff run folders.")
    parser.add_argument("--wave", help="wave.txt of a lo run with vrail, a3, b3, lo_p, lo_n")
    parser.add_argument("--startup", help="wave file of a cold enable with vrail, run, a3, b3, lo_p, lo_n")
    parser.add_argument("--bandplan", nargs="*", default=[], help="run.log of bandplan runs")
    parser.add_argument("--mismatch", help="spec/lo folder of a run with mismatch samples")
    parser.add_argument("--corner", default="tt", help="corner of the mismatch samples")
    parser.add_argument("--samples", type=int, default=30, help="number of mismatch samples, every one required")
    parser.add_argument("--loop", help="run folder of a loop run, with loop.txt and both ac records")
    parser.add_argument("--model", help="folder of model.py --records tables, one CORNER.csv a corner")
    parser.add_argument("--fit-runs", help="spec/model folder of a model run at every model corner")
    parser.add_argument("--bandplan-log", help="run.log of a bandplan run at tt, drawn with the model")
    parser.add_argument("--out", required=True)
    options = parser.parse_args()
    if options.wave:
        running_lo(options.wave, options.out)
    elif options.startup:
        startup(options.startup, options.out)
    elif options.bandplan:
        tuning(options.bandplan, options.out)
    elif options.mismatch:
        mismatch(options.mismatch, options.corner, options.samples, options.out)
    elif options.loop:
        loop_gain(options.loop, options.out)
    elif options.model:
        if not options.fit_runs:
            parser.error("--model needs --fit-runs")
        model_tuning(options.model, options.fit_runs, options.bandplan_log, options.out)
    else:
        parser.error("give --wave, --startup, --bandplan, --mismatch, --loop or --model")


if __name__ == "__main__":
    main()
