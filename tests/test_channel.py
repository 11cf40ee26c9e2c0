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


def linear_table(base=3000.0, step=60.0, gain=400.0, push=20.0, swing_p=1.0, swing_n=1.0, residue=0.0):
    runs = []

    def simulate(code, vc, vdd):
        runs.append((code, vc, vdd))
        freq = base - step * code + gain * (vc - channel.VC_SEARCH) + push * (vdd - 1.8)
        return Measurement(freq, swing_p * vdd, swing_n * vdd, residue * (1 + vc), -residue)

    simulate.runs = runs
    return simulate


# RUN OUTPUT

def test_parse_results():
    values = channel.parse_results((CASES / "channel_results.log").read_text())
    assert values["freq_mhz"] == pytest.approx(2438.76)
    assert values["freq_residue_mhz"] == pytest.approx(-0.335)
    assert values["rail_residue_mv"] == pytest.approx(0.048)
    assert values["running"] == 1
    # echoed lines and measures that are not results are left out
    assert "t1" not in values and "pass" not in values


@pytest.mark.parametrize("case", ["channel_results_garbled.log", "channel_results_nan.log"])
def test_bad_results_fail(case):
    with pytest.raises(ChannelError):
        channel.parse_results((CASES / case).read_text())


def test_missing_result_fails():
    values = channel.parse_results((CASES / "channel_results.log").read_text())
    assert channel.require(values, ["freq_mhz", "running"]) == [pytest.approx(2438.76), 1]
    with pytest.raises(ChannelError, match="before_mhz"):
        channel.require(values, ["freq_mhz", "before_mhz"])
    with pytest.raises(ChannelError):
        channel.require(channel.parse_results(""), ["freq_mhz"])


def test_log_errors():
    with pytest.raises(ChannelError, match="Timestep too small"):
        channel.check_log((CASES / "channel_timestep.log").read_text())
    with pytest.raises(ChannelError):
        channel.check_log("Circuit: x\nError: no such vector v(lo_p)\n")
    channel.check_log("Circuit: x\nNo. of Data Rows : 2008\n")


def test_log_passes_a_missed_edge_but_not_other_measure_errors():
    channel.check_log("Error: measure  tc  when(WHEN) : out of interval\n"
                      " meas tran tc when v(xdut.a3)=6.75e-01 rise=3 td=2n failed!\n")
    with pytest.raises(ChannelError):
        channel.check_log("Error: measure  r1  avg(AVG) : no such vector\n")
    with pytest.raises(ChannelError):
        channel.check_log("Error: measure  tc  when(WHEN) : out of interval\nError: no such vector v(lo_p)\n")


# SETTLING

def test_settled_within_limits():
    channel.check_settled(0.9, 0.9)
    channel.check_settled(-0.9, -0.9)
    channel.check_settled(0.04, 0.5, channel.PUSH_SETTLE_MHZ)


@pytest.mark.parametrize("freq, rail", [(1.1, 0.0), (-1.1, 0.0), (0.0, 1.2), (0.0, -1.2)])
def test_unsettled_fails_with_residues(freq, rail):
    with pytest.raises(ChannelError, match="not settled") as caught:
        channel.check_settled(freq, rail)
    assert f"{freq:.3f}" in str(caught.value) and f"{rail:.3f}" in str(caught.value)


def test_pushing_limit_is_tighter():
    # 0.3 MHz passes an ordinary figure but not a pushing window
    channel.check_settled(0.3, 0.1)
    with pytest.raises(ChannelError):
        channel.check_settled(0.3, 0.1, channel.PUSH_SETTLE_MHZ)
    with pytest.raises(ChannelError):
        channel.check_settled(-0.06, 0.1, channel.PUSH_SETTLE_MHZ)


PUSH_RESULTS = {"before_mhz": 2440.0, "before_residue_mhz": 0.02, "before_rail_residue_mv": 0.01,
                "after_mhz": 2441.2, "after_residue_mhz": -0.04, "after_rail_residue_mv": 0.02,
                "freq_mhz": 2440.4, "freq_residue_mhz": 0.01, "rail_residue_mv": -0.03, "settled": 1}


