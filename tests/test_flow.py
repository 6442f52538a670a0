import json

import pytest

from kerquad import flow

STA_LOG = """OpenROAD 26Q2
[INFO ODB-0227] LEF file: sg13g2_tech.lef, created 10 layers
worst slack max 9.7143
worst slack min -0.0412
"""

ROUTE_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 54.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 91.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
"""

DRC_REPORT = """violation type: Short
	srcs: net_a net_b
	bbox = ( 10.1, 20.2 ) - ( 10.4, 20.5) on Layer Metal2
violation type: Metal2.a
	srcs: net_c
	bbox = ( 30.1, 40.2 ) - ( 30.4, 40.5) on Layer Metal2
"""


# SLACK

def test_slacks_keep_their_sign():
    assert flow.parse_slacks(STA_LOG) == {"setup": 9.7143, "hold": -0.0412}


def test_slacks_in_either_order():
    swapped = "worst slack min 0.25\nworst slack max -1.5e-1\n"
    assert flow.parse_slacks(swapped) == {"setup": -0.15, "hold": 0.25}


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 9.7143\n",
    "worst slack max 9.7143\nworst slack min 0.4x\n",
    "worst slack max INF\nworst slack min 0.41\n",
    "worst slack max 1e30\nworst slack min 0.41\n",
    STA_LOG + "worst slack min 0.41\n",
])
def test_slacks_missing_or_garbled_fail(text):
    with pytest.raises(ValueError):
        flow.parse_slacks(text)


# ROUTE

def test_violations_after_the_last_iteration():
    assert flow.parse_violations(ROUTE_LOG) == 3
    assert flow.parse_violations(ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 0.\n") == 0


@pytest.mark.parametrize("text", ["", "[INFO DRT-0199]   Number of violations = many.\n"])
def test_violations_missing_or_garbled_fail(text):
    with pytest.raises(ValueError):
        flow.parse_violations(text)


def test_report_markers():
    assert flow.count_markers(DRC_REPORT) == 2
    assert flow.count_markers("") == 0


# SIZE

def test_size_from_metrics():
    metrics = {"finish__design__instance__count__stdcell": 461, "finish__design__instance__area__stdcell": 6361.29}
    assert flow.parse_size(json.dumps(metrics)) == (461, 6361.29)


@pytest.mark.parametrize("text", ["{}", "{\"finish__design__instance__count__stdcell\": 461", ""])
def test_size_missing_or_garbled_fails(text):
    with pytest.raises(ValueError):
        flow.parse_size(text)


# BENCH

def test_bench_fails_without_the_flow(monkeypatch, tmp_path, capsys):
    class Done:
        returncode = 0
        stdout = stderr = ""

    monkeypatch.setattr(flow, "WORK", tmp_path / "missing")
    monkeypatch.setattr(flow.subprocess, "run", lambda *args, **kwargs: Done())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main() != 0
    assert "6_final.odb" in capsys.readouterr().err


def test_bench_fails_when_make_fails(monkeypatch, tmp_path):
    class Done:
        returncode = 2
        stdout = stderr = "make: *** [flow] Error 1"

    monkeypatch.setattr(flow.subprocess, "run", lambda *args, **kwargs: Done())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main() != 0
