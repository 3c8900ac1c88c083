#!/usr/bin/env python3
"""Route the sequencer with the stock OpenROAD flow (route), or time the routed build and print its slack and violations."""
import hashlib
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import map_sequencer  # noqa: E402

FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
DESIGN = "agas_sequencer"
PLATFORM = "sky130hd"
RESULTS = WORK / "results" / PLATFORM / DESIGN / "base"
REPORTS = WORK / "reports" / PLATFORM / DESIGN / "base"
LOGS = WORK / "logs" / PLATFORM / DESIGN / "base"
ROUTED = RESULTS / "6_final.v"
STAMP = WORK / "sources.sha256"
SOURCES = ("rtl/agas_sequencer.sv", "flow/config.mk", "flow/agas_sequencer.sdc", "flow/post_cts.tcl")
SEQUENCER = ROOT / "build" / "sequencer" / "agas_sequencer.spice"
KIT_CELLS = ROOT / "build" / "kit_cells" / "sky130_fd_sc_hd_extracted.spice"
SETUP_CORNERS = ("ss_100C_1v60", "ss_n40C_1v60")
HOLD_CORNERS = ("ff_n40C_1v95", "ff_100C_1v95")
PERIOD_NS = 5.0


class FlowError(Exception):
    pass


# figures of one timing session

def number(pattern, text, what):
    """The value of the last line that matches, as a float."""
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"no {what} found")
    try:
        return float(found[-1])
    except ValueError:
        raise FlowError(f"{what} is not a number: {found[-1]!r}")


def timing_slack(text, check):
    slack = number(rf"^{check}_ns = (\S+)$", text, f"{check} slack")
    # OpenSTA reports an unconstrained design as a huge slack
    if not abs(slack) < PERIOD_NS:
        raise FlowError(f"slack of {slack} ns is no timed path")
    return slack


def output_arrival(text):
    return number(r"^output_ns = (\S+)$", text, "output arrival")


def setup_warnings(text):
    """Fail on any line that check_setup printed between the session's two markers."""
    found = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise FlowError("no check_setup section found")
    lines = [line.strip() for line in found[1].splitlines() if line.strip()]
    if lines:
        raise FlowError("check_setup warned: " + "; ".join(lines[:6]))


def unconstrained(text):
    """Fail on any endpoint that has no setup or no hold requirement."""
    for check, name in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^unconstrained_{check} = (\d+)(.*)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"no single count of endpoints without a {name} check")
        count, pins = int(found[0][0]), found[0][1].split()
        if count != len(pins):
            raise FlowError(f"{count} endpoints without a {name} check, but {len(pins)} named")
        if count:
            raise FlowError(f"{count} endpoints without a {name} check: {' '.join(pins[:6])}")


def worse(slacks):
    if not slacks:
        raise FlowError("no slack to compare")
    return min(slacks)


def worst_slack(sessions, corners, check):
    """The worst slack of one check over the named corners, each of which must have its report."""
    missing = [corner for corner in corners if corner not in sessions]
    if missing:
        raise FlowError(f"no timing report of {', '.join(missing)}")
    return worse([timing_slack(sessions[corner], check) for corner in corners])


# routing reports

def drc_count(report, log):
    """Routing violations listed in the detailed router's report, checked against its log."""
    listed = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    logged = number(r"Number of violations = (\d+)\.", log, "detailed routing violation count")
    if listed != logged:
        raise FlowError(f"the DRC report lists {listed} violations, the router's log says {logged:g}")
    return listed


def antenna_count(log):
    nets = number(r"\[INFO ANT-0002\] Found (\d+) net violations", log, "antenna check")
    pins = number(r"\[INFO ANT-0001\] Found (\d+) pin violations", log, "antenna check")
    return int(max(nets, pins))


# the build that the benches simulate

def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def source_digests():
    return {name: digest(ROOT / name) for name in SOURCES}


def check_stamp(text, digests):
    """The routed build must come from the sources as they are now."""
    stamped = {}
    for line in text.splitlines():
        found = re.fullmatch(r"([0-9a-f]{64})  (\S+)", line)
        if not found:
            raise FlowError(f"unreadable line in the flow's source stamp: {line!r}")
        stamped[found[2]] = found[1]
    changed = sorted(name for name in digests if stamped.get(name) != digests[name])
    if changed or set(stamped) != set(digests):
        raise FlowError(f"the routed build is not from the present {', '.join(changed) or 'sources'}; run make sequencer")


