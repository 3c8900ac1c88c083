"""Results tables of the README and the datasheet, written from the build of a signoff run.

Usage: python3 scripts/results_tables.py LABEL [--build BUILD_DIR] [--check]
"""
import argparse
import csv
import fnmatch
import json
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts.post import analysis_seconds  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ["signoff/agas.toml", "signoff/core.toml"]
PENDING = "signoff/pending"
DOCUMENTS = ["README.md", "doc/datasheet.md"]
BEGIN = "<!-- results_tables begin -->"
END = "<!-- results_tables end -->"
HEADER = ["row", "where", "value", "unit", "netlist"]
SOURCES = {"schematic": "schematic", "layout": "extracted layout", "configured": "bench circuit alone"}
# Command benches whose figures come from the model, the RTL or the routed flow rather than a netlist
BENCH_SOURCES = {
    "model": "model against the schematic with agas_core extracted",
    "model_params": "model, parameters from block runs with agas_core extracted",
    "logic": "RTL in the model, Icarus",
    "flow": "routed sequencer, OpenSTA",
}
REASON_WORDS = 20
# a clause such as "0.720 ns at ss_cold against 0.7 ns, since ..." repeats the table
FIGURE_AGAINST_LIMIT = re.compile(r"^-?[0-9][^;]*? against -?[0-9.]+(?: [A-Za-z%]+)?(?:,\s*(.*))?$")


class TableError(Exception):
    pass


# inputs

def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: cannot read ({error})") from error


class Config:
    """One signoff configuration with its included limits, as signoff reads it."""

    def __init__(self, root, path):
        self.path = Path(path)
        own = load_toml(root / self.path)
        self.name = own.get("name", self.path.stem)
        includes = own.get("include", [])
        if isinstance(includes, str):
            includes = [includes]
        locked = [load_toml(root / include) for include in includes]
        self.corners = []
        self.typical = []
        self.rows = []
        parts = [(table, True) for table in locked] + [(own, False)]
        for part, _ in parts:
            self.corners += [corner["name"] for corner in part.get("corner", [])]
            self.typical += [corner["name"] for corner in part.get("corner", []) if corner.get("process") == "tt"]
        for part, from_limits in parts:
            for spec in part.get("spec", []):
                self.rows.append(Row(self, spec, from_limits))
        self.extracted = [cell["name"] for cell in own.get("cell", []) if cell.get("layout")]
        library = own.get("library", {})
        if library.get("layout"):
            self.extracted += library.get("cells", [])


class Row:
    def __init__(self, config, spec, from_limits):
        self.config = config
        self.name = spec["name"]
        self.bench, _, self.figure = spec["figure"].partition(".")
        self.low = spec.get("min")
        self.high = spec.get("max")
        if self.low is None and self.high is None:
            raise TableError(f"{config.path}: row {self.name} has neither min nor max")
        if self.low is not None and self.high is not None and self.low > self.high:
            raise TableError(f"{config.path}: row {self.name} has min above max")
        self.unit = spec.get("unit", "")
        self.stretch = spec.get("stretch", False)
        self.samples = spec.get("samples", 0)
        # mismatch samples run at the typical corner alone
        default = config.typical if self.samples else config.corners
        self.corners = spec.get("corners", default)
        self.at = spec.get("at", {})
        self.specification = from_limits
        self.values = {}
        self.netlists = set()

    def meets(self, value):
        if self.low is not None and value < self.low:
            return False
        if self.high is not None and value > self.high:
            return False
        return True

    def worst(self, values):
        """The value furthest past, or nearest to, the row's limit."""
        if self.low is not None and self.high is not None:
            middle = (self.low + self.high) / 2
            return max(values, key=lambda value: abs(value - middle))
        if self.low is not None:
            return min(values)
        return max(values)

    def limit_text(self):
        if self.low is not None and self.high is not None:
            return f"{number(self.low)} to {number(self.high)}"
        if self.low is not None:
            return f"at least {number(self.low)}"
        return f"at most {number(self.high)}"


def number(value):
    if value == 0:
        return "0"
    if math.isinf(value):
        return "inf" if value > 0 else "-inf"
    return f"{value:.4g}"


