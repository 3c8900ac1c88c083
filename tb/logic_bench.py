#!/usr/bin/env python3
"""Logic bench of the sequencer in the channel model: Icarus run, failures and unknown outputs."""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "logic"
SOURCES = ["rtl/agas_sequencer.sv", "model/agas_model.sv", "tb/agas_logic_tb.sv"]
TOP = "agas_logic_tb"
SHOWN = 40

FAIL = re.compile(r"^logic: FAIL at [0-9.]+ ns: .+$")
UNKNOWN = re.compile(r"^logic: UNKNOWN at [0-9.]+ ns: .+$")
KNOWN = [
    re.compile(r"^logic: state [01]{4} legal after \d+ clocks$"),
    re.compile(r"^logic: step at [0-9.]+ ns: .+$"),
    re.compile(r"^\S+: \$finish called at \d+ \(\w+\)$"),
]
DONE = re.compile(r"^logic: done at [0-9.]+ ns$")
FIGURE = re.compile(r"^(failures|unknown_outputs) = (\d+)$")


class LogicError(Exception):
    pass


def parse(text):
    """Failures and unknown outputs of one run, with the lines that report them."""
    figures = {}
    reports = []
    done = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        figure = FIGURE.match(line)
        if figure:
            if figure.group(1) in figures:
                raise LogicError(f"{figure.group(1)} printed twice")
            figures[figure.group(1)] = int(figure.group(2))
        elif FAIL.match(line) or UNKNOWN.match(line):
            reports.append(line)
        elif DONE.match(line):
            done += 1
        elif not any(pattern.match(line) for pattern in KNOWN):
            raise LogicError(f"line not understood: {line!r}")
    if done != 1:
        raise LogicError("the simulation did not finish")
    for name in ("failures", "unknown_outputs"):
        if name not in figures:
            raise LogicError(f"no {name} printed")
    failed = sum(1 for line in reports if FAIL.match(line))
    unknown = len(reports) - failed
    if failed != figures["failures"] or unknown != figures["unknown_outputs"]:
        raise LogicError(f"{failed} failures and {unknown} unknown outputs reported, "
                         f"but the counts say {figures['failures']} and {figures['unknown_outputs']}")
    return figures["failures"], figures["unknown_outputs"], reports


def run():
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / f"{TOP}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(image)] + SOURCES,
                              cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed (exit {compiled.returncode})")

    simulated = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True)
    (BUILD / "vvp.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise LogicError(f"vvp failed (exit {simulated.returncode}), see {BUILD / 'vvp.log'}")
    if simulated.stderr.strip():
        raise LogicError(f"vvp wrote to stderr: {simulated.stderr.strip().splitlines()[0]}")
    return parse(simulated.stdout)


def main():
    try:
        failures, unknown, reports = run()
    except LogicError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for line in reports[:SHOWN]:
        print(line)
    if len(reports) > SHOWN:
        print(f"logic bench: {len(reports) - SHOWN} more reports in {BUILD / 'vvp.log'}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
