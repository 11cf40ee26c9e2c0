import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import channel  # noqa: E402
from channel import ChannelError, Measurement  # noqa: E402


def square_wave(period, duty, high, stop, step, delay=0.0, edge=20e-12):
    """Trapezoid wave sampled at a step that is not a divisor of the period."""
    times, values = [], []
    t = 0.0
    while t <= stop:
        phase = (t - delay) % period
        if phase < edge:
            value = high * phase / edge
        elif phase < duty * period:
            value = high
        elif phase < duty * period + edge:
            value = high * (1 - (phase - duty * period) / edge)
        else:
            value = 0.0
        times.append(t)
        values.append(value)
        t += step
    return times, values


def linear_table(base=3000.0, step=60.0, gain=400.0, push=20.0, swing_p=1.0, swing_n=1.0):
    runs = []

    def simulate(code, vc, vdd):
        runs.append((code, vc, vdd))
        freq = base - step * code + gain * (vc - channel.VC_SEARCH) + push * (vdd - 1.8)
        return Measurement(freq, swing_p * vdd, swing_n * vdd)

    simulate.runs = runs
    return simulate


# WAVEFORM

def test_frequency_of_square_wave():
    times, values = square_wave(400e-12, 0.5, 1.8, 12e-9, 3.7e-12)
    freq, first, last = channel.measure_window(times, values, 0.9, 2e-9, 10)
    assert freq == pytest.approx(2.5e9, rel=1e-4)
    assert last - first == pytest.approx(4e-9, rel=1e-4)


def test_rising_edges_not_falling():
    # a 30% duty wave delayed by 100 ps rises at 100 ps + k 400 ps and falls 120 ps later
    times, values = square_wave(400e-12, 0.3, 1.8, 5e-9, 1e-12, delay=100e-12)
    crossings = channel.rising_crossings(times, values, 0.9)
    assert crossings[0] == pytest.approx(110e-12, abs=0.5e-12)
    assert crossings[1] - crossings[0] == pytest.approx(400e-12, abs=0.5e-12)
    freq, first, _ = channel.measure_window(times, values, 0.9, 1e-9, 5)
    assert first == pytest.approx(1.31e-9, abs=0.5e-12)
    assert freq == pytest.approx(2.5e9, rel=1e-4)


def test_too_few_periods_fail():
    times, values = square_wave(400e-12, 0.5, 1.8, 5e-9, 2e-12)
    with pytest.raises(ChannelError):
        channel.measure_window(times, values, 0.9, 2e-9, 10)


def test_flat_wave_fails():
    times = [k * 1e-12 for k in range(1000)]
    with pytest.raises(ChannelError):
        channel.measure_window(times, [1.8] * 1000, 0.9, 0.0, 10)


def test_peak_to_peak_window():
    times, values = square_wave(400e-12, 0.5, 1.8, 4e-9, 2e-12)
    assert channel.peak_to_peak(times, values, 1e-9, 2e-9) == pytest.approx(1.8)
    with pytest.raises(ChannelError):
        channel.peak_to_peak(times, values, 5e-9, 6e-9)


def test_swing_takes_smaller_output():
    assert channel.swing_pct(1.70, 1.62, 1.8) == pytest.approx(90.0)
    assert channel.swing_pct(1.62, 1.70, 1.8) == pytest.approx(90.0)


# NGSPICE OUTPUT

def test_parse_wrdata():
    text = " time v(lo_p) v(lo_n)\n 0 0.1 1.7\n 1e-12 0.2 1.6\n 2e-12 0.3 1.5\n"
    waves = channel.parse_wrdata(text, ["v(lo_p)", "v(lo_n)"])
    assert waves["time"] == [0.0, 1e-12, 2e-12]
    assert waves["v(lo_p)"] == [0.1, 0.2, 0.3]
    assert waves["v(lo_n)"] == [1.7, 1.6, 1.5]


@pytest.mark.parametrize("case", [
    "channel_empty.txt", "channel_garbled.txt", "channel_short_row.txt", "channel_nan.txt",
    "channel_one_column.txt",
])
def test_bad_wrdata_fails(case):
    with pytest.raises(ChannelError):
        channel.parse_wrdata((CASES / case).read_text(), ["v(lo_p)", "v(lo_n)"])


