import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "loop_pm.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("loop_pm", SCRIPT)
loop_pm = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_pm)


# SECOND-ORDER LOOP
# T(s) = w0^2 / (s (s + 2 zeta w0)), so vfb / vref = w0^2 / (s^2 + 2 zeta w0 s + w0^2).

def expected_margin(zeta, f0):
    ratio = math.sqrt(math.sqrt(1 + 4 * zeta**4) - 2 * zeta**2)
    margin = math.degrees(math.atan(2 * zeta / ratio))
    return margin, ratio * f0


def ramp_response(t, zeta, w0):
    sigma = zeta * w0
    wd = w0 * math.sqrt(1 - zeta**2)
    tp = np.maximum(t, 0)
    value = (tp - 2 * zeta / w0
             + np.exp(-sigma * tp) * (2 * zeta / w0 * np.cos(wd * tp)
                                      + (2 * zeta**2 - 1) / wd * np.sin(wd * tp)))
    return np.where(t > 0, value, 0.0)


def step_record(zeta, f0, step=5e-3, rise=100e-12, start=10e-9, span=210e-9,
                ripple=0.0, feedback_sign=1.0, seed=1):
    # Uneven time steps, fine around the edge, as a simulator writes them.
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-12, 40e-12, size=int(2 * span / 20e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.union1d(time[time <= span], start + np.linspace(0, 2 * rise, 41))

    w0 = 2 * math.pi * f0
    edge = np.clip((time - start) / rise, 0, 1)
    vref = 0.9 + step * edge
    response = (ramp_response(time - start, zeta, w0)
                - ramp_response(time - start - rise, zeta, w0)) / rise
    vfb = 0.9 + feedback_sign * step * response

    phase = 2 * math.pi * 4.88e9 * time
    vref = vref + 0.2 * ripple * np.sin(phase)
    vfb = vfb + ripple * np.sin(phase + 0.7)
    return time, vref, vfb


def write_record(path, time, vref, vfb):
    with open(path, "w") as record:
        for row in zip(time, vref, time, vfb):
            record.write("".join(f" {value:.10e} " for value in row) + "\n")
    return path


# KNOWN ANSWERS

@pytest.mark.parametrize("zeta", [0.45, 0.7])
def test_recovers_margin_and_crossover(zeta):
    margin, crossover = expected_margin(zeta, 30e6)
    found_margin, found_crossover = loop_pm.loop_margin(*step_record(zeta, 30e6))
    assert found_margin == pytest.approx(margin, abs=2)
    assert found_crossover == pytest.approx(crossover, rel=0.03)


def test_two_margins_are_told_apart():
    low, _ = loop_pm.loop_margin(*step_record(0.45, 30e6))
    high, _ = loop_pm.loop_margin(*step_record(0.7, 30e6))
    assert expected_margin(0.45, 30e6)[0] < 50 < expected_margin(0.7, 30e6)[0]
    assert low < 50 < high


@pytest.mark.parametrize("f0", [15e6, 30e6])
def test_crossover_follows_the_loop_frequency(f0):
    _, crossover = expected_margin(0.6, f0)
    _, found = loop_pm.loop_margin(*step_record(0.6, f0))
    assert found == pytest.approx(crossover, rel=0.03)


def test_crossover_doubles_with_the_loop():
    _, slow = loop_pm.loop_margin(*step_record(0.6, 15e6))
    _, fast = loop_pm.loop_margin(*step_record(0.6, 30e6))
    assert fast / slow == pytest.approx(2, rel=0.03)


def test_falling_step_gives_the_same_margin():
    margin, crossover = expected_margin(0.6, 30e6)
    found_margin, found_crossover = loop_pm.loop_margin(*step_record(0.6, 30e6, step=-5e-3))
    assert found_margin == pytest.approx(margin, abs=2)
    assert found_crossover == pytest.approx(crossover, rel=0.03)


def test_rail_ripple_is_rejected():
    margin, crossover = expected_margin(0.6, 30e6)
    found_margin, found_crossover = loop_pm.loop_margin(*step_record(0.6, 30e6, ripple=2e-3))
    assert found_margin == pytest.approx(margin, abs=2)
    assert found_crossover == pytest.approx(crossover, rel=0.03)


# REFUSED RECORDS

def test_inverted_feedback_has_no_crossing():
    with pytest.raises(loop_pm.LoopError, match="unity"):
        loop_pm.loop_margin(*step_record(0.6, 30e6, feedback_sign=-1.0))


def test_small_step_fails():
    with pytest.raises(loop_pm.LoopError, match="below"):
        loop_pm.loop_margin(*step_record(0.6, 30e6, step=0.5e-3))


def test_unsettled_record_fails():
    with pytest.raises(loop_pm.LoopError, match="still moves"):
        loop_pm.loop_margin(*step_record(0.05, 30e6, span=60e-9))


def test_missing_record_fails(tmp_path):
    with pytest.raises(loop_pm.LoopError, match="no step record"):
        loop_pm.read_record(tmp_path / "loop.txt")


@pytest.mark.parametrize("case, message", [
    ("loop_garbled.txt", "not a number"),
    ("loop_three_columns.txt", "expected 4 columns"),
    ("loop_short.txt", "rows"),
])
def test_bad_records_fail(case, message):
    with pytest.raises(loop_pm.LoopError, match=message):
        loop_pm.read_record(CASES / case)


def test_mismatched_time_columns_fail(tmp_path):
    time, vref, vfb = step_record(0.6, 30e6)
    path = tmp_path / "loop.txt"
    with open(path, "w") as record:
        for row in zip(time, vref, time * 1.01, vfb):
            record.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    with pytest.raises(loop_pm.LoopError, match="disagree"):
        loop_pm.read_record(path)


def test_short_span_fails(tmp_path):
    time, vref, vfb = step_record(0.6, 30e6)
    keep = time < 15e-9
    path = write_record(tmp_path / "loop.txt", time[keep], vref[keep], vfb[keep])
    with pytest.raises(loop_pm.LoopError, match="spans"):
        loop_pm.read_record(path)


# COMMAND LINE

def run_script(*arguments, directory=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if directory is not None:
        environment["SIGNOFF_DIR"] = str(directory)
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], env=environment,
                          capture_output=True, text=True)


