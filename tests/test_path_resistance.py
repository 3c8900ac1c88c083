import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import path_resistance as pr  # noqa: E402

CASES = ROOT / "tests" / "cases" / "path_resistance"
SCRIPT = ROOT / "scripts" / "path_resistance.py"


def test_series_and_parallel():
    assert pr.path_resistance([("a", "m", 1.0), ("m", "b", 2.0)], {"a"}, {"b"}) == pytest.approx(3.0)
    assert pr.path_resistance([("a", "b", 2.0), ("a", "b", 2.0)], {"a"}, {"b"}) == pytest.approx(1.0)


def test_shorted_ends_and_side_branch():
    resistors = [("a1", "m", 2.0), ("a2", "m", 2.0), ("m", "b", 1.0), ("m", "dead", 5.0)]
    assert pr.path_resistance(resistors, {"a1", "a2"}, {"b"}) == pytest.approx(2.0)
    assert pr.path_resistance(resistors, {"b"}, {"a1", "a2"}) == pytest.approx(2.0)


def test_bridge():
    # unbalanced bridge: 1, 2 on top, 2, 1 below, 1 across
    resistors = [("a", "x", 1.0), ("x", "b", 2.0), ("a", "y", 2.0), ("y", "b", 1.0), ("x", "y", 1.0)]
    assert pr.path_resistance(resistors, {"a"}, {"b"}) == pytest.approx(1.4)


def test_spread_either_order():
    assert pr.spread_pct([4.0, 7.0]) == pytest.approx(75.0)
    assert pr.spread_pct([7.0, 4.0]) == pytest.approx(75.0)


def test_core_paths():
    resistors, transistors = pr.read_netlist(CASES / "core.spice")
    units, vin = pr.core_paths(resistors, transistors, "p")
    assert units == {"xbank_ap_unit_0": pytest.approx(4.0), "xbank_ap_unit_1": pytest.approx(7.0)}
    assert vin == pytest.approx(2.0)
    units, vin = pr.core_paths(resistors, transistors, "n")
    assert units == {"xbank_an_unit_0": pytest.approx(2.0)}
    assert vin == pytest.approx(1.0)


def test_g_paths():
    resistors, transistors = pr.read_netlist(CASES / "core.spice")
    assert pr.g_paths(resistors, transistors, "p") == {"xbank_ap_unit_0": pytest.approx(3.0),
                                                       "xbank_bp_unit_0": pytest.approx(5.0)}
    assert pr.g_paths(resistors, transistors, "n") == {"xbank_an_unit_0": pytest.approx(2.0)}


def test_command_line():
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "core.spice")], capture_output=True, text=True)
    assert result.returncode == 0
    assert "xbank_ap_unit_1: samp 7.000 ohm, with vin 9.000 ohm" in result.stdout
    assert "side p: spread 75.000 %" in result.stdout
    assert "xbank_bp_unit_0: gp 5.000 ohm" in result.stdout
    assert "gp: spread 66.667 %" in result.stdout


@pytest.mark.parametrize("name", ["garbled.spice", "capacitance_only.spice", "missing.spice"])
def test_bad_input_fails(name):
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / name)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "path_resistance:" in result.stderr


def test_disconnected_ends_fail():
    with pytest.raises(pr.NetlistError):
        pr.path_resistance([("a", "m", 1.0), ("n", "b", 1.0)], {"a"}, {"b"})
    with pytest.raises(pr.NetlistError):
        pr.path_resistance([("a", "b", 1.0)], set(), {"b"})
