import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import map_sequencer  # noqa: E402

MappingError = map_sequencer.MappingError
SUBCKTS = {
    "sky130_fd_sc_hd__inv_1": (["A", "VGND", "VNB", "VPB", "VPWR", "Y"], 2),
    "sky130_fd_sc_hd__conb_1": (["VGND", "VNB", "VPB", "VPWR", "HI", "LO"], 2),
    "sky130_fd_sc_hd__fill_1": (["VGND", "VNB", "VPB", "VPWR"], 0),
    "sky130_fd_sc_hd__decap_3": (["VGND", "VNB", "VPB", "VPWR"], 2),
}
OUTPUTS = {"sky130_fd_sc_hd__inv_1": {"Y"}, "sky130_fd_sc_hd__conb_1": {"HI", "LO"},
           "sky130_fd_sc_hd__fill_1": set(), "sky130_fd_sc_hd__decap_3": set()}


def routed_module():
    """A routed netlist as Yosys writes it: ports in alphabetical order, a tie cell, fill and decap."""
    return {
        "ports": {"hold_a": {"bits": [3]}, "rst_n": {"bits": [2]}, "slot": {"bits": [4, 5]}},
        "netnames": {"net": {"bits": [6]}, "_04_": {"bits": [7]}},
        "cells": {
            "_12_": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [7], "Y": [3]}},
            "_13_": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2], "Y": [4]}},
            "_14_": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [6], "Y": [5]}},
            "tie$1": {"type": "sky130_fd_sc_hd__conb_1", "connections": {"HI": [6]}},
            "FILLER_0_1": {"type": "sky130_fd_sc_hd__fill_1", "connections": {}},
            "DECAP_2": {"type": "sky130_fd_sc_hd__decap_3", "connections": {}},
        },
    }


ORDER = [("rst_n", 1), ("slot", 2), ("hold_a", 1)]


def written(tmp_path, module=None, order=ORDER):
    origin = tmp_path / "6_final.v"
    origin.write_text("module agas_sequencer (); endmodule\n")
    target = tmp_path / "agas_sequencer.spice"
    counts = map_sequencer.write_spice(module or routed_module(), order, origin, "Yosys", SUBCKTS, OUTPUTS, target)
    return counts, target.read_text().splitlines()


def test_ports_follow_the_rtl_and_fill_is_dropped(tmp_path):
    (count, dropped), lines = written(tmp_path)
    assert lines[1] == ".subckt agas_sequencer rst_n slot0 slot1 hold_a vdd_sw vss"
    assert (count, dropped) == (5, 1)
    assert not any("fill_1" in line for line in lines)
    assert "xdecap_2 vss vss vdd_sw vdd_sw sky130_fd_sc_hd__decap_3" in lines
    assert "x_12_ _04_ vss vss vdd_sw vdd_sw hold_a sky130_fd_sc_hd__inv_1" in lines


def test_unused_tie_output_gets_its_own_node(tmp_path):
    _, lines = written(tmp_path)
    assert "xtie1 vss vss vdd_sw vdd_sw net xtie1_lo sky130_fd_sc_hd__conb_1" in lines


def test_origin_reads_back(tmp_path):
    written(tmp_path)
    origin, digest = map_sequencer.origin_of(tmp_path / "agas_sequencer.spice")
    assert origin == str(tmp_path / "6_final.v")
    assert digest == map_sequencer.hashlib.sha256((tmp_path / "6_final.v").read_bytes()).hexdigest()


def test_port_mismatch_or_open_input_fails(tmp_path):
    with pytest.raises(MappingError, match="differ from the RTL"):
        written(tmp_path, order=[("rst_n", 1), ("slot", 3), ("hold_a", 1)])
    module = routed_module()
    del module["cells"]["_13_"]["connections"]["A"]
    with pytest.raises(MappingError, match="pin A"):
        written(tmp_path, module)
    module = routed_module()
    module["cells"]["_13_"]["type"] = "sky130_fd_sc_hd__nand9_1"
    with pytest.raises(MappingError, match="no .subckt"):
        written(tmp_path, module)
