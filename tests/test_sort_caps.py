import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("sort_caps", ROOT / "scripts" / "sort_caps.py")
sort_caps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sort_caps)

HEAD = [".subckt core a b c", "X0 a b c c sg13_hv_nmos w=1u l=1u"]
FIRST = ["C0 b a 1f", "C1 c vss 2f $ **FLOATING", "C2 a c 3f"]
SECOND = ["C0 c a 3f", "C1 a b 1f", "C2 vss c 2f $ **FLOATING"]


def test_two_orders_give_one_netlist():
    one = sort_caps.sort_caps(HEAD + FIRST + [".ends"])
    other = sort_caps.sort_caps(HEAD + SECOND + [".ends"])
    assert one == other
    assert one == HEAD + ["C0 a b 1f", "C1 a c 3f", "C2 c vss 2f $ **FLOATING", ".ends"]


def test_devices_and_other_lines_kept():
    assert sort_caps.sort_caps(HEAD + [".ends"]) == HEAD + [".ends"]


def test_garbled_capacitor_fails():
    with pytest.raises(ValueError):
        sort_caps.sort_caps(HEAD + ["C0 a 1f", ".ends"])
