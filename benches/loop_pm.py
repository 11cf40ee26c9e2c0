#!/usr/bin/env python3
import math
import os
import sys

import numpy as np

RECORD = "loop.txt"
MIN_ROWS = 200
MIN_SPAN = 20e-9  # s
MIN_STEP = 1e-3  # V at the OTA's reference input
SMOOTH = 1e-9  # s, boxcar length, applied twice
MAX_POINTS = 1 << 20
PAD = 8
SETTLE_TOLERANCE = 0.05  # of the feedback step


class LoopError(Exception):
    pass


def read_record(path):
    if not os.path.isfile(path):
        raise LoopError(f"no step record at {path}")

    rows = []
    with open(path) as record:
        for number, line in enumerate(record, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 4:
                raise LoopError(f"{path}:{number}: expected 4 columns, found {len(fields)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise LoopError(f"{path}:{number}: not a number in {line.strip()!r}") from None

    if len(rows) < MIN_ROWS:
        raise LoopError(f"{path}: {len(rows)} rows, at least {MIN_ROWS} needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: record holds a value that is not finite")

    time, vref, time_fb, vfb = data.T
    if not np.allclose(time, time_fb, rtol=1e-9, atol=1e-15):
        raise LoopError(f"{path}: the two time columns disagree")
    if np.any(np.diff(time) <= 0):
        raise LoopError(f"{path}: time does not increase")
    if time[-1] - time[0] < MIN_SPAN:
        raise LoopError(f"{path}: record spans {(time[-1] - time[0]) * 1e9:.3g} ns, "
                        f"at least {MIN_SPAN * 1e9:.3g} ns needed")
    return time, vref, vfb


def smooth(values, width):
    # Both records get the same filter, so it cancels in the closed-loop ratio.
    kernel = np.ones(width) / width
    for _ in range(2):
        values = np.convolve(values, kernel, mode="valid")
    return values


def window_mean(time, values, start, stop):
    span = time[-1] - time[0]
    chosen = (time >= time[0] + start * span) & (time <= time[0] + stop * span)
    return values[chosen].mean()


def loop_margin(time, vref, vfb):
    return unity_margin(*step_loop(time, vref, vfb))


def step_loop(time, vref, vfb):
    """Frequencies and loop gain T = H / (1 - H) from the closed loop H of a settled step record."""
    # STEP SIZE AND SETTLING
    vref_step = window_mean(time, vref, 0.9, 1.0) - window_mean(time, vref, 0.0, 0.02)
    vfb_step = window_mean(time, vfb, 0.9, 1.0) - window_mean(time, vfb, 0.0, 0.02)
    if abs(vref_step) < MIN_STEP:
        raise LoopError(f"reference step of {vref_step * 1e3:.3g} mV is below "
                        f"{MIN_STEP * 1e3:.3g} mV")
    drift = window_mean(time, vfb, 0.9, 1.0) - window_mean(time, vfb, 0.8, 0.9)
    if abs(drift) > SETTLE_TOLERANCE * max(abs(vfb_step), abs(vref_step)):
        raise LoopError("feedback still moves at the end of the record")

    # UNIFORM RESAMPLE
    step = max(SMOOTH / 200, (time[-1] - time[0]) / MAX_POINTS)
    grid = np.arange(time[0], time[-1], step)
    width = int(round(SMOOTH / step))
    vref_grid = smooth(np.interp(grid, time, vref), width)
    vfb_grid = smooth(np.interp(grid, time, vfb), width)

    # CLOSED AND OPEN LOOP
    size = 1 << int(math.ceil(math.log2(PAD * len(vref_grid))))
    vref_spectrum = np.fft.rfft(np.diff(vref_grid), size)
    vfb_spectrum = np.fft.rfft(np.diff(vfb_grid), size)
    frequency = np.fft.rfftfreq(size, step)
    closed = vfb_spectrum[1:] / vref_spectrum[1:]
    frequency = frequency[1:]
    with np.errstate(divide="ignore", invalid="ignore"):
        loop = closed / (1 - closed)
    return frequency, loop


def unity_margin(frequency, loop):
    """Phase margin and crossover of a loop gain that starts above unity, from its first unity crossing."""
    magnitude = np.abs(loop)
    if not magnitude[0] > 1:
        raise LoopError("loop gain is below unity at the lowest frequency")
    below = np.nonzero(~(magnitude > 1))[0]
    if len(below) == 0:
        raise LoopError("loop gain never falls to unity")
    high = below[0]
    low = high - 1
    if not np.isfinite(magnitude[high]) or magnitude[high] == 0:
        raise LoopError("loop gain is undefined at its unity crossing")

    phase = np.unwrap(np.angle(loop[:high + 1]))
    share = math.log(magnitude[low]) / (math.log(magnitude[low]) - math.log(magnitude[high]))
    crossover = math.exp(math.log(frequency[low])
                         + share * (math.log(frequency[high]) - math.log(frequency[low])))
    crossing_phase = phase[low] + share * (phase[high] - phase[low])
    margin = 180 + math.degrees(crossing_phase)
    return margin, crossover


# DOUBLE INJECTION
# Run one drives a series source from the rail (o) to the sense line (s), run two a current into
# the rail. With A the rail voltage of run one and D the probe current from o to s of run two,
# Tv = -A / (A + 1), Ti = (1 - D) / D and T = (Tv Ti - 1) / (Tv + Ti + 2).

AC_VOLTAGE = "loop_ac_voltage.txt"
AC_CURRENT = "loop_ac_current.txt"
MIN_AC_POINTS = 20


def read_ac(path, name):
    if not os.path.isfile(path):
        raise LoopError(f"no ac record at {path}")
    with open(path) as record:
        lines = [line.split() for line in record if line.strip()]
    if not lines or lines[0][:1] != ["frequency"] or lines[0][1:] != [name, name]:
        raise LoopError(f"{path}: expected the columns frequency, {name}, {name}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 3:
            raise LoopError(f"{path}:{number}: expected 3 columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise LoopError(f"{path}:{number}: not a number") from None
    if len(rows) < MIN_AC_POINTS:
        raise LoopError(f"{path}: {len(rows)} points, at least {MIN_AC_POINTS} needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: record holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise LoopError(f"{path}: frequency does not increase")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def injection_loop(voltage_run, current_run):
    with np.errstate(divide="ignore", invalid="ignore"):
        t_voltage = -voltage_run / (voltage_run + 1)
        t_current = (1 - current_run) / current_run
        return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def ac_margin(directory):
    frequency, voltage_run = read_ac(os.path.join(directory, AC_VOLTAGE), "rail_ac")
    frequency_current, current_run = read_ac(os.path.join(directory, AC_CURRENT), "probe_ac")
    if len(frequency) != len(frequency_current) or not np.allclose(frequency, frequency_current, rtol=1e-9):
        raise LoopError("the two ac runs have different frequencies")
    return unity_margin(frequency, injection_loop(voltage_run, current_run))


def main(argv):
    if len(argv) > 2:
        print("usage: loop_pm.py [record]", file=sys.stderr)
        return 2
    if len(argv) == 2:
        path = argv[1]
    elif "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], RECORD)
    else:
        print("loop_pm: give a record or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        margin, crossover = loop_margin(*read_record(path))
        ac_pm, ac_crossover = ac_margin(os.path.dirname(os.path.abspath(path)))
    except LoopError as error:
        print(f"loop_pm: {error}", file=sys.stderr)
        return 1

    # The row's figure is the loop broken at the sense line by double injection. The step
    # estimate is printed beside it under its own name and judges nothing.
    print(f"pm_deg = {ac_pm:.2f}")
    print(f"crossover_mhz = {ac_crossover / 1e6:.3f}")
    print(f"pm_step_deg = {margin:.2f}")
    print(f"crossover_step_mhz = {crossover / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