def test_time_must_increase():
    text = " time v(lo_p) v(lo_n)\n 0 0.1 1.7\n 2e-12 0.2 1.6\n 1e-12 0.3 1.5\n"
    with pytest.raises(ChannelError):
        channel.parse_wrdata(text, ["v(lo_p)", "v(lo_n)"])


def test_log_errors():
    with pytest.raises(ChannelError, match="Timestep too small"):
        channel.check_log((CASES / "channel_timestep.log").read_text())
    with pytest.raises(ChannelError):
        channel.check_log("Circuit: x\nError: no such vector v(lo_p)\n")
    channel.check_log("Circuit: x\nNo. of Data Rows : 2008\n")


# TUNING ARITHMETIC

def test_search_step_keeps_bit_at_or_above_target():
    assert channel.search_step(0b0100, 1, 2450.0) == 0b0110
    assert channel.search_step(0b0100, 1, 2440.0) == 0b0110
    assert channel.search_step(0b0100, 1, 2430.0) == 0b0100


def test_nearer_code_both_orders():
    assert channel.nearer_code(1, 2650.0, 2, 2430.0) == 2
    assert channel.nearer_code(2, 2430.0, 1, 2650.0) == 2
    assert channel.nearer_code(5, 2445.0, 6, 2420.0) == 5


def test_kvco_and_sign():
    assert channel.kvco(2430.0, 2450.0) == pytest.approx(400.0)
    assert channel.kvco(2450.0, 2430.0) == pytest.approx(-400.0)


def test_secant_step():
    assert channel.secant_step(0.1, 2300.0, 1.2, 2740.0) == pytest.approx(0.45)


def test_push_supplies():
    assert channel.push_supplies(1.62) == (1.62, 1.67)
    assert channel.push_supplies(1.8) == (1.75, 1.85)
    assert channel.push_supplies(1.98) == (1.93, 1.98)
    with pytest.raises(ChannelError):
        channel.push_supplies(2.1)


def test_pushing_magnitude():
    assert channel.pushing(2440.0, 2441.0, 1.75, 1.85) == pytest.approx(10.0)
    assert channel.pushing(2441.0, 2440.0, 1.75, 1.85) == pytest.approx(10.0)


def test_code_margin():
    # short at the top: 2470 - 2480 = -10, then 2400 - 2300 = 100
    assert channel.code_margin(2300.0, 2470.0) == pytest.approx(-10.0)
    assert channel.code_margin(2380.0, 2600.0) == pytest.approx(20.0)


def test_cover_margin_picks_best_in_both_orders():
    low_best = {4: (2300.0, 2560.0), 5: (2250.0, 2500.0)}
    high_best = {4: (2350.0, 2500.0), 5: (2250.0, 2560.0)}
    assert channel.cover_margin(low_best) == (4, 80.0)
    assert channel.cover_margin(high_best) == (5, 80.0)
    assert channel.cover_margin(dict(reversed(list(low_best.items())))) == (4, 80.0)


def test_cover_margin_negative_when_none_covers():
    assert channel.cover_margin({3: (2420.0, 2600.0), 4: (2300.0, 2450.0)}) == (3, -20.0)
    with pytest.raises(ChannelError):
        channel.cover_margin({})


# TUNING SEQUENCE

def test_tune_linear_table():
    # 3000 - 60 code + 400 (vc - 0.35) + 20 (vdd - 1.8) MHz: the search ends at code 9 (2460 MHz),
    # and code 10 covers the channel best, reaching 2440 MHz at 0.45 V
    simulate = linear_table(swing_p=0.97, swing_n=0.93)
    assert channel.band_search(channel.Memo(linear_table()), 1.8) == 9
    result = channel.tune(simulate, 1.8)
    assert result.code == 10
    assert result.vc_v == pytest.approx(0.45, abs=1e-4)
    assert result.freq_mhz == pytest.approx(2440.0, abs=channel.VC_TOLERANCE_MHZ)
    assert result.kvco_mhz_per_v == pytest.approx(400.0)
    assert result.pushing_mhz_per_v == pytest.approx(20.0)
    assert result.swing_pct == pytest.approx(93.0)

    # code 8: 2420..2860, code 9: 2360..2800, code 10: 2300..2740
    assert result.coverage == {
        8: pytest.approx((2420.0, 2860.0)), 9: pytest.approx((2360.0, 2800.0)), 10: pytest.approx((2300.0, 2740.0))}
    assert result.cover_code == 10
    assert result.cover_margin_mhz == pytest.approx(100.0)
    assert 12 <= len(simulate.runs) <= 17
    assert len(set(simulate.runs)) == len(simulate.runs)


