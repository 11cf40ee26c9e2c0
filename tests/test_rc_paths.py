import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import rc_paths  # noqa: E402


def supply(case, model, width, length, net, current_ma):
    netlist = rc_paths.read_netlist(CASES / case)
    fingers = rc_paths.select(netlist, model, width, length, net, "class")
    rows, _, _ = rc_paths.supply_paths(netlist, fingers, net, current_ma * 1e-3)
    return rows


def test_suffixes():
    assert [rc_paths.parse_value(t) for t in ("2meg", "1.5k", "10m", "3e-15", "1000ohm")] == \
        pytest.approx([2e6, 1.5e3, 1e-2, 3e-15, 1e3])


def test_parallel_resistors_whole_report(capsys):
    assert rc_paths.main([str(CASES / "rc_parallel.spice"), "--ring", "a1", "b1"]) == 0
    out = dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines() if " = " in line)
    # 200 || 200 to vrail; 100 || 1e13 to vss; the w=1 PMOS is not in the class
    assert float(out["pmos_source_r_max_ohm"].split()[0]) == pytest.approx(100.0, abs=0.05)
    assert out["pmos_source_terminals"].startswith("2 ")
    assert float(out["nmos_source_r_median_ohm"]) == pytest.approx(100.0, abs=0.05)
    # both PMOS sources sit on one piece: all 4.6 mA through 100 Ohm
    assert float(out["pmos_drop_worst_mv"].split()[0]) == pytest.approx(460.0, abs=0.01)
    assert out["gate_r_a1_ohm"].split() == ["150.0"] * 3
    assert out["gate_r_b1_ohm"].split() == ["500.0"] * 3


@pytest.mark.parametrize("case", ["rc_ladder_worst_first.spice", "rc_ladder_worst_last.spice"])
def test_ladder_drops_by_hand(case):
    rows = supply(case, "sky130_fd_pr__pfet_01v8", 3.6, 0.15, "vrail", 3.0)
    by_device = {row["device"]: row for row in rows}
    # 1 mA leaves at each tap: 3 mA * 10 = 30 mV, + 2 mA * 10 = 50 mV, + 1 mA * 10 = 60 mV
    assert [by_device[d]["drop"] * 1e3 for d in ("X1", "X2", "X3")] == pytest.approx([30, 50, 60])
    assert [by_device[d]["r"] for d in ("X1", "X2", "X3")] == pytest.approx([10, 20, 30])
    assert [by_device[d]["cell"] for d in ("X1", "X2", "X3")] == ["x1", "x2", "x3"]
    assert rc_paths.worst(rows, "drop")["device"] == "X3"
    assert rc_paths.worst(rows, "r")["device"] == "X3"


def test_huge_resistor_still_connects():
    net = rc_paths.Net(rc_paths.read_netlist(CASES / "rc_weak.spice"), "vss")
    assert net.resistance_to(["vss"], ["vss__c"])["vss__c"] == pytest.approx(1e12 + 1.01, rel=1e-12)


@pytest.mark.parametrize("case, message", [
    ("rc_garbled.spice", "rc_garbled.spice:10"),
    ("rc_missing.spice", "no netlist"),
    ("rc_disconnected.spice", "2 piece(s) not connected to the rest: vrail__t2, vrail__t3"),
])
def test_refusals(case, message, capsys):
    assert rc_paths.main([str(CASES / case)]) == 1
    assert message in capsys.readouterr().err


def test_empty_class(capsys):
    assert rc_paths.main([str(CASES / "rc_parallel.spice"), "--nmos", "sky130_fd_pr__nfet_01v8", "3.2", "0.15"]) == 1
    assert "no nmos devices" in capsys.readouterr().err