def test_push_result_cancels_drift():
    # 0.4 MHz of drift between the first and last part: the step is 1.2 - 0.2 = 1.0 MHz
    push = channel.push_result(PUSH_RESULTS, 1.8, 1.85)
    assert channel.pushing(push.before_mhz, push.after_mhz, push.vdd_before, push.vdd_after) == pytest.approx(20.0)
    assert (push.residue_mhz, push.rail_residue_mv) == (-0.04, -0.03)


@pytest.mark.parametrize("name", ["before_residue_mhz", "after_residue_mhz", "freq_residue_mhz"])
def test_push_result_fails_on_any_unsettled_part(name):
    with pytest.raises(channel.NotSettled, match="not settled") as caught:
        channel.push_result(PUSH_RESULTS | {name: 0.06}, 1.8, 1.85)
    assert caught.value.freq_residue_mhz == 0.06
    with pytest.raises(ChannelError):
        channel.push_result({key: value for key, value in PUSH_RESULTS.items() if key != name}, 1.8, 1.85)
    with pytest.raises(ChannelError):
        channel.push_result(PUSH_RESULTS | {"settled": 0}, 1.8, 1.85)


def test_worst_residues_in_both_orders():
    small = Measurement(2440.0, freq_residue_mhz=0.2, rail_residue_mv=-0.5)
    large = Measurement(2440.0, freq_residue_mhz=-0.7, rail_residue_mv=0.1)
    assert channel.worst_residues([small, large]) == (-0.7, -0.5)
    assert channel.worst_residues([large, small]) == (-0.7, -0.5)


# TUNING ARITHMETIC

def test_kvco_and_sign():
    assert channel.kvco(2430.0, 2450.0) == pytest.approx(400.0)
    assert channel.kvco(2450.0, 2430.0) == pytest.approx(-400.0)


def test_secant_step():
    assert channel.secant_step(0.1, 2300.0, 1.2, 2740.0) == pytest.approx(0.45)


def test_push_supply_steps_inward():
    assert channel.push_supply(1.62) == 1.67
    assert channel.push_supply(1.8) == 1.85
    assert channel.push_supply(1.98) == 1.93
    with pytest.raises(ChannelError):
        channel.push_supply(2.1)
    with pytest.raises(ChannelError):
        channel.push_supply(1.5)


def test_pushing_magnitude():
    assert channel.pushing(2440.0, 2441.0, 1.8, 1.85) == pytest.approx(20.0)
    assert channel.pushing(2441.0, 2440.0, 1.8, 1.85) == pytest.approx(20.0)
    # a step down with the frequency falling is positive pushing of the same size
    assert channel.pushing(2441.0, 2440.0, 1.98, 1.93) == pytest.approx(20.0)


# TUNING SEQUENCE

def test_tune_linear_table():
    # 3000 - 60 code + 400 (vc - 0.35) + 20 (vdd - 1.8) MHz: the search ends at code 9 (2460 MHz),
    # and code 10 covers the channel best, reaching 2440 MHz at 0.45 V
    coarse = linear_table()
    settled = linear_table(swing_p=0.97, swing_n=0.93)
    assert channel.band_search(channel.Memo(linear_table()), 1.8) == 9
    result = channel.tune(coarse, 1.8, settled=settled)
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
    assert 4 <= len(coarse.runs) <= 7
    assert 10 <= len(settled.runs) <= 12
    for table in (coarse, settled):
        assert len(set(table.runs)) == len(table.runs)


