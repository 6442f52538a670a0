from pathlib import Path

import pytest

from kerquad import logic

CASES = Path(__file__).parent / "cases"


# COUNT LINES

def test_count_reads_its_own_line():
    text = "FAIL case: trim 17\nfailures = 12\nunknown_outputs = 3\n"
    assert logic.count(text, "failures") == 12
    assert logic.count(text, "unknown_outputs") == 3


@pytest.mark.parametrize("text", [
    "",
    "unknown_outputs = 0\n",
    "failures: 0\n",
    "failures =\n",
    "failures = none\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = 0 1\n",
    "failures = 0\nfailures = 0\n",
])
def test_count_missing_garbled_or_repeated_fails(text):
    with pytest.raises(logic.LogicError):
        logic.count(text, "failures")


# ICARUS RUNS

def test_run_returns_the_printed_count(tmp_path):
    assert logic.run("count", "failures", [CASES / "logic_count.sv"], tmp_path) == 2


def test_run_fails_on_a_compile_error(tmp_path):
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.run("broken", "failures", [CASES / "logic_broken.sv"], tmp_path)


def test_run_fails_when_the_simulation_stops_with_an_error(tmp_path):
    with pytest.raises(logic.LogicError, match="vvp exited"):
        logic.run("fatal", "failures", [CASES / "logic_fatal.sv"], tmp_path)


def test_run_fails_on_a_missing_source(tmp_path):
    with pytest.raises(logic.LogicError, match="missing file"):
        logic.run("count", "failures", [CASES / "logic_absent.sv"], tmp_path)


def test_main_fails_without_iverilog(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logic.shutil, "which", lambda name: None if name == "iverilog" else "/bin/true")
    assert logic.main(["--out", str(tmp_path)]) != 0
    assert "missing tool: iverilog" in capsys.readouterr().err


def test_main_fails_without_a_count_line(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logic, "BENCHES", {"bench": (CASES / "logic_count.sv", "unknown_outputs")})
    assert logic.main(["--out", str(tmp_path)]) != 0
    assert "no 'unknown_outputs = N' line" in capsys.readouterr().err
