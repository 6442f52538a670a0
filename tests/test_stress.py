import numpy as np
import pytest

from kerquad import stress

CELLS = """.subckt pair vdda vss in out
XM1 out in vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XM2 out in vdda vdda sg13_hv_pmos w=1u l=1u ng=1 m=1
.ends
"""

DECK = """stress test deck
.include cells.spice
xdut supply 0 a b pair
xsecond supply 0 b c pair
.control
tran 1n 10n
.endc
"""


@pytest.fixture()
def netlist(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(DECK)
    return stress.read_netlist(tmp_path / "run.sp", tmp_path / "cells.spice")


def test_devices_get_raw_node_names(netlist):
    found = dict(stress.devices(*netlist))
    assert found["xdut.xm1"] == ["b", "a", "0", "0"]
    assert found["xsecond.xm2"] == ["c", "b", "supply", "supply"]


def test_largest_vds_found_in_either_order(netlist):
    found = stress.devices(*netlist)
    rows = np.arange(3)
    traces = {"v(supply)": np.full(3, 3.6), "v(a)": np.array([0.0, 3.6, 0.0]), "v(b)": np.array([3.6, 0.0, 3.3]),
              "v(c)": np.array([0.1, 3.5, 0.2])}
    worst = stress.largest(traces, found, rows)
    assert worst["vgs"][0] == pytest.approx(3.6)
    assert worst["vds"][0] == pytest.approx(3.6)
    traces["v(a)"] = traces["v(a)"][::-1].copy()
    assert stress.largest(traces, found, rows)["vds"][0] == pytest.approx(3.6)


def test_missing_node_fails(netlist):
    found = stress.devices(*netlist)
    with pytest.raises(stress.StressError):
        stress.largest({"v(supply)": np.ones(2)}, found, np.arange(2))


def test_port_count_mismatch_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text("deck\nxdut supply 0 a pair\n")
    with pytest.raises(stress.StressError):
        stress.devices(*stress.read_netlist(tmp_path / "run.sp", tmp_path / "cells.spice"))


def test_body_pairs_and_device_named(netlist):
    found = stress.devices(*netlist)
    rows = np.arange(2)
    # xsecond.xm1 has its body on ground while its drain c rises to 3.7 V
    traces = {"v(supply)": np.full(2, 3.3), "v(a)": np.zeros(2), "v(b)": np.array([0.2, 0.1]),
              "v(c)": np.array([0.3, 3.7])}
    worst = stress.largest(traces, found, rows)
    assert worst["vdb"] == (pytest.approx(3.7), "xsecond.xm1")
    assert worst["any"][0] == pytest.approx(3.7)
    assert worst["any"][1] in ("xsecond.xm1 vds", "xsecond.xm1 vdb")
    traces["v(b)"] = traces["v(b)"][::-1].copy()
    traces["v(c)"] = traces["v(c)"][::-1].copy()
    assert stress.largest(traces, found, rows)["vdb"] == (pytest.approx(3.7), "xsecond.xm1")


def test_largest_pair_names_the_later_device(netlist):
    found = stress.devices(*netlist)
    rows = np.arange(1)
    traces = {"v(supply)": np.full(1, 3.0), "v(a)": np.zeros(1), "v(b)": np.full(1, 1.0), "v(c)": np.full(1, 3.62)}
    worst = stress.largest(traces, found, rows)
    assert worst["vgd"] == (pytest.approx(2.62), "xsecond.xm1")
    assert worst["vgb"] == (pytest.approx(3.0), "xdut.xm2")
    assert worst["vsb"][0] == 0.0
