#!/usr/bin/env python3
"""Run the stock OpenROAD flow on the sequencer and print its final slack and violations."""
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
DESIGN = "agas_sequencer"
PLATFORM = "sky130hd"
SETUP_CORNERS = ("ss_100C_1v60", "ss_n40C_1v60")
HOLD_CORNER = "ff_n40C_1v95"
PERIOD_NS = 5.0


class FlowError(Exception):
    pass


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


def worse(slacks):
    if not slacks:
        raise FlowError("no slack to compare")
    return min(slacks)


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


def run(command, log, env):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if result.returncode != 0:
        tail = "\n".join(log.read_text().splitlines()[-15:])
        raise FlowError(f"{command[0]} failed (exit {result.returncode}), see {log}:\n{tail}")
    return log.read_text()


def timing(results, corner, env):
    liberty = Path(env["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"sky130_fd_sc_hd__{corner}.lib"
    if not liberty.is_file():
        raise FlowError(f"Liberty not found: {liberty}")
    env = dict(env, TIMING_LIBERTY=str(liberty), TIMING_SDC=str(FLOW / f"{DESIGN}.sdc"),
               RESULTS_DIR=str(results))
    log = WORK / f"timing_{corner}.log"
    return run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "timing.tcl")], log, env)


def main():
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    if not (Path(env["FLOW_HOME"]) / "Makefile").is_file():
        raise FlowError(f"no ORFS flow in {env['FLOW_HOME']}")
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # stock flow, synthesis to final report
    start = time.time()
    run(["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"AGAS_ROOT={ROOT}",
         f"WORK_HOME={WORK}"], WORK / "make.log", env)
    wall = time.time() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    results = WORK / "results" / PLATFORM / DESIGN / "base"
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    for path in (results / "6_final.odb", results / "6_final.spef", reports / "5_route_drc.rpt",
                 logs / "5_2_route.log"):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")

    # sign-off timing, one Liberty file a session
    sessions = {corner: timing(results, corner, env) for corner in SETUP_CORNERS + (HOLD_CORNER,)}
    route_log = (logs / "5_2_route.log").read_text()
    drc = drc_count((reports / "5_route_drc.rpt").read_text(), route_log)
    antenna = antenna_count(route_log)

    print(f"flow run: {wall:.0f} s wall, {cpu:.0f} s CPU")
    for corner, text in sessions.items():
        print(f"{corner}: setup slack {timing_slack(text, 'setup'):.3f} ns, hold slack "
              f"{timing_slack(text, 'hold'):.3f} ns, latest output {output_arrival(text):.3f} ns after clk_g")
    print(f"routing DRC {drc}, antenna {antenna}")
    setup = worse([timing_slack(sessions[corner], "setup") for corner in SETUP_CORNERS])
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {timing_slack(sessions[HOLD_CORNER], 'hold'):.4f}")
    print(f"violations = {drc + antenna}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