def test_tune_pushing_at_low_supply():
    simulate = linear_table(push=-25.0)
    result = channel.tune(simulate, 1.62)
    assert result.pushing_mhz_per_v == pytest.approx(25.0)
    assert {vdd for _, _, vdd in simulate.runs} == {1.62, 1.67}


def test_pushing_comes_from_settled_runs():
    quick = linear_table(push=80.0)
    settled = linear_table(push=-12.0)
    result = channel.tune(quick, 1.8, settled=settled)
    assert result.pushing_mhz_per_v == pytest.approx(12.0)
    assert {vdd for _, _, vdd in settled.runs} == {1.75, 1.85}
    assert all(vdd == 1.8 for _, _, vdd in quick.runs)


def test_search_keeps_nearer_neighbour():
    # code 1 gives 2650 and code 2 gives 2430 at the search voltage, so the bit search stops at 1
    simulate = linear_table(base=2870.0, step=220.0, gain=300.0)
    assert channel.band_search(channel.Memo(simulate), 1.8) == 2
    result = channel.tune(linear_table(base=2870.0, step=220.0, gain=300.0), 1.8)
    assert result.code == 2
    assert result.vc_v == pytest.approx(channel.VC_SEARCH + 10 / 300, abs=1e-4)
    assert result.kvco_mhz_per_v == pytest.approx(300.0)


def test_search_keeps_lower_code_when_nearer():
    # code 1 gives 2445 and code 2 gives 2400
    simulate = linear_table(base=2490.0, step=45.0)
    assert channel.band_search(channel.Memo(simulate), 1.8) == 1


def test_unreachable_code_moves_to_neighbour():
    # code 6 is nearest at the search voltage but its tuning saturates at 2436 MHz. Codes 5 and 7
    # both reach the target, and code 7 (2285 to 2725 MHz) covers the channel better than code 5.
    def simulate(code, vc, vdd):
        freq = 2700.0 - 45.0 * code + 400.0 * (vc - channel.VC_SEARCH)
        if code == 6:
            freq = min(freq, 2436.0)
        return Measurement(freq, vdd, vdd)

    result = channel.tune(simulate, 1.8)
    assert result.code == 7
    assert result.freq_mhz == pytest.approx(2440.0, abs=channel.VC_TOLERANCE_MHZ)
    assert result.vc_v == pytest.approx(channel.VC_SEARCH + 55 / 400, abs=1e-3)


@pytest.mark.parametrize("first, second", [((2300.0, 2700.0), (2380.0, 2560.0)), ((2380.0, 2560.0), (2300.0, 2700.0))])
def test_tuning_code_takes_best_margin_in_both_orders(first, second):
    coverage = {4: first, 5: second}
    best = 4 if first == (2300.0, 2700.0) else 5
    assert channel.tuning_code(coverage, 4) == best
    assert channel.tuning_code(coverage, 5) == best


def test_tuning_code_skips_code_that_misses_target():
    # code 3 has the larger margin on paper but stops below 2440 MHz
    assert channel.tuning_code({3: (2100.0, 2430.0), 4: (2390.0, 2470.0)}, 3) == 4


def steep(vc):
    return 2200.0 + 480.0 * (vc / 1.2) ** 5


@pytest.mark.parametrize("curve, answer", [
    (steep, 1.2 * 0.5 ** 0.2),
    (lambda vc: 4880.0 - steep(1.3 - vc), 1.3 - 1.2 * 0.5 ** 0.2),
])
def test_solve_vc_on_curved_tuning(curve, answer):
    # plain regula falsi creeps from one end on these curves and misses the tolerance in four runs
    runs = []

    def simulate(code, vc, vdd):
        runs.append(vc)
        return Measurement(curve(vc), vdd, vdd)

    measure = channel.Memo(simulate)
    known = {vc: measure(0, vc, 1.8).freq_mhz for vc in (channel.VC_MIN, 0.65, channel.VC_MAX)}
    vc = channel.solve_vc(measure, 0, 1.8, known)
    assert abs(measure(0, vc, 1.8).freq_mhz - 2440.0) <= channel.VC_TOLERANCE_MHZ
    assert vc == pytest.approx(answer, abs=2e-3)
    assert len(runs) - 3 <= channel.VC_RUNS