def check_netlist(netlist, routed):
    """The SPICE netlist of the benches must be written from the routed netlist that is timed."""
    try:
        origin, written = map_sequencer.origin_of(netlist)
    except map_sequencer.MappingError as error:
        raise FlowError(str(error))
    if (ROOT / origin).resolve() != routed.resolve():
        raise FlowError(f"{netlist.name} was written from {origin}, not from {routed}")
    if written != digest(routed):
        raise FlowError(f"{netlist.name} was written from another {routed.name}; run make sequencer")


def check_kit_cells(netlist_text, cells_text):
    """Every kit cell of the netlist must have its extracted .subckt, or a run would fall back to the kit's own."""
    used = set(re.findall(r"^x\S+ .* (sky130_fd_sc_hd__\w+)$", netlist_text, re.MULTILINE))
    if not used:
        raise FlowError("the sequencer netlist has no kit cell")
    defined = set(re.findall(r"^\.subckt (\S+)", cells_text, re.MULTILINE))
    missing = sorted(used - defined)
    if missing:
        raise FlowError(f"the extracted kit cells lack {', '.join(missing)}; run make sequencer")


# tools

def run(command, log, env):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if result.returncode != 0:
        tail = "\n".join(log.read_text().splitlines()[-15:])
        raise FlowError(f"{command[0]} failed (exit {result.returncode}), see {log}:\n{tail}")
    return log.read_text()


def timing(corner, env):
    liberty = Path(env["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"sky130_fd_sc_hd__{corner}.lib"
    if not liberty.is_file():
        raise FlowError(f"Liberty not found: {liberty}")
    env = dict(env, TIMING_LIBERTY=str(liberty), TIMING_SDC=str(FLOW / f"{DESIGN}.sdc"),
               RESULTS_DIR=str(RESULTS))
    log = WORK / f"timing_{corner}.log"
    return run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "timing.tcl")], log, env)


def require(paths):
    for path in paths:
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")


def route(env):
    if not (Path(env["FLOW_HOME"]) / "Makefile").is_file():
        raise FlowError(f"no ORFS flow in {env['FLOW_HOME']}")
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    digests = source_digests()

    # stock flow, synthesis to final report
    start = time.time()
    run(["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"AGAS_ROOT={ROOT}",
         f"WORK_HOME={WORK}"], WORK / "make.log", env)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    require([ROUTED, RESULTS / "6_final.odb", RESULTS / "6_final.spef", REPORTS / "5_route_drc.rpt",
             LOGS / "5_2_route.log"])
    STAMP.write_text("".join(f"{value}  {name}\n" for name, value in digests.items()))
    print(f"flow: routed in {time.time() - start:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU")


def bench(env):
    require([STAMP, ROUTED, RESULTS / "6_final.odb", RESULTS / "6_final.spef", REPORTS / "5_route_drc.rpt",
             LOGS / "5_2_route.log", SEQUENCER, KIT_CELLS])
    check_stamp(STAMP.read_text(), source_digests())
    check_netlist(SEQUENCER, ROUTED)
    check_kit_cells(SEQUENCER.read_text(), KIT_CELLS.read_text())

    # sign-off timing, one Liberty file a session
    sessions = {corner: timing(corner, env) for corner in SETUP_CORNERS + HOLD_CORNERS}
    for corner, text in sessions.items():
        try:
            setup_warnings(text)
            unconstrained(text)
        except FlowError as error:
            raise FlowError(f"{corner}: {error}")
    route_log = (LOGS / "5_2_route.log").read_text()
    drc = drc_count((REPORTS / "5_route_drc.rpt").read_text(), route_log)
    antenna = antenna_count(route_log)

    print(f"timed {ROUTED.relative_to(ROOT)}, which {SEQUENCER.relative_to(ROOT)} was written from")
    for corner, text in sessions.items():
        print(f"{corner}: setup slack {timing_slack(text, 'setup'):.3f} ns, hold slack "
              f"{timing_slack(text, 'hold'):.3f} ns, latest output {output_arrival(text):.3f} ns after clk_g")
    print(f"routing DRC {drc}, antenna {antenna}")
    print(f"setup_slack_ns = {worst_slack(sessions, SETUP_CORNERS, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst_slack(sessions, HOLD_CORNERS, 'hold'):.4f}")
    print(f"violations = {drc + antenna}")


def main(arguments):
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    if arguments == ["route"]:
        route(env)
    elif not arguments:
        bench(env)
    else:
        raise FlowError(f"unknown arguments {' '.join(arguments)}; give none, or route")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
