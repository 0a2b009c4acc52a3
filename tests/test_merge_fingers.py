import pytest

from tools import merge_fingers

NETLIST = """* test
.subckt blk a b g vdd
X0 a g b vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.5 l=2
X1 b g a vdd sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.1 ps=1 w=0.5 l=2
X2 a g b vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1
+ as=0.2 ps=2 w=0.5 l=2
X3 a g b vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=1 l=2
X4 a vdd sky130_fd_pr__cap_mim_m3_1 l=1 w=1
C0 a b 1.5f
.ends
"""


def test_parallel_fingers_become_one_line_with_their_count():
    merged, before, after = merge_fingers.merge(NETLIST)
    lines = [l for l in merged.splitlines() if l.startswith("X")]
    assert (before, after) == (4, 2)
    assert lines[0].startswith("X0 ") and lines[0].endswith(" m=3")
    assert lines[1].startswith("X3 ") and "m=" not in lines[1]
    assert "X4 a vdd sky130_fd_pr__cap_mim_m3_1" in merged and "C0 a b 1.5f" in merged


def test_fingers_on_other_nets_stay_apart():
    text = NETLIST.replace("X1 b g a vdd", "X1 b g c vdd")
    _, before, after = merge_fingers.merge(text)
    assert (before, after) == (4, 3)


def test_garbled_parameter_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(NETLIST.replace("w=1 l=2", "w=1 l2"))


def test_existing_multiplier_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(NETLIST.replace("w=1 l=2", "w=1 l=2 m=2"))


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main(["x", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