def test_figures_come_from_settled_runs():
    # the coarse runs read 30 MHz low, so the vc solve lands near 0.52 V, about 30 MHz high in the
    # settled runs, and one secant step from the settled run at 0.1 V brings it back to 0.45 V
    coarse = linear_table(base=2970.0)
    settled = linear_table(residue=0.1)
    result = channel.tune(coarse, 1.8, settled=settled)
    assert result.code == 10
    first_centre = [vc for code, vc, _ in settled.runs if code == 10 and 0.5 < vc < 0.53]
    assert len(first_centre) == 1
    assert result.vc_v == pytest.approx(0.45, abs=1e-3)
    assert result.freq_mhz == pytest.approx(2440.0, abs=0.5)
    assert result.coverage[10] == pytest.approx((2300.0, 2740.0))
    assert result.cover_margin_mhz == pytest.approx(100.0)

    # residues of the coverage runs are largest at vc 1.2 V, 0.1 (1 + 1.2) MHz
    assert result.residues["cover"] == pytest.approx((0.22, -0.1))
    assert result.residues["centre"][0] == pytest.approx(0.1 * (1 + result.vc_v))


def test_centre_step_uses_local_slope():
    # 400 MHz/V up to 0.5 V and 50 MHz/V above, 60 MHz a code, coarse runs 10 MHz low. Code 9
    # covers best (2360 to 2555 MHz), its coarse solve lands at 0.325 V for 2450 MHz settled, and
    # the secant from the settled run at 0.1 V steps to 0.3 V. The mean slope over 0.1 to 1.2 V
    # (177 MHz/V) would step to 0.268 V and 2427 MHz.
    def settled_mhz(code, vc):
        return 2300.0 + 400.0 * (min(vc, 0.5) - 0.1) + 50.0 * max(vc - 0.5, 0.0) - 60.0 * (code - 10)

    def coarse(code, vc, vdd):
        return Measurement(settled_mhz(code, vc) - 10.0)

    runs = []

    def settled(code, vc, vdd):
        runs.append(vc)
        return Measurement(settled_mhz(code, vc), vdd, vdd)

    result = channel.tune(coarse, 1.8, settled=settled)
    assert any(abs(vc - 0.325) < 0.005 for vc in runs)
    assert result.code == 9
    assert result.cover_margin_mhz == pytest.approx(40.0)
    assert result.vc_v == pytest.approx(0.3, abs=2e-3)
    assert result.freq_mhz == pytest.approx(2440.0, abs=0.5)


def test_tune_pushing_at_low_supply():
    settled = linear_table(push=-25.0)
    result = channel.tune(linear_table(), 1.62, settled=settled)
    assert result.pushing_mhz_per_v == pytest.approx(25.0)
    assert {vdd for _, _, vdd in settled.runs} == {1.62, 1.67}


def test_pushing_comes_from_stepped_run():
    steps = []

    def push(code, vc, vdd_before, vdd_after):
        steps.append((code, vdd_before, vdd_after))
        return channel.Push(2440.0, 2439.4, vdd_before, vdd_after, 0.03, -0.01)

    settled = linear_table(push=80.0)
    result = channel.tune(linear_table(), 1.98, settled=settled, push=push)
    assert steps == [(10, 1.98, 1.93)]
    assert result.pushing_mhz_per_v == pytest.approx(12.0)
    assert result.residues["pushing"] == (0.03, -0.01)
    assert all(vdd == 1.98 for _, _, vdd in settled.runs)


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
    (cells / "cobring_lo.spice").write_text("* top\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD="1.8", SIGNOFF_CORNER="tt",
                       CHANNEL_FAKE_MODE=mode)
    environment.update(extra_environment or {})
    fake = f"{sys.executable} {CASES / 'channel_fake_ngspice.py'}"
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "channel.py"), "--cells", str(cells), "--ngspice", fake],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


def figures_of(completed):
    return dict(line.split(" = ") for line in completed.stdout.splitlines())


