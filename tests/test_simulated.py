import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import simulated  # noqa: E402

CASE = ROOT / "tests" / "cases" / "simulated_leaf.spice"


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line[:1] == "X"}


def test_fingers_merged_with_their_junctions():
    merged = devices(simulated.simplify(CASE.read_text().splitlines()))
    params = dict(word.split("=", 1) for word in merged["X0"][6:])
    assert "X1" not in merged
    assert float(params["w"]) == pytest.approx(3e-6)
    assert float(params["ad"]) == pytest.approx(1.2e-12)
    assert float(params["as"]) == pytest.approx(0.6e-12)
    assert float(params["pd"]) == pytest.approx(8e-6)
    assert params["ng"] == "2"


def test_other_sizes_and_nets_kept_apart():
    merged = devices(simulated.simplify(CASE.read_text().splitlines()))
    assert "X2" in merged and "X3" in merged and "X8" in merged
    assert "ng=" not in " ".join(merged["X2"])
    assert merged["X7"][1:] == ["SA", "net_1", "VSS", "rppd", "l=46u", "w=4u"]


def test_npn_dummies_dropped_and_units_without_self_heating():
    merged = devices(simulated.simplify(CASE.read_text().splitlines()))
    assert "X6" not in merged
    assert merged["X4"][-1] == "selft=0" and merged["X5"][-1] == "selft=0"


def test_capacitors_and_subcircuit_lines_kept():
    lines = simulated.simplify(CASE.read_text().splitlines())
    assert "Cw0 LG VDD 1.5e-15" in lines
    assert lines[-1] == ".ends leaf"


def test_device_without_length_refused():
    with pytest.raises(ValueError):
        simulated.simplify(["X0 d g s b sg13_hv_nmos w=1u"])
