import math
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from model import ModelError  # noqa: E402

KNOWN = dict(t_node_ps=50.0, t_switch_ps=25.0, t_bit0_ps=3.0, t_bit1_ps=8.0, t_bit2_ps=17.0, t_bit3_ps=30.0,
             t_fine0_ps=10.0, t_fine1_ps=5.0, t_fine2_ps=1.5, segment_ratio=0.3)


# MODEL EQUATIONS

def test_model_known_answer():
    # code 5 at 0.35 V: S = 3 + 17 + 5 = 25 ps, t_d = (75 + sqrt(75^2 - 4 * 25 * 25)) / 2
    t_d = 0.5 * (75.0 + math.sqrt(75.0 ** 2 - 4 * 25.0 * 25.0))
    assert model.model_mhz(KNOWN, 5, 0.35) == pytest.approx(1e6 / (6 * t_d), rel=1e-9)
    assert model.model_mhz(KNOWN, 5, 0.35) == pytest.approx(2546.4, abs=0.1)


def test_segments_follow_bit_three_only():
    # code 8 at 0.1 V carries the fine table scaled by 1.3, code 7 the fine table alone
    t_d = 0.5 * (50 + 43 + math.sqrt(93.0 ** 2 - 4 * 25 * 43))
    assert model.model_mhz(KNOWN, 8, 0.1) == pytest.approx(1e6 / (6 * t_d), rel=1e-9)
    assert model.model_mhz(KNOWN, 7, 1.2) > model.model_mhz(KNOWN, 8, 1.2)


def test_knot_weights():
    assert model.knot_weights(0.2) == pytest.approx([0.6, 0.4, 0.0])
    assert model.knot_weights(0.0) == pytest.approx([1.0, 0.0, 0.0])
    assert model.knot_weights(0.95) == pytest.approx([0.0, 0.0, 0.5])
    assert model.knot_weights(1.5) == pytest.approx([0.0, 0.0, 0.0])


def test_fit_recovers_known_parameters():
    points = [(code, vc, model.model_mhz(KNOWN, code, vc)) for code, vc in model.FIT_POINTS]
    parameters, worst = model.fit(points)
    for name, value in KNOWN.items():
        assert parameters[name] == pytest.approx(value, abs=1e-6), name
    assert abs(worst) < 1e-6


def test_fit_needs_enough_points():
    points = [(code, vc, model.model_mhz(KNOWN, code, vc)) for code, vc in model.FIT_POINTS[:6]]
    with pytest.raises(ModelError, match="points"):
        model.fit(points)


def test_search_and_check_points():
    # at 2440 MHz the known set runs code 5 at 2546 MHz and code 6 lower, so the search ends at 6 or 5
    searched = model.model_search(KNOWN)
    assert abs(model.model_mhz(KNOWN, searched, model.VC_SEARCH) - 2440) <= min(
        abs(model.model_mhz(KNOWN, code, model.VC_SEARCH) - 2440) for code in range(16))
    code, checks = model.check_points(KNOWN)
    assert code == searched
    assert [c for c, _ in checks] == [searched, searched + 1]
    for _, vc in checks:
        assert all(abs(vc - knot) >= 0.03 - 1e-9 for knot in model.VC_KNOTS)


# FIGURES

def test_freq_error_sign():
    assert model.freq_error_pct(2440.0, 2400.0) == pytest.approx(1.6667, abs=1e-4)
    assert model.freq_error_pct(2400.0, 2440.0) == pytest.approx(-1.6393, abs=1e-4)
    with pytest.raises(ModelError):
        model.freq_error_pct(2440.0, 0.0)


@pytest.mark.parametrize("errors", [[1.0, -2.5, 0.3], [-2.5, 0.3, 1.0]])
def test_worst_error_either_order(errors):
    assert model.worst_error(errors) == -2.5


def test_worst_error_of_nothing_fails():
    with pytest.raises(ModelError):
        model.worst_error([])


@pytest.mark.parametrize("order", [("fresh", "committed"), ("committed", "fresh")])
def test_comparison_known_answer(order):
    # the fresh set is 1.67% fast at the first point, the committed set 4.17% fast there and 2.46% slow at
    # the second, so the committed set's worst is +4.17 and the figure 4.17 whichever set comes first
    predictions = {"fresh": [2440.0, 2400.0], "committed": [2500.0, 2380.0]}
    errors, worst = model.comparison({name: predictions[name] for name in order}, [2400.0, 2440.0])
    assert errors["fresh"] == pytest.approx([1.6667, -1.6393], abs=1e-4)
    assert errors["committed"] == pytest.approx([4.1667, -2.4590], abs=1e-4)
    assert worst["fresh"] == pytest.approx(1.6667, abs=1e-4)
    assert worst["committed"] == pytest.approx(4.1667, abs=1e-4)
    assert model.largest_error(worst) == pytest.approx(4.1667, abs=1e-4)


