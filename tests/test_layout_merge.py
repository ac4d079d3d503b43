# Merging of extracted fingers

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell a b g vssa
X0 a g vssa vssa sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=9 l=0.18
X1 vssa g a vssa sky130_fd_pr__nfet_01v8 ad=3 pd=7 as=1.5 ps=5 w=9 l=0.18
X2 b g vssa vssa sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=9 l=0.18
X3 a g vssa vssa sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.18
X4 a b vssa sky130_fd_pr__res_high_po_0p35 l=10
Cw0 a vssa 1e-15
.ends cell
"""


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_become_one_device():
    text, before, after = merge.merge(NETLIST)
    assert (before, after) == (4, 3)
    first = devices(text)[0]
    assert first.startswith("X0 a g vssa vssa sky130_fd_pr__nfet_01v8 w=18 l=0.18 nf=2")


def test_areas_follow_their_nets_when_fingers_are_flipped():
    first = devices(merge.merge(NETLIST)[0])[0]
    # Net a gets 1 (X0 drain) + 1.5 (X1 source), vssa gets 2 + 3
    assert "ad=2.5 as=5 pd=9 ps=13" in first


def test_other_width_net_or_device_stays_apart():
    lines = devices(merge.merge(NETLIST)[0])
    assert any(line.startswith("X2 b g vssa") and "nf=1" in line for line in lines)
    assert any(line.startswith("X3 a g vssa") and "w=4 " in line for line in lines)
    assert "X4 a b vssa sky130_fd_pr__res_high_po_0p35 l=10" in lines


def test_wiring_capacitance_passes_through():
    assert "Cw0 a vssa 1e-15" in merge.merge(NETLIST)[0]


def test_garbled_transistor_fails():
    with pytest.raises(ValueError):
        merge.merge("X0 a g vssa vssa sky130_fd_pr__nfet_01v8 ad=1 pd=4 w=9 l=0.18\n")
    with pytest.raises(ValueError):
        merge.merge("X0 a g vssa vssa sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=9 l=0.18 junk\n")
