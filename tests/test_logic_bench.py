import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "tb" / "logic_bench.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)
LogicError = logic_bench.LogicError


def test_clean_run():
    failures, unknown, reports = logic_bench.parse((CASES / "clean.txt").read_text())
    assert (failures, unknown, reports) == (0, 0, [])


def test_failures_and_unknowns_are_counted_apart():
    failures, unknown, reports = logic_bench.parse((CASES / "failing.txt").read_text())
    assert (failures, unknown) == (2, 1)
    assert len(reports) == 3


def test_counts_that_disagree_with_the_reports_fail():
    text = (CASES / "failing.txt").read_text()
    with pytest.raises(LogicError):
        logic_bench.parse(text.replace("failures = 2", "failures = 1"))
    with pytest.raises(LogicError):
        logic_bench.parse(text.replace("unknown_outputs = 1", "unknown_outputs = 2"))


def test_unfinished_run_fails():
    with pytest.raises(LogicError):
        logic_bench.parse((CASES / "unfinished.txt").read_text())


def test_missing_figure_or_unknown_line_fails():
    text = (CASES / "clean.txt").read_text()
    with pytest.raises(LogicError):
        logic_bench.parse(text.replace("unknown_outputs = 0\n", ""))
    with pytest.raises(LogicError):
        logic_bench.parse(text + "failures = 0\n")
    with pytest.raises(LogicError):
        logic_bench.parse(text + "VCD warning: no dump file\n")
    with pytest.raises(LogicError):
        logic_bench.parse(text.replace("failures = 0", "failures = none"))