@pytest.mark.parametrize("worst", [{"fresh": 0.5, "committed": -3.0}, {"committed": -3.0, "fresh": 0.5}])
def test_largest_error_takes_magnitude(worst):
    assert model.largest_error(worst) == 3.0


@pytest.mark.parametrize("predictions, transistors", [
    ({"fresh": [2440.0]}, [2400.0, 2440.0]),
    ({"fresh": [2440.0, 2400.0], "committed": [2440.0]}, [2400.0, 2440.0]),
    ({"fresh": []}, []),
])
def test_comparison_needs_one_frequency_a_point(predictions, transistors):
    with pytest.raises(ModelError, match="each point"):
        model.comparison(predictions, transistors)


def test_largest_error_of_nothing_fails():
    with pytest.raises(ModelError):
        model.largest_error({})


def test_sweep_points_cover_every_code_at_both_ends():
    points = model.sweep_points()
    assert sorted(points) == sorted((code, vc) for code in range(16) for vc in (model.VC_MIN, model.VC_MAX))
    # each code's second end is the next code's first, so the whole LO steps one code at a time
    assert points[:4] == [(0, 0.1), (0, 1.2), (1, 1.2), (1, 0.1)]


# PARAMETER FILES

@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"])
def test_committed_sets_name_their_corner(corner):
    path = model.committed_set(model.COMMITTED, corner)
    assert path.name == f"model_{corner}.fit"


def test_committed_set_of_another_corner_fails(tmp_path):
    path = tmp_path / "model_tt.fit"
    model.write_fit(path, "ss_hot", KNOWN, 0.5, 0.5, 0.0, 100.0, "test")
    with pytest.raises(ModelError, match="not at tt"):
        model.committed_set(str(tmp_path / "model_{corner}.fit"), "tt")


def test_missing_committed_set_fails(tmp_path):
    with pytest.raises(ModelError, match="no committed parameter set"):
        model.committed_set(str(tmp_path / "model_{corner}.fit"), "tt")


def test_write_and_read_fit(tmp_path):
    path = tmp_path / "set.fit"
    model.write_fit(path, "tt", KNOWN, 0.5, 0.49, -1.5, 100.0, "test")
    values = model.read_fit(path)
    assert values["corner"] == "tt"
    assert values["t_bit2_ps"] == pytest.approx(17.0)
    assert values["skew_deg"] == pytest.approx(-1.5)


@pytest.mark.parametrize("name, message", [("fit_garbled.fit", "no number"), ("fit_missing.fit", "lacks")])
def test_bad_fit_files_fail(name, message):
    with pytest.raises(ModelError, match=message):
        model.read_fit(CASES / name)


# CORE-ALONE DECK MEASUREMENT
# The deck's own control code runs on pulse sources of known frequency, duty and skew.

FAKE_DECK = """* model measurement test
.param vcp=0.35 vcgp=0.21 b3=0 b2=0 b1=0 b0=0
.subckt fake_core
vtune vcg 0 dc 0.23
rtune vcg 0 1k
.ends
xcore fake_core
vp lo_p 0 pulse(0 1.8 {delay_p} 5p 5p {high_p} {period})
vn lo_n 0 pulse(0 1.8 {delay_n} 5p 5p {high_n} {period})
rp lo_p 0 1k
rn lo_n 0 1k
.control
let th = 0.9
let window = 8
let kick = 0.02
let tau = 12n
let drift_limit = 5e4
{points}.endc
.end
"""


def fake_point_deck(freq_hz, duty_p, duty_n, skew_deg):
    period = 1 / freq_hz
    high_p = duty_p * period - 5e-12
    high_n = duty_n * period - 5e-12
    delay_p = 0.1 * period
    centre_n = delay_p + 0.5 * duty_p * period + 0.5 * period + skew_deg / 360 * period
    delay_n = centre_n - 0.5 * duty_n * period
    block = model.POINT.format(number=1, code=3, vc="0.3500", b3=0, b2=0, b1=1, b0=1, stop="20n", step="2p",
                               window="16n", settle_hz="1e6", tries_max=4, extend="24n", divider=0.6)
    return FAKE_DECK.format(delay_p=delay_p, delay_n=delay_n, high_p=high_p, high_n=high_n, period=period,
                            points=block)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("skew_deg", [5.0, -5.0])
