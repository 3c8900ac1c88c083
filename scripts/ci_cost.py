"""ngspice cost of a signoff run: the sum of analysis seconds over every run log, and the slowest run.

Usage: python3 scripts/ci_cost.py [BUILD_DIR]   (BUILD_DIR defaults to build/signoff)
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts.post import analysis_seconds  # noqa: E402


def printed_seconds(log):
    """A command bench's own analysis_s figure, summed over its ngspice runs by the bench itself."""
    found = re.findall(r"^analysis_s\s*=\s*([0-9.eE+-]+)\s*$", log.read_text(errors="replace"), re.MULTILINE)
    return float(found[-1]) if found else None


def cost(build_dir):
    # decks leave run.log, command benches command.log
    logs = sorted(list(Path(build_dir).rglob("run.log")) + list(Path(build_dir).rglob("command.log")))
    if not logs:
        raise SystemExit(f"ci_cost: no run.log or command.log under {build_dir}")
    timed = {}
    untimed = []
    for log in logs:
        seconds = analysis_seconds(log.parent) if log.name == "run.log" else None
        if seconds is None:
            seconds = printed_seconds(log)
        if seconds is None:
            untimed.append(log)
        else:
            timed[log] = seconds
    return timed, untimed


def main(argv):
    build_dir = Path(argv[1] if len(argv) > 1 else "build/signoff")
    timed, untimed = cost(build_dir)
    print(f"ngspice_runs = {len(timed) + len(untimed)}")
    print(f"ngspice_analysis_s = {sum(timed.values()):.1f}")
    if timed:
        slowest = max(timed, key=timed.get)
        print(f"slowest_run_s = {timed[slowest]:.1f} ({slowest.parent.relative_to(build_dir)})")
    # command benches run ngspice from their own scripts and may print no rusage
    for log in untimed:
        print(f"untimed run: {log.parent.relative_to(build_dir)}")


if __name__ == "__main__":
    main(sys.argv)