def test_solve_vc_without_bracket_fails():
    measure = channel.Memo(lambda code, vc, vdd: Measurement(2300.0 + 100.0 * vc, vdd, vdd))
    with pytest.raises(ChannelError):
        channel.solve_vc(measure, 0, 1.8, {0.1: 2310.0, 1.2: 2420.0})


def test_channel_out_of_reach_fails():
    def simulate(code, vc, vdd):
        return Measurement(2000.0 - 10.0 * code + 100.0 * vc, vdd, vdd)

    with pytest.raises(channel.OutOfReach) as caught:
        channel.tune(simulate, 1.8)
    # code 0 spans 2010 to 2120 MHz and code 1 2000 to 2110 MHz
    assert channel.cover_margin(caught.value.coverage) == (0, pytest.approx(-360.0))


# WHOLE SCRIPT

def run_script(tmp_path, mode, extra_environment=None):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    cells = tmp_path / "top"
    cells.mkdir(exist_ok=True)
    (cells / "cobring_core.spice").write_text("* core\n")
    (cells / "cobring_lo.spice").write_text("* top\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD="1.8", SIGNOFF_CORNER="tt",
                       CHANNEL_FAKE_MODE=mode)
    environment.update(extra_environment or {})
    fake = f"{sys.executable} {CASES / 'channel_fake_ngspice.py'}"
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "channel.py"), "--cells", str(cells), "--ngspice", fake],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


def test_script_figures(tmp_path):
    completed = run_script(tmp_path, "good")
    assert completed.returncode == 0, completed.stderr
    figures = dict(line.split(" = ") for line in completed.stdout.splitlines())
    assert int(figures["code"]) == 10
    assert float(figures["vc_v"]) == pytest.approx(0.45, abs=1e-3)
    assert float(figures["freq_mhz"]) == pytest.approx(2440.0, abs=channel.VC_TOLERANCE_MHZ)
    assert float(figures["kvco_mhz_per_v"]) == pytest.approx(400.0, rel=2e-3)
    assert float(figures["pushing_mhz_per_v"]) == pytest.approx(20.0, rel=0.05)
    assert float(figures["swing_pct"]) == pytest.approx(95.0, abs=0.1)
    assert float(figures["cover_margin_mhz"]) == pytest.approx(100.0, abs=0.5)
    assert int(figures["cover_code"]) == 10
    assert 12 <= int(figures["simulations"]) <= 17
    assert (tmp_path / "channel.log").read_text().count(" f ") == int(figures["simulations"])


@pytest.mark.parametrize("mode", ["exit", "error", "missing", "empty", "garbled"])
def test_script_fails_on_bad_output(tmp_path, mode):
    completed = run_script(tmp_path, mode)
    assert completed.returncode != 0
    assert "=" not in completed.stdout


def test_script_out_of_reach_prints_coverage(tmp_path):
    # 950 MHz slower than the table: code 0 spans 1950 to 2390 MHz, code 1 1890 to 2330 MHz
    completed = run_script(tmp_path, "slow")
    assert completed.returncode != 0
    figures = dict(line.split(" = ") for line in completed.stdout.splitlines())
    assert "kvco_mhz_per_v" not in figures
    assert int(figures["cover_code"]) == 0
    assert float(figures["cover_margin_mhz"]) == pytest.approx(-90.0, abs=0.5)
    assert float(figures["code1_f_vc_max_mhz"]) == pytest.approx(2330.0, abs=0.5)


def test_script_fails_without_environment(tmp_path):
    completed = run_script(tmp_path, "good", {"SIGNOFF_VDD": ""})
    assert completed.returncode != 0
    assert completed.stdout == ""


def test_script_fails_without_top(tmp_path):
    completed = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "channel.py"), "--cells", str(tmp_path / "absent")],
        cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path),
                           SIGNOFF_NETLIST=str(tmp_path), SIGNOFF_VDD="1.8"),
        capture_output=True, text=True, timeout=60)
    assert completed.returncode != 0
    assert completed.stdout == ""



def test_script_fails_without_band_points(tmp_path):
    completed = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "channel.py"), "--points", str(tmp_path / "absent.spice")],
        cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(ROOT / "README.md"),
                           SIGNOFF_NETLIST=str(ROOT / "README.md"), SIGNOFF_VDD="1.8"),
        capture_output=True, text=True, timeout=60)
    assert completed.returncode != 0
    assert "absent.spice" in completed.stderr
    assert completed.stdout == ""
