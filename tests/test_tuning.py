import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import tuning  # noqa: E402
from tuning import TuningError  # noqa: E402


def test_search_step_keeps_bit_at_or_above_target():
    assert tuning.search_step(0b0100, 1, 2450.0) == 0b0110
    assert tuning.search_step(0b0100, 1, 2440.0) == 0b0110
    assert tuning.search_step(0b0100, 1, 2430.0) == 0b0100


def test_nearer_code_both_orders():
    assert tuning.nearer_code(1, 2650.0, 2, 2430.0) == 2
    assert tuning.nearer_code(2, 2430.0, 1, 2650.0) == 2
    assert tuning.nearer_code(5, 2445.0, 6, 2420.0) == 5


def test_code_margin_sign():
    # short at the top: 2470 - 2480 = -10, then 2400 - 2300 = 100
    assert tuning.code_margin(2300.0, 2470.0) == pytest.approx(-10.0)
    assert tuning.code_margin(2390.0, 2500.0) == pytest.approx(10.0)
    assert tuning.code_margin(2410.0, 2500.0) == pytest.approx(-10.0)
    assert tuning.code_margin(2380.0, 2600.0) == pytest.approx(20.0)


@pytest.mark.parametrize("coverage, best, margin", [
    ({3: (2390.0, 2520.0), 4: (2370.0, 2495.0)}, 4, 15.0),
    ({3: (2370.0, 2495.0), 4: (2390.0, 2520.0)}, 3, 15.0),
    ({4: (2300.0, 2560.0), 5: (2250.0, 2500.0)}, 4, 80.0),
    ({5: (2250.0, 2500.0), 4: (2300.0, 2560.0)}, 4, 80.0),
    ({4: (2350.0, 2500.0), 5: (2250.0, 2560.0)}, 5, 80.0),
    ({0: (2450.0, 2600.0), 1: (2300.0, 2420.0)}, 0, -50.0),
    ({0: (2300.0, 2420.0), 1: (2450.0, 2600.0)}, 1, -50.0),
    ({3: (2420.0, 2600.0), 4: (2300.0, 2450.0)}, 3, -20.0),
])
def test_cover_margin_takes_the_best_code(coverage, best, margin):
    assert tuning.cover_margin(coverage) == (best, pytest.approx(margin))


def test_cover_margin_needs_codes():
    with pytest.raises(TuningError):
        tuning.cover_margin({})


# 60 MHz a code: code 4 runs 2460 and code 5 2400 MHz at base 2700, so the search keeps 4 and the
# nearer-code step keeps it too; at base 2725 code 5 runs 2425, nearer than code 4's 2485.
@pytest.mark.parametrize("base, expected", [(2700.0, 4), (2725.0, 5), (3100.0, 11), (2400.0, 0), (3500.0, 15)])
def test_band_search(base, expected):
    def measure(code, vc):
        assert vc == tuning.VC_SEARCH
        return base - 60.0 * code
    assert tuning.band_search(measure) == expected


def test_band_search_takes_the_next_code_only_when_nearer():
    # code 6 at 2442 is kept against code 7 at 2380; with code 7 at 2439 the next code wins
    far = {6: 2442.0, 7: 2380.0}
    near = {6: 2445.0, 7: 2439.0}
    assert tuning.band_search(lambda code, vc: far.get(code, 3000.0 - 100.0 * code)) == 6
    assert tuning.band_search(lambda code, vc: near.get(code, 3000.0 - 100.0 * code)) == 7


def test_neighbour_codes_stay_in_the_bank():
    assert tuning.neighbour_codes(0) == [0, 1]
    assert tuning.neighbour_codes(7) == [6, 7, 8]
    assert tuning.neighbour_codes(15) == [14, 15]


def test_neighbour_coverage_measures_both_ends_of_each_code():
    def measure(code, vc):
        return 3000.0 - 60.0 * code + (100.0 if vc == tuning.VC_MAX else 0.0)
    assert tuning.neighbour_coverage(measure, 0) == {0: (3000.0, 3100.0), 1: (2940.0, 3040.0)}
    assert tuning.neighbour_coverage(measure, 15) == {14: (2160.0, 2260.0), 15: (2100.0, 2200.0)}