def test_prints_figures_from_the_run_folder(tmp_path):
    write_record(tmp_path / "loop.txt", *step_record(0.7, 30e6))
    write_ac(tmp_path, *two_pole_runs())
    result = run_script(directory=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    margin, crossover = expected_margin(0.7, 30e6)
    ac_margin, ac_crossover = two_pole_margin()
    # The row's figure is the double injection's; the step estimate has its own names.
    assert float(figures["pm_deg"]) == pytest.approx(ac_margin, abs=0.2)
    assert float(figures["crossover_mhz"]) == pytest.approx(ac_crossover / 1e6, rel=0.01)
    assert float(figures["pm_step_deg"]) == pytest.approx(margin, abs=2)
    assert float(figures["crossover_step_mhz"]) == pytest.approx(crossover / 1e6, rel=0.03)
    assert abs(ac_margin - margin) > 10


def test_command_fails_without_a_record(tmp_path):
    result = run_script(directory=tmp_path)
    assert result.returncode != 0
    assert "no step record" in result.stderr
    assert "pm_deg" not in result.stdout


def test_command_fails_on_a_garbled_record():
    result = run_script(str(CASES / "loop_garbled.txt"))
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


# DOUBLE INJECTION
# A unilateral loop: the regulator's transconductance G drives the rail admittance Yo, and the sense
# line loads the rail with Ys, so T = G / (Yo + Ys). The two runs are written as the deck writes them.

def two_pole_runs(g=1e-3, ro=10e3, co=10e-12, rs=5e3, cs=1e-12, pole=50e6):
    frequency = np.logspace(4, 10, 121)
    s = 2j * np.pi * frequency
    gain = g / (1 + s / (2 * np.pi * pole))
    yo, ys = 1 / ro + s * co, 1 / rs + s * cs
    total = gain + yo + ys
    return frequency, -(gain + ys) / total, ys / total


def two_pole_margin(g=1e-3, ro=10e3, co=10e-12, rs=5e3, cs=1e-12, pole=50e6):
    frequency = np.logspace(4, 10, 200001)
    s = 2j * np.pi * frequency
    loop = g / (1 + s / (2 * np.pi * pole)) / (1 / ro + s * co + 1 / rs + s * cs)
    crossing = np.nonzero(np.abs(loop) <= 1)[0][0]
    return 180 + math.degrees(np.angle(loop[crossing])), frequency[crossing]


def write_ac(directory, frequency, voltage_run, current_run, voltage_name="rail_ac", current_name="probe_ac"):
    for name, values, column in ((loop_pm.AC_VOLTAGE, voltage_run, voltage_name),
                                 (loop_pm.AC_CURRENT, current_run, current_name)):
        with open(directory / name, "w") as record:
            record.write(f" frequency {column} {column}\n")
            for f, v in zip(frequency, values):
                record.write(f" {f:.8e} {v.real:.8e} {v.imag:.8e}\n")


def test_injection_recovers_the_loop_gain():
    frequency, voltage_run, current_run = two_pole_runs()
    s = 2j * np.pi * frequency
    exact = 1e-3 / (1 + s / (2 * np.pi * 50e6)) / (1 / 10e3 + s * 10e-12 + 1 / 5e3 + s * 1e-12)
    assert np.allclose(loop_pm.injection_loop(voltage_run, current_run), exact, rtol=1e-9)


@pytest.mark.parametrize("pole", [20e6, 200e6])
def test_ac_margin_known_answer(tmp_path, pole):
    write_ac(tmp_path, *two_pole_runs(pole=pole))
    margin, crossover = loop_pm.ac_margin(tmp_path)
    expected_margin_deg, expected_crossover = two_pole_margin(pole=pole)
    assert margin == pytest.approx(expected_margin_deg, abs=0.2)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)


