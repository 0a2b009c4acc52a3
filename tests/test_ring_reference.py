"""The ring bench reads I_osc from the reference diode of whatever kit model the cell gives it."""
import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("ring_bench", os.path.join(ROOT, "benches", "ring.py"))
ring_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring_bench)


def cell(tmp_path, text):
    (tmp_path / "vco.spice").write_text(text)
    return str(tmp_path)


def test_model_of_the_reference(tmp_path):
    folder = cell(tmp_path, ".subckt vco vdd vss\n"
                            "xnpref osc_p osc_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1\n"
                            "xnref nref_d osc_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5  $ diode\n.ends vco\n")
    assert ring_bench.reference_model(folder) == "sky130_fd_pr__nfet_01v8_lvt"


def test_regular_model(tmp_path):
    folder = cell(tmp_path, "xnref osc_n osc_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1\n")
    assert ring_bench.reference_model(folder) == "sky130_fd_pr__nfet_01v8"


def test_missing_reference_fails(tmp_path):
    folder = cell(tmp_path, "xnref_x osc_n osc_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1\n")
    with pytest.raises(SystemExit):
        ring_bench.reference_model(folder)


def test_garbled_reference_fails(tmp_path):
    folder = cell(tmp_path, "xnref osc_n osc_n\n")
    with pytest.raises(SystemExit):
        ring_bench.reference_model(folder)
