import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "area"

spec = importlib.util.spec_from_file_location("area_estimate", ROOT / "scripts" / "area_estimate.py")
area_estimate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(area_estimate)


def test_routed_die_area():
    area, cells = area_estimate.routed_area((CASES / "routed_block.def").read_text())
    assert area == pytest.approx(47.32 * 47.32)
    assert cells == 3


def test_database_units_and_offset_die():
    text = (CASES / "routed_block.def").read_text()
    text = text.replace("MICRONS 1000", "MICRONS 2000").replace("( 0 0 ) ( 47320 47320 )", "( 1000 -2000 ) ( 21000 38000 )")
    area, _ = area_estimate.routed_area(text)
    assert area == pytest.approx(10 * 20)


def test_sequencer_area_comes_from_the_routed_def(monkeypatch):
    monkeypatch.setattr(area_estimate, "ROUTED_DEF", CASES / "routed_block.def")
    area, cells = area_estimate.sequencer_area()
    assert area == pytest.approx(2239.18, abs=0.01)
    monkeypatch.setattr(area_estimate, "ROUTED_DEF", ROOT / "build" / "no_flow" / "6_final.def")
    with pytest.raises(SystemExit):
        area_estimate.sequencer_area()


def test_missing_or_garbled_def_fails():
    text = (CASES / "routed_block.def").read_text()
    with pytest.raises(SystemExit):
        area_estimate.routed_area(text.replace("DIEAREA", "DIE_AREA"))
    with pytest.raises(SystemExit):
        area_estimate.routed_area(text.replace("UNITS DISTANCE MICRONS 1000 ;\n", ""))
    with pytest.raises(SystemExit):
        area_estimate.routed_area(text.replace("( 47320 47320 )", "( 0 47320 )"))
    with pytest.raises(SystemExit):
        area_estimate.routed_area("")
