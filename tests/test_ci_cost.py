import pytest

from scripts import ci_cost

LOG = "Total analysis time (seconds) = {}\n"


def _run(root, name, *seconds):
    folder = root / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("".join(LOG.format(value) for value in seconds))


def test_sum_and_slowest(tmp_path, capsys):
    _run(tmp_path, "spec/sfdr/tt", 400.0)
    _run(tmp_path, "spec/rejection/ff_cold", 300.0, 500.0)
    _run(tmp_path, "spec/function/tt", 200.0)
    ci_cost.main(["ci_cost", str(tmp_path)])
    out = capsys.readouterr().out
    assert "ngspice_runs = 3" in out
    assert "ngspice_analysis_s = 1400.0" in out
    assert "slowest_run_s = 800.0 (spec/rejection/ff_cold)" in out


def test_slowest_in_either_order(tmp_path, capsys):
    _run(tmp_path, "a", 900.0)
    _run(tmp_path, "b", 100.0)
    ci_cost.main(["ci_cost", str(tmp_path)])
    assert "slowest_run_s = 900.0 (a)" in capsys.readouterr().out


def test_untimed_run_is_named(tmp_path, capsys):
    _run(tmp_path, "timed", 10.0)
    (tmp_path / "noise").mkdir()
    (tmp_path / "noise" / "run.log").write_text("no rusage here\n")
    ci_cost.main(["ci_cost", str(tmp_path)])
    out = capsys.readouterr().out
    assert "ngspice_runs = 2" in out
    assert "untimed run: noise" in out


def test_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="no run.log or command.log"):
        ci_cost.main(["ci_cost", str(tmp_path / "absent")])


def test_command_bench_prints_its_own_seconds(tmp_path, capsys):
    _run(tmp_path, "spec/sfdr/tt", 400.0)
    (tmp_path / "spec/model/tt").mkdir(parents=True)
    (tmp_path / "spec/model/tt/command.log").write_text("rejection_error_db = 0.7\nanalysis_s = 255.5\n")
    ci_cost.main(["ci_cost", str(tmp_path)])
    out = capsys.readouterr().out
    assert "ngspice_analysis_s = 655.5" in out
    assert "untimed" not in out


def test_garbled_printed_seconds_stay_untimed(tmp_path, capsys):
    (tmp_path / "model").mkdir()
    (tmp_path / "model" / "command.log").write_text("analysis_s = fast\n")
    ci_cost.main(["ci_cost", str(tmp_path)])
    out = capsys.readouterr().out
    assert "ngspice_analysis_s = 0.0" in out
    assert "untimed run: model" in out