def test_script_figures(tmp_path):
    completed = run_script(tmp_path, "good")
    assert completed.returncode == 0, completed.stderr
    figures = figures_of(completed)
    assert int(figures["code"]) == 10
    assert float(figures["vc_v"]) == pytest.approx(0.45, abs=1e-3)
    assert float(figures["freq_mhz"]) == pytest.approx(2440.0, abs=channel.VC_TOLERANCE_MHZ)
    assert float(figures["kvco_mhz_per_v"]) == pytest.approx(400.0, rel=2e-3)
    assert float(figures["pushing_mhz_per_v"]) == pytest.approx(20.0, rel=1e-3)
    assert float(figures["swing_pct"]) == pytest.approx(95.0, abs=0.1)
    assert float(figures["cover_margin_mhz"]) == pytest.approx(100.0, abs=0.5)
    assert int(figures["cover_code"]) == 10
    assert float(figures["pushing_freq_residue_mhz"]) == pytest.approx(0.03)
    assert float(figures["pushing_rail_residue_mv"]) == pytest.approx(0.02)
    assert float(figures["cover_freq_residue_mhz"]) == pytest.approx(0.01)
    runs = int(figures["runs"])
    assert 14 <= runs <= 19
    assert int(figures["simulations"]) == 3 * runs
    assert (tmp_path / "channel.log").read_text().count(" f ") == runs

    # one run steps the supply, and it alone carries the stepped value
    decks = [path.read_text() for path in sorted(tmp_path.glob("channel_*.sp"))]
    stepped = [deck for deck in decks if "let vdd_after = 1.85" in deck]
    assert len(stepped) == 1
    assert all("let vdd_after = 0" in deck for deck in decks if deck not in stepped)


def test_pushing_deck_steps_supply_and_logic_inputs(tmp_path):
    simulator = channel.Simulator(tmp_path, tmp_path / "h", tmp_path / "n", tmp_path, "ngspice", channel.Timing(),
                                  print)
    deck = simulator.deck(1, 10, 0.45, 1.8, "pushing", 1.85)
    alters = [line.strip() for line in deck.splitlines() if line.strip().startswith("alter ")][:4]
    # code 10 sets bits 3 and 1
    assert alters == ["alter vsupply dc = 1.85", "alter ven dc = 1.85", "alter vband1_source dc = 1.85",
                      "alter vband3_source dc = 1.85"]
    assert "vband3_source band3_source 0 1.8\n" in deck
    assert "vband2_source band2_source 0 0\n" in deck
    # the step back restores every one of them
    assert deck.count("alter vsupply dc = 1.8\n") == 1 and deck.count("alter vband3_source dc = 1.8\n") == 1
    # only the first run of a bench has the long pass
    assert "let long_stop = 4e-08" in deck
    simulator.long_first = False
    assert "let long_stop = 0\n" in simulator.deck(2, 10, 0.45, 1.8, "coarse")


@pytest.mark.parametrize("mode", ["exit", "error", "missing", "garbled"])
def test_script_fails_on_bad_output(tmp_path, mode):
    completed = run_script(tmp_path, mode)
    assert completed.returncode != 0
    assert "=" not in completed.stdout


def test_script_unsettled_fails_with_residues(tmp_path):
    completed = run_script(tmp_path, "unsettled")
    assert completed.returncode != 0
    figures = figures_of(completed)
    assert "kvco_mhz_per_v" not in figures and "cover_margin_mhz" not in figures
    assert float(figures["unsettled_freq_residue_mhz"]) == pytest.approx(2.5)
    assert "not settled" in completed.stderr


def test_script_without_oscillation_prints_no_swing(tmp_path):
    completed = run_script(tmp_path, "noring")
    assert completed.returncode == 0
    figures = figures_of(completed)
    assert float(figures["swing_pct"]) == 0
    assert "kvco_mhz_per_v" not in figures
    assert "does not run" in completed.stderr


def test_script_out_of_reach_prints_coverage(tmp_path):
    # 950 MHz slower than the table: code 0 spans 1950 to 2390 MHz, code 1 1890 to 2330 MHz
    completed = run_script(tmp_path, "slow")
    assert completed.returncode == 0
    assert "reaches 2440 MHz" in completed.stderr
    figures = figures_of(completed)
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