def test_ac_runs_swapped_fail(tmp_path):
    frequency, voltage_run, current_run = two_pole_runs()
    write_ac(tmp_path, frequency, current_run, voltage_run, voltage_name="probe_ac", current_name="rail_ac")
    with pytest.raises(loop_pm.LoopError, match="columns"):
        loop_pm.ac_margin(tmp_path)


def test_ac_probe_sign_flipped_fails_or_differs(tmp_path):
    frequency, voltage_run, current_run = two_pole_runs()
    write_ac(tmp_path, frequency, voltage_run, -current_run)
    try:
        margin, _ = loop_pm.ac_margin(tmp_path)
    except loop_pm.LoopError:
        return
    assert abs(margin - two_pole_margin()[0]) > 5


def test_missing_ac_record_fails(tmp_path):
    frequency, voltage_run, current_run = two_pole_runs()
    write_ac(tmp_path, frequency, voltage_run, current_run)
    os.remove(tmp_path / loop_pm.AC_CURRENT)
    with pytest.raises(loop_pm.LoopError, match="no ac record"):
        loop_pm.ac_margin(tmp_path)


def test_garbled_ac_record_fails(tmp_path):
    frequency, voltage_run, current_run = two_pole_runs()
    write_ac(tmp_path, frequency, voltage_run, current_run)
    path = tmp_path / loop_pm.AC_VOLTAGE
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(loop_pm.LoopError, match="not a number"):
        loop_pm.ac_margin(tmp_path)


def test_ac_record_with_wrong_columns_fails(tmp_path):
    write_ac(tmp_path, *two_pole_runs(), voltage_name="other")
    with pytest.raises(loop_pm.LoopError, match="columns"):
        loop_pm.ac_margin(tmp_path)


def test_command_fails_without_the_ac_records(tmp_path):
    write_record(tmp_path / "loop.txt", *step_record(0.7, 30e6))
    result = run_script(directory=tmp_path)
    assert result.returncode == 1
    assert "no ac record" in result.stderr


# The probe's sources and signs as the deck uses them, on a toy regulator in ngspice.
TOY = """* double injection on a toy regulator
.subckt toy_reg out sense
gforward out 0 sense 0 1m
ro out 0 10k
co out 0 10p
rs sense 0 5k
cs sense 0 1p
.ends
.subckt toy_top
xreg vrail sense toy_reg
vprobe sense vrail dc 0 ac 0
iprobe 0 vrail dc 0 ac 0
.ends
xdut toy_top
.control
set wr_singlescale
set wr_vecnames
alter @v.xdut.vprobe[acmag] = 1
ac dec 20 10k 10g
let rail_ac = v(xdut.vrail)
wrdata loop_ac_voltage.txt rail_ac
alter @v.xdut.vprobe[acmag] = 0
alter @i.xdut.iprobe[acmag] = 1
ac dec 20 10k 10g
let probe_ac = -i(v.xdut.vprobe)
wrdata loop_ac_current.txt probe_ac
.endc
.end
"""


@pytest.mark.skipif(subprocess.run(["which", "ngspice"], capture_output=True).returncode != 0,
                    reason="ngspice is not installed")
def test_probe_signs_in_ngspice(tmp_path):
    (tmp_path / "toy.sp").write_text(TOY)
    completed = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert completed.returncode == 0, completed.stdout[-400:]
    frequency, voltage_run = loop_pm.read_ac(str(tmp_path / loop_pm.AC_VOLTAGE), "rail_ac")
    _, current_run = loop_pm.read_ac(str(tmp_path / loop_pm.AC_CURRENT), "probe_ac")
    s = 2j * np.pi * frequency
    exact = 1e-3 / (1 / 10e3 + s * 10e-12 + 1 / 5e3 + s * 1e-12)
    assert np.allclose(loop_pm.injection_loop(voltage_run, current_run), exact, rtol=1e-6)
