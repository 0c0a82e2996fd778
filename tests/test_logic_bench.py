import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_figures_are_read():
    log = read("logic_good.log")
    assert logic.figure(log, "checks") == 1397
    assert logic.figure(log, "failures") == 0


def test_a_figure_printed_twice_fails():
    with pytest.raises(logic.BenchError):
        logic.figure(read("logic_twice.log"), "failures")


def test_a_garbled_figure_fails():
    log = read("logic_garbled.log")
    with pytest.raises(logic.BenchError):
        logic.figure(log, "checks")
    with pytest.raises(logic.BenchError):
        logic.figure(log, "failures")


def test_a_cut_log_fails():
    with pytest.raises(logic.BenchError):
        logic.figure(read("logic_cut.log"), "failures")


def bench(monkeypatch, tmp_path, capsys, model):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "MODEL", model)
    code = logic.main()
    return code, capsys.readouterr().out


def test_a_missing_model_fails(monkeypatch, tmp_path, capsys):
    code, out = bench(monkeypatch, tmp_path, capsys, "tests/cases/no_such_model.sv")
    assert code != 0
    assert "failures =" not in out


def test_a_model_that_does_not_build_fails(monkeypatch, tmp_path, capsys):
    code, out = bench(monkeypatch, tmp_path, capsys, "tests/cases/column_model_broken.sv")
    assert code != 0
    assert "failures =" not in out


def test_a_simulator_that_stops_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logic, "VVP", "false")
    code, out = bench(monkeypatch, tmp_path, capsys, logic.MODEL)
    assert code != 0
    assert "failures =" not in out


def test_a_stuck_flag_is_counted(monkeypatch, tmp_path, capsys):
    # a flag stuck at 1 keeps every code bit and gives every pixel EXP 0
    code, out = bench(monkeypatch, tmp_path, capsys, "tests/cases/column_model_stuck.sv")
    assert code == 0
    assert logic.figure(out, "failures") > len(logic.CASES) * 3 * 16
    assert logic.figure(out, "unknown_outputs") == 0