def test_point_measurement_known_answer(tmp_path, skew_deg):
    (tmp_path / "fake.sp").write_text(fake_point_deck(2.5e9, 0.45, 0.55, skew_deg))
    completed = subprocess.run(["ngspice", "-b", "fake.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert completed.returncode == 0, completed.stdout[-500:]
    (values,) = model.parse_points(completed.stdout, [(3, 0.35)])
    assert values["f2_hz"] == pytest.approx(2.5e9, rel=1e-4)
    assert values["duty_p"] == pytest.approx(0.45, abs=2e-3)
    assert values["duty_n"] == pytest.approx(0.55, abs=2e-3)
    assert values["skew_deg"] == pytest.approx(skew_deg, abs=0.2)
    assert values["vcg_v"] == pytest.approx(0.23, abs=1e-6)
    assert values["settled"] == 1


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_drifting_tuning_node_is_not_settled(tmp_path):
    # a tuning node that ramps by 1 mV/ns never passes the drift test, so the point ends unsettled
    deck = fake_point_deck(2.5e9, 0.5, 0.5, 0.0).replace("vtune vcg 0 dc 0.23", "vtune vcg 0 pwl(0 0.2 100n 0.3)")
    (tmp_path / "fake.sp").write_text(deck)
    completed = subprocess.run(["ngspice", "-b", "fake.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert completed.returncode == 0, completed.stdout[-500:]
    (values,) = model.parse_points(completed.stdout, [(3, 0.35)])
    assert values["settled"] == 3
    assert values["drift_mv_per_ns"] == pytest.approx(1.0, rel=0.01)


def test_parse_points_known_line():
    text = ("point 1 code 3 vc 0.3500 running 1 settled 1 f1_hz 2.44e9 f2_hz 2.4401e9 duty_p 0.5 duty_n 0.49 skew_deg -1 vcg_v 0.2 drift_mv_per_ns 0.01\n"
            "point 2 code 0 vc 1.2000 running 0\n")
    first, second = model.parse_points(text, [(3, 0.35), (0, 1.2)])
    assert first["f2_hz"] == pytest.approx(2.4401e9)
    assert first["skew_deg"] == -1
    assert second is None


@pytest.mark.parametrize("text, message", [
    ("point 1 code 3 vc 0.3500 running 1 settled 1 f1_hz 2.44e9 f2_hz x duty_p 0.5 duty_n 0.49 skew_deg -1\n", "not a number"),
    ("point 1 code 3 vc 0.3500 running 1 settled 1 f1_hz 2.44e9 duty_p 0.5 duty_n 0.49 skew_deg -1\n", "lacks"),
    ("point 1 code 4 vc 0.3500 running 1 settled 1 f1_hz 2.44e9 f2_hz 2.44e9 duty_p 0.5 duty_n 0.49 skew_deg -1 vcg_v 0.2 drift_mv_per_ns 0\n",
     "not the point"),
    ("", "no result"),
])
def test_parse_points_bad_input(text, message):
    with pytest.raises(ModelError, match=message):
        model.parse_points(text, [(3, 0.35)])


# MODEL IN ICARUS

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_icarus_model_matches_equations(tmp_path):
    points = [(5, 0.35), (8, 0.1), (15, 1.2), (0, 0.6)]
    results = model.run_model(tmp_path, CASES / "fit_known.fit", points)
    for (code, vc), result in zip(points, results):
        assert result["freq_mhz"] == pytest.approx(model.model_mhz(KNOWN, code, vc), rel=1e-5)
        assert result["duty_p"] == pytest.approx(0.48, abs=1e-4)
        assert result["duty_n"] == pytest.approx(0.53, abs=1e-4)
        assert result["skew_deg"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
@pytest.mark.parametrize("name", ["fit_garbled.fit", "fit_missing.fit", "no_such_file.fit"])
def test_icarus_model_rejects_bad_files(tmp_path, name):
    with pytest.raises(ModelError):
        model.run_model(tmp_path, CASES / name, [(5, 0.35)])


def test_parse_probe_missing_point_fails():
    text = "point 5 0.3500 freq_hz 2.5e9 duty_p 0.5 duty_n 0.5 skew_deg 0 model_hz 2.5e9\n"
    with pytest.raises(ModelError, match="points"):
        model.parse_probe(text, [(5, 0.35), (6, 0.35)])
