import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)
FlowError = flow_run.FlowError


# timing figures

def test_slack_keeps_its_sign_and_size():
    text = (CASES / "timing_session.log").read_text()
    assert flow_run.timing_slack(text, "setup") == pytest.approx(-0.0424)
    assert flow_run.timing_slack(text, "hold") == pytest.approx(0.2068)
    assert flow_run.output_arrival(text) == pytest.approx(2.4724)


def test_worse_slack_in_both_orders():
    assert flow_run.worse([0.051, -0.042]) == pytest.approx(-0.042)
    assert flow_run.worse([-0.042, 0.051]) == pytest.approx(-0.042)
    assert flow_run.worse([0.3, 0.12]) == pytest.approx(0.12)


def test_missing_or_garbled_slack_fails():
    with pytest.raises(FlowError):
        flow_run.timing_slack("worst slack max -0.04\n", "setup")
    with pytest.raises(FlowError):
        flow_run.timing_slack("hold_ns = 0.2\n", "setup")
    with pytest.raises(FlowError):
        flow_run.timing_slack("setup_ns = nan(ind)\n", "setup")
    with pytest.raises(FlowError):
        flow_run.timing_slack("setup_ns = 1e+30\n", "setup")
    with pytest.raises(FlowError):
        flow_run.worse([])


# routing and antenna reports

