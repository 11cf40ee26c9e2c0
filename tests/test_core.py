import math
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import core  # noqa: E402
from core import CoreError  # noqa: E402


def sine(freq_hz, periods, steps=100, rail=core.RAIL_V, duty=None):
    """Samples of a rail-to-rail wave; with duty set, a clipped wave high for that share of each period."""
    step = 1 / freq_hz / steps
    times, values = [], []
    for k in range(periods * steps + 1):
        t = k * step
        x = math.sin(2 * math.pi * freq_hz * t)
        if duty is not None:
            x = max(-1.0, min(1.0, 4 * (x - math.cos(math.pi * duty))))
        times.append(t)
        values.append(rail / 2 * (1 + x))
    return times, values


# WAVEFORM MEASUREMENTS

def test_rising_crossings_known_answer():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 1.0, 0.0, 0.2, 1.0, 0.0]
    # falling edges are not counted
    assert core.rising_crossings(times, values, 0.5) == [pytest.approx(0.5), pytest.approx(3.375)]


@pytest.mark.parametrize("duty", [None, 0.3, 0.7])
def test_window_frequencies_known_answer(duty):
    times, values = sine(2.44e9, 40, duty=duty)
    first, second = core.window_frequencies(times, values, core.RAIL_V / 2, 20, 8)
    assert first / 1e6 == pytest.approx(2440.0, abs=0.05)
    assert second / 1e6 == pytest.approx(2440.0, abs=0.05)


def test_window_frequencies_too_few_edges():
    times, values = sine(2.44e9, 30)
    with pytest.raises(CoreError, match="rising crossings"):
        core.window_frequencies(times, values, core.RAIL_V / 2, 20, 8)


@pytest.mark.parametrize("first, second", [(2440.0e6, 2442.0e6), (2442.0e6, 2440.0e6)])
def test_unsettled_frequency_fails(first, second):
    with pytest.raises(CoreError, match="not settled"):
        core.settled_frequency(first, second)


def test_settled_frequency_is_the_second_window():
    assert core.settled_frequency(2440.0e6, 2440.6e6) == 2440.6e6
    assert core.settled_frequency(2440.6e6, 2440.0e6) == 2440.0e6


def test_running():
    times, values = sine(2.44e9, 20)
    assert core.running(times, values)
    assert not core.running(times, [core.RAIL_V / 2] * len(times))
    assert not core.running(times, [core.RAIL_V / 2 + 0.2 * (v - core.RAIL_V / 2) for v in values])
    # a ring that stops half way
    stopped = [v if t < times[-1] / 3 else core.RAIL_V for t, v in zip(times, values)]
    assert not core.running(times, stopped)


def test_parse_wrdata():
    times, values = core.parse_wrdata("time v(a3)\n0 0.1\n1e-12 0.2\n2e-12 0.4\n")
    assert times == [0.0, 1e-12, 2e-12]
    assert values == [0.1, 0.2, 0.4]


@pytest.mark.parametrize("case, message", [
    ("core_wave_garbled.txt", "not numeric"),
    ("core_wave_other.txt", "columns"),
    ("core_wave_backwards.txt", "not increasing"),
])
def test_bad_waveform_fails(case, message):
    with pytest.raises(CoreError, match=message):
        core.parse_wrdata((CASES / case).read_text())


@pytest.mark.parametrize("text", ["", "time v(a3)\n0 0.1\n", "time v(a3)\n0 0.1\n1e-12\n2e-12 0.3\n",
                                  "time v(a3)\n0 0.1\n1e-12 nan\n2e-12 0.3\n"])
def test_short_or_broken_waveform_fails(text):
    with pytest.raises(CoreError):
        core.parse_wrdata(text)


# WHOLE BENCH ON A FAKE SIMULATOR

def run_bench(tmp_path, mode):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD="1.8", CORE_FAKE_MODE=mode)
    fake = f"{sys.executable} {CASES / 'core_fake_ngspice.py'}"
    return subprocess.run([sys.executable, str(ROOT / "benches" / "core.py"), "--ngspice", fake],
                          env=environment, capture_output=True, text=True, timeout=300)


def figures(stdout):
    return dict((name.strip(), float(value)) for name, value in
                (line.split("=") for line in stdout.splitlines() if "=" in line))


def test_bench_known_answer(tmp_path):
    # Codes 3 to 5 span 2445 to 2775, 2385 to 2715 and 2325 to 2655 MHz over vc 0.1 to 1.2 V.
    completed = run_bench(tmp_path, "good")
    assert completed.returncode == 0, completed.stderr
    values = figures(completed.stdout)
    assert values["searched_code"] == 4
    assert values["cover_code"] == 5
    assert values["cover_margin_mhz"] == pytest.approx(75.0, abs=0.2)
    assert values["code3_f_vc_min_mhz"] == pytest.approx(2445.0, abs=0.2)
    assert values["code5_f_vc_max_mhz"] == pytest.approx(2655.0, abs=0.2)


def test_bench_prints_a_failing_figure_for_a_dead_ring(tmp_path):
    completed = run_bench(tmp_path, "dead")
    assert completed.returncode == 0, completed.stderr
    values = figures(completed.stdout)
    assert values["cover_margin_mhz"] == pytest.approx(-2480.0)
    assert values["code0_f_vc_max_mhz"] == 0.0


@pytest.mark.parametrize("mode", ["drift", "garbled", "missing", "error"])
def test_bench_fails_when_it_cannot_measure(tmp_path, mode):
    completed = run_bench(tmp_path, mode)
    assert completed.returncode != 0
    assert "cover_margin_mhz" not in completed.stdout


def test_bench_needs_its_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    completed = subprocess.run([sys.executable, str(ROOT / "benches" / "core.py")], env=environment,
                               capture_output=True, text=True, timeout=60)
    assert completed.returncode == 2
    assert "environment" in completed.stderr