def read_values(path):
    """values.csv of one configuration: (row, corner, value, netlist) for every figure."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error})") from error
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path}: header is not {','.join(HEADER)}")
    figures = []
    for number_, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise TableError(f"{path}:{number_}: {len(line)} fields, expected {len(HEADER)}")
        row, where, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError as error:
            raise TableError(f"{path}:{number_}: value {text!r} is not a number") from error
        if math.isnan(value):
            raise TableError(f"{path}:{number_}: value is nan")
        if not where:
            raise TableError(f"{path}:{number_}: no corner")
        figures.append((row, where, value, unit, netlist))
    return figures


def attach_values(config, build):
    path = build / config.name / "spec" / "values.csv"
    rows = {row.name: row for row in config.rows}
    for name, where, value, unit, netlist in read_values(path):
        if name not in rows:
            raise TableError(f"{path}: row {name} is not in {config.path}")
        if unit != rows[name].unit:
            raise TableError(f"{path}: row {name} is in {unit!r}, its limit in {rows[name].unit!r}")
        corner = where.split()[0]
        if corner not in config.corners:
            raise TableError(f"{path}: row {name} has unknown corner {corner}")
        rows[name].values.setdefault(corner, []).append(value)
        rows[name].netlists.add(netlist)


def read_pending(path):
    entries = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error})") from error
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        entries[key] = reason.strip()
    return entries


def pending_reason(pending, config, row):
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) < 3 or parts[1] != "spec":
            continue
        if fnmatch.fnmatchcase(config.name, parts[0]) and fnmatch.fnmatchcase(row.name, parts[2].split("/")[0]):
            return reason
    return None


def shorten(reason):
    """The gist of a pending reason: its first clause that is more than the figure against the limit."""
    clauses = [re.sub(r"\s*\([^)]*\)", "", clause).strip() for clause in reason.split(";")]
    clauses = [clause for clause in clauses if clause]
    if not clauses:
        return "no reason given"
    clause = clauses[0]
    figure = FIGURE_AGAINST_LIMIT.match(clause)
    if figure:
        clause = figure.group(1) or (clauses[1] if len(clauses) > 1 else clause)
        clause = re.sub(r"^(since|because|as|so) ", "", clause)
    head, colon, _ = clause.partition(": ")
    if colon and len(head.split()) >= 3:
        clause = head
    words = clause.rstrip(",.").split()
    if len(words) > REASON_WORDS:
        kept = " ".join(words[:REASON_WORDS])
        clause = kept[:kept.rindex(",")] if "," in kept else kept + " ..."
    return " ".join(clause.split()).rstrip(",.")


# judging

def status(row, reason):
    if reason is not None:
        return f"open: {shorten(reason)}"
    missing = [corner for corner in row.corners if corner not in row.values]
    if len(missing) == len(row.corners):
        return "not run"
    if missing:
        return "not run at " + ", ".join(missing)
    met = all(row.meets(value) for values in row.values.values() for value in values)
    if row.stretch:
        return "met (stretch)" if met else "missed (stretch, gates nothing)"
    return "met" if met else "missed"


def cell(row, corner):
    if corner not in row.values:
        return ""
    values = row.values[corner]
    worst = row.worst(values)
    text = number(worst)
    if not row.meets(worst):
        text = f"**{text}**"
    if len(values) > 1:
        text += f" (worst of {len(values)})"
    return text


def source(row, build):
    names = {SOURCES.get(netlist, netlist) for netlist in row.netlists}
    if not names:
        return ""
    if row.bench in BENCH_SOURCES:
        return BENCH_SOURCES[row.bench]
    text = ", ".join(sorted(names))
    extracted = [name for name in row.config.extracted if uses_cell(build / row.config.name / "spec" / row.bench, name)]
    if extracted and "schematic" in names:
        text += " with " + ", ".join(extracted) + " extracted"
    return text


def uses_cell(bench_dir, name):
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s", re.IGNORECASE | re.MULTILINE)
    for netlist in sorted(bench_dir.glob("*/cells.spice")):
        if pattern.search(netlist.read_text(errors="replace")):
            return True
    return False


def row_label(row):
    text = f"{row.name} ({row.unit})" if row.unit else row.name
    notes = []
    if row.samples:
        notes.append(f"{row.samples} mismatch samples")
    for key, value in row.at.items():
        notes.append(f"{key} = {value}" if key != "temp" else f"at {value} C")
    if row.stretch:
        notes.append("stretch")
    return text + (", " + ", ".join(notes) if notes else "")


# CPU time

def bench_times(build, config):
    """Analysis seconds of every run of each bench, by run folder."""
    times = {}
    spec = build / config.name / "spec"
    for bench_dir in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = {}
        for run in sorted(path for path in bench_dir.iterdir() if path.is_dir()):
            runs[run.name] = seconds_of(run)
        times[bench_dir.name] = runs
    faults = build / config.name / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            runs = {}
            logs = list((fault / "run").rglob("run.log")) + list((fault / "run").rglob("command.log"))
            for log in sorted(logs):
                runs[str(log.parent.relative_to(fault / "run" / "spec"))] = seconds_of(log.parent)
            if runs:
                times[f"fault {fault.name}"] = runs
    return times


def seconds_of(run):
    seconds = analysis_seconds(run)
    if seconds is not None:
        return seconds
    # a deck's post-processing, or a command bench, prints its own sum
    for name in ("post.log", "command.log"):
        log = run / name
        if log.is_file():
            found = re.findall(r"^analysis_s = ([0-9.eE+-]+)$", log.read_text(errors="replace"), re.MULTILINE)
            if found:
                return float(found[-1])
    return None


def seconds_text(seconds):
    return "under 1" if seconds < 1 else f"{seconds:,.0f}"


def corner_of(run, corners):
    matches = [corner for corner in corners if run == corner or run.startswith(corner + "_")]
    return max(matches, key=len) if matches else run


# tables

def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return out


def verdict(build, config):
    report = build / config.name / "report.json"
    try:
        return "SIGNOFF " + json.loads(report.read_text())["verdict"]
    except (OSError, ValueError, KeyError):
        return "no recorded verdict"


def render(root, build, label, configs=CONFIGS, pending_path=PENDING):
    configs = [Config(root, path) for path in configs]
    for config in configs:
        attach_values(config, build)
    pending = read_pending(root / pending_path)
    corners = []
    for config in sorted(configs, key=lambda config: -len(config.corners)):
        corners += [corner for corner in config.corners if corner not in corners]

    verdicts = ", ".join(f"{config.path} ended in {verdict(build, config)}" for config in configs)
    out = [
        BEGIN,
        "<!-- generated by scripts/results_tables.py; run it again rather than editing these tables -->",
        "",
        f"These tables are generated by scripts/results_tables.py from {label}. In that run {verdicts}. "
        "A figure in bold misses its limit, and a corner with several runs shows the worst of them.",
        "",
    ]

    lines = []
    for config in configs:
        for row in config.rows:
            if row.specification:
                status_text = status(row, pending_reason(pending, config, row))
                lines.append([row_label(row), row.limit_text()] + [cell(row, corner) for corner in corners]
                             + [source(row, build), status_text])
    out += table(["Row", "Limit"] + corners + ["Netlist", "Status"], lines)

    out += ["", f"The project's own rows, from the same run, hold the blocks to their share of the budgets.", ""]
    lines = []
    for config in configs:
        for row in config.rows:
            if not row.specification:
                status_text = status(row, pending_reason(pending, config, row))
                lines.append([row_label(row), f"{row.bench} ({config.name})", row.limit_text()]
                             + [cell(row, corner) for corner in corners] + [source(row, build), status_text])
    out += table(["Own row", "Bench", "Limit"] + corners + ["Netlist", "Status"], lines)

    others = [(key, reason) for key, reason in pending.items() if ":spec:" not in key]
    if others:
        out += ["", "Open parts listed in signoff/pending besides the rows:", ""]
        out += table(["Part", "Reason"], [[key, shorten(reason)] for key, reason in others])

    out += ["", f"ngspice analysis seconds of each bench in {label}, at tt and at its slowest corner.", ""]
    lines = []
    total = 0.0
    for config in configs:
        for bench, runs in bench_times(build, config).items():
            timed = {run: seconds for run, seconds in runs.items() if seconds is not None}
            total += sum(timed.values())
            typical = [seconds for run, seconds in timed.items()
                       if corner_of(Path(run).name, corners) == "tt" and "sample" not in run]
            if not timed:
                typical_text = slow_text = all_text = "untimed"
            else:
                slowest = max(timed, key=timed.get)
                slow_text = f"{seconds_text(timed[slowest])} ({slowest})"
                typical_text = seconds_text(sum(typical)) if typical else "no tt run"
                all_text = seconds_text(sum(timed.values()))
            lines.append([f"{bench} ({config.name})", str(len(runs)), typical_text, slow_text, all_text])
    out += table(["Bench", "Runs", "tt (s)", "Slowest run (s)", "All runs (s)"], lines)
    out += ["", f"The runs add up to {total:,.0f} s of analysis. Command benches that print no ngspice "
            "rusage are listed as untimed.", END]
    return "\n".join(out) + "\n"


def splice(text, block, path):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TableError(f"{path}: needs exactly one {BEGIN} before one {END}")
    head = text[:text.index(BEGIN)]
    tail = text[text.index(END) + len(END):].lstrip("\n")
    return head + block + ("\n" + tail if tail else "")


def main(argv=None, configs=CONFIGS):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("label", help='words for the run, e.g. "the clean-clone CI run of commit a82bc32"')
    parser.add_argument("--build", default="build/signoff", help="folder that holds agas/ and core/ of a signoff run")
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--check", action="store_true", help="fail if a document differs from the generated tables")
    args = parser.parse_args(argv)
    root = Path(args.root)
    build = Path(args.build)
    try:
        block = render(root, build, args.label, configs)
        stale = []
        for name in DOCUMENTS:
            path = root / name
            text = path.read_text()
            new = splice(text, block, path)
            if new != text:
                stale.append(name)
                if not args.check:
                    path.write_text(new)
    except TableError as error:
        raise SystemExit(f"results_tables: {error}") from error
    if args.check and stale:
        raise SystemExit(f"results_tables: out of date in {', '.join(stale)}")
    for name in stale:
        print(f"results_tables: wrote {name}")


if __name__ == "__main__":
    main()