def test_drc_and_antenna_counts():
    report = (CASES / "route_drc_two.rpt").read_text()
    log = (CASES / "route_two.log").read_text()
    assert flow_run.drc_count(report, log) == 2
    assert flow_run.antenna_count(log) == 4
    assert flow_run.drc_count("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_report_that_disagrees_with_the_log_fails():
    report = (CASES / "route_drc_two.rpt").read_text()
    with pytest.raises(FlowError):
        flow_run.drc_count(report, "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(FlowError):
        flow_run.drc_count("", "")


def test_missing_antenna_check_fails():
    with pytest.raises(FlowError):
        flow_run.antenna_count("[INFO DRT-0199]   Number of violations = 0.\n")


# check_setup and unconstrained endpoints

def test_clean_session_passes_both_checks():
    text = (CASES / "timing_clean.log").read_text()
    flow_run.setup_warnings(text)
    flow_run.unconstrained(text)
    assert flow_run.timing_slack(text, "setup") == pytest.approx(0.0428)


def test_check_setup_warning_fails():
    with pytest.raises(FlowError, match="check_setup warned"):
        flow_run.setup_warnings((CASES / "timing_setup_warning.log").read_text())


def test_missing_check_setup_section_fails():
    with pytest.raises(FlowError):
        flow_run.setup_warnings("check_setup begin\nsetup_ns = 0.1\n")
    with pytest.raises(FlowError):
        flow_run.setup_warnings((CASES / "timing_session.log").read_text())


def test_unconstrained_endpoint_fails():
    with pytest.raises(FlowError, match="2 endpoints without a setup check"):
        flow_run.unconstrained((CASES / "timing_unconstrained.log").read_text())
    with pytest.raises(FlowError, match="hold"):
        flow_run.unconstrained("unconstrained_max = 0\nunconstrained_min = 1 ready\n")


def test_missing_or_garbled_endpoint_count_fails():
    with pytest.raises(FlowError):
        flow_run.unconstrained("unconstrained_max = 0\n")
    with pytest.raises(FlowError):
        flow_run.unconstrained("unconstrained_max = 0\nunconstrained_max = 0\nunconstrained_min = 0\n")
    with pytest.raises(FlowError):
        flow_run.unconstrained("unconstrained_max = 2 slot[3]\nunconstrained_min = 0\n")


# worst over the corners

def session(setup, hold):
    return f"setup_ns = {setup}\nhold_ns = {hold}\n"


def test_worst_over_two_corners_in_both_orders():
    corners = ("ss_100C_1v60", "ss_n40C_1v60")
    first = {corners[0]: session(0.127, 0.669), corners[1]: session(0.043, 0.682)}
    second = {corners[0]: session(0.043, 0.682), corners[1]: session(0.127, 0.669)}
    assert flow_run.worst_slack(first, corners, "setup") == pytest.approx(0.043)
    assert flow_run.worst_slack(second, corners, "setup") == pytest.approx(0.043)
    assert flow_run.worst_slack(first, corners, "hold") == pytest.approx(0.669)
    assert flow_run.worst_slack(second, corners, "hold") == pytest.approx(0.669)
    signs = {corners[0]: session(-0.021, 0.2), corners[1]: session(0.043, -0.1)}
    assert flow_run.worst_slack(signs, corners, "setup") == pytest.approx(-0.021)
    assert flow_run.worst_slack(signs, corners, "hold") == pytest.approx(-0.1)


def test_missing_corner_report_fails():
    corners = ("ff_n40C_1v95", "ff_100C_1v95")
    with pytest.raises(FlowError, match="ff_100C_1v95"):
        flow_run.worst_slack({corners[0]: session(1.6, 0.203)}, corners, "hold")
    with pytest.raises(FlowError):
        flow_run.worst_slack({corners[0]: session(1.6, 0.203), corners[1]: "setup_ns = 1.5\n"}, corners, "hold")


# the build that the benches simulate

def test_stamp_of_the_present_sources_passes():
    digests = {"rtl/agas_sequencer.sv": "a" * 64, "flow/config.mk": "b" * 64}
    flow_run.check_stamp(f"{'a' * 64}  rtl/agas_sequencer.sv\n{'b' * 64}  flow/config.mk\n", digests)


def test_stamp_of_other_sources_fails():
    digests = {"rtl/agas_sequencer.sv": "a" * 64, "flow/config.mk": "b" * 64}
    with pytest.raises(FlowError, match="config.mk"):
        flow_run.check_stamp(f"{'a' * 64}  rtl/agas_sequencer.sv\n{'c' * 64}  flow/config.mk\n", digests)
    with pytest.raises(FlowError):
        flow_run.check_stamp(f"{'a' * 64}  rtl/agas_sequencer.sv\n", digests)
    with pytest.raises(FlowError):
        flow_run.check_stamp("routed from the RTL\n", digests)


def spice_from(routed, digest):
    return (f"* Generated by scripts/map_sequencer.py from {routed} (sha256 {digest}) with Yosys. Do not edit.\n"
            ".subckt agas_sequencer clk_g rst_n vdd_sw vss\n"
            "x_11_ a b vss vss vdd_sw vdd_sw y sky130_fd_sc_hd__nand2_1\n.ends\n")


def test_netlist_from_the_timed_routed_netlist_passes(tmp_path):
    routed = tmp_path / "6_final.v"
    routed.write_text("module agas_sequencer (); endmodule\n")
    netlist = tmp_path / "agas_sequencer.spice"
    netlist.write_text(spice_from(routed, flow_run.digest(routed)))
    flow_run.check_netlist(netlist, routed)


def test_netlist_from_another_routed_netlist_fails(tmp_path):
    routed = tmp_path / "6_final.v"
    routed.write_text("module agas_sequencer (); endmodule\n")
    netlist = tmp_path / "agas_sequencer.spice"
    netlist.write_text(spice_from(routed, "0" * 64))
    with pytest.raises(FlowError, match="another"):
        flow_run.check_netlist(netlist, routed)
    netlist.write_text(spice_from(tmp_path / "1_2_yosys.v", flow_run.digest(routed)))
    with pytest.raises(FlowError, match="not from"):
        flow_run.check_netlist(netlist, routed)
    netlist.write_text(".subckt agas_sequencer clk_g rst_n vdd_sw vss\n.ends\n")
    with pytest.raises(FlowError):
        flow_run.check_netlist(netlist, routed)
    with pytest.raises(FlowError):
        flow_run.check_netlist(tmp_path / "none.spice", routed)


def test_kit_cell_missing_from_the_extracted_file_fails():
    netlist = spice_from("6_final.v", "0" * 64) + "xhold8 a vss vss vdd_sw vdd_sw b sky130_fd_sc_hd__dlygate4sd3_1\n"
    flow_run.check_kit_cells(netlist, ".subckt sky130_fd_sc_hd__nand2_1 A B\n.subckt sky130_fd_sc_hd__dlygate4sd3_1 A\n")
    with pytest.raises(FlowError, match="dlygate4sd3_1"):
        flow_run.check_kit_cells(netlist, ".subckt sky130_fd_sc_hd__nand2_1 A B\n")
    with pytest.raises(FlowError):
        flow_run.check_kit_cells(".subckt agas_sequencer a\n.ends\n", "")
