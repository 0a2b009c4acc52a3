"""The ring bench's wire loads: each net's wiring summed from an extraction, and added to a copy of the cell."""
import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("ring_bench", os.path.join(ROOT, "benches", "ring.py"))
ring_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring_bench)

EXTRACTED = """* vco, extracted by Magic
.subckt vco vdd vss
X1 ring0 ring4 sp0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Cw0 ring0 vss 1.5e-15
Cw1 ring0 ring4 0.6e-15
Cw2 osc_n vss 4e-14
Cw3 ring4 vdd 2e-16
.ends vco
"""

CELL = """.subckt vco vdd vss
xpi0 ring0 ring4 sp0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15  $ switch
xni0 ring0 ring4 sn0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15  $ switch
xnref osc_n osc_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
.ends vco
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def cells(tmp_path, vco=CELL):
    folder = tmp_path / "cells"
    folder.mkdir()
    for cell in ("bias", "lf", "cp"):
        (folder / (cell + ".spice")).write_text(".subckt %s a\n.ends %s\n" % (cell, cell))
    (folder / "vco.spice").write_text(vco)
    return str(folder)


def test_sums_each_net_both_ends(tmp_path):
    loads = ring_bench.wire_loads(write(tmp_path, "x.spice", EXTRACTED), ["ring0", "ring4", "osc_n"])
    assert loads["ring0"] == pytest.approx(2.1e-15)
    assert loads["ring4"] == pytest.approx(0.8e-15)
    assert loads["osc_n"] == pytest.approx(40e-15)


def test_missing_net_fails(tmp_path):
    with pytest.raises(SystemExit):
        ring_bench.wire_loads(write(tmp_path, "x.spice", EXTRACTED), ["ring0", "ring1"])


def test_garbled_extraction_fails(tmp_path):
    for bad in ("Cw9 ring0 vss 1.5e-15x\n", "Cw9 ring0 vss\n", "Cw9 ring0 vss -1e-15\n", "Cw9 ring0 vss nan\n"):
        with pytest.raises(SystemExit):
            ring_bench.wire_loads(write(tmp_path, "x.spice", EXTRACTED + bad), ["ring0"])
    with pytest.raises(OSError):
        ring_bench.wire_loads(str(tmp_path / "none.spice"), ["ring0"])


def test_loads_go_into_a_copy_before_ends(tmp_path):
    source = cells(tmp_path)
    folder = ring_bench.wired_cells(str(tmp_path / "wired"), {"ring0": 4.33e-15, "osc_n": 60.04e-15}, source)
    lines = open(os.path.join(folder, "vco.spice")).read().splitlines()
    assert lines[-1] == ".ends vco"
    assert "cw_ring0 ring0 vss 4.33f  $ extracted wiring" in lines
    assert "cw_osc_n osc_n vss 60.04f  $ extracted wiring" in lines
    assert lines.index("cw_ring0 ring0 vss 4.33f  $ extracted wiring") > lines.index("xnref osc_n osc_n vss vss "
                                                                                    "sky130_fd_pr__nfet_01v8 w=4 l=1")
    assert open(os.path.join(source, "vco.spice")).read() == CELL
    for cell in ("bias", "lf", "cp"):
        assert os.path.exists(os.path.join(folder, cell + ".spice"))


def test_unknown_net_or_double_load_fails(tmp_path):
    source = cells(tmp_path)
    with pytest.raises(SystemExit):
        ring_bench.wired_cells(str(tmp_path / "a"), {"ring7": 1e-15}, source)
    wired = CELL.replace(".ends vco", "cw_oscn osc_n vss 60f  $ as extracted\n.ends vco")
    other = tmp_path / "other"
    other.mkdir()
    source = cells(other, wired)
    with pytest.raises(SystemExit):
        ring_bench.wired_cells(str(tmp_path / "b"), {"osc_n": 60e-15}, source)


def test_cell_without_ends_fails(tmp_path):
    source = cells(tmp_path, CELL.replace(".ends vco", ".ends"))
    with pytest.raises(SystemExit):
        ring_bench.wired_cells(str(tmp_path / "w"), {"ring0": 1e-15}, source)
