import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kerquad import raw

from . import rawfile

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def divider(tmp_path_factory):
    """The raw file of a resistive divider, simulated afresh since no waveform is kept in the tree."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("divider")
    shutil.copy(CASES / "divider.cir", folder)
    subprocess.run(["ngspice", "-b", "divider.cir"], cwd=folder, check=True, capture_output=True)
    return folder / "divider.raw"


def test_known_trace_values(divider):
    traces = raw.read(divider, ["time", "v(out)"])
    assert traces["v(out)"][-1] == pytest.approx(0.5, rel=1e-6)
    assert traces["time"][0] == 0


def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "absent.raw")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: nothing\nthis is no raw file\n" + bytes(range(256)))
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_truncated_file_fails(tmp_path, divider):
    path = tmp_path / "cut.raw"
    data = divider.read_bytes()
    path.write_bytes(data[: len(data) - 37])
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_absent_trace_fails(divider):
    with pytest.raises(raw.RawError):
        raw.read(divider, ["v(nowhere)"])


def test_written_file_reads_back(tmp_path):
    path = rawfile.write(tmp_path / "ok.raw", {"time": np.arange(4.0), "v(a)": np.array([0.0, 1.0, 2.0, 3.0])})
    assert raw.read(path, ["v(a)"])["v(a)"][2] == pytest.approx(2.0)


def test_complex_file_reads_back(tmp_path):
    path = rawfile.write(tmp_path / "ac.raw", {"frequency": np.array([1.0, 10.0, 100.0]) + 0j,
                                                 "v(a)": np.array([1 + 1j, 0.5j, -2.0])}, plot="AC Analysis")
    assert raw.read(path, ["v(a)"])["v(a)"][1] == pytest.approx(0.5j)


def test_lowered_point_count_fails(tmp_path):
    path = rawfile.write(tmp_path / "short.raw", {"time": np.arange(4.0), "v(a)": np.ones(4)}, points=3)
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_trailing_bytes_fail(tmp_path):
    path = rawfile.write(tmp_path / "tail.raw", {"time": np.arange(4.0), "v(a)": np.ones(4)}, tail=b"\0" * 16)
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_nan_data_fails(tmp_path):
    path = rawfile.write(tmp_path / "nan.raw", {"time": np.arange(4.0), "v(a)": np.full(4, np.nan)})
    with pytest.raises(raw.RawError):
        raw.read(path)
