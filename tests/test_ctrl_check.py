"""ctrl check bench: the run edges of its sequence, the loads it reads from the cells, garbled waves."""
import importlib.util
import os

import pytest

from tools import records

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def _bench():
    spec = importlib.util.spec_from_file_location("ctrl_check", os.path.join(ROOT, "benches", "ctrl_check.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_run_edges_follow_en_or_test():
    bench = _bench()
    en = [(0, 0), (10, 1), (30, 0), (50, 1)]
    test = [(0, 0), (20, 1), (40, 0)]
    # run rises at 10, stays up through the hand-over at 20 to 30, falls at 40, rises at 50
    assert bench.run_edges(en, test) == [(10, True), (40, False), (50, True)]
    assert bench.run_edges(test, en) == [(10, True), (40, False), (50, True)]


def test_the_sequence_asks_both_edges_of_run():
    bench = _bench()
    edges = bench.run_edges(bench.EN, bench.TEST)
    assert sum(1 for _, up in edges if up) >= 3
    assert sum(1 for _, up in edges if not up) >= 3


def test_loads_hold_the_gates_that_the_outputs_reach():
    bench = _bench()
    lines, kit = bench.switch_loads(bench.OUTPUTS + bench.SWITCH_LINES)
    on_net = {}
    for line in lines:
        tok = line.split()
        net = tok[1] if tok[0].startswith("cw") else tok[2]
        on_net.setdefault(net, []).append(tok[0])
    # the three ring clamps in the VCO on clamp, the two on clampb
    assert sum(1 for name in on_net["clamp"] if name.startswith("xvco_")) == 3
    assert sum(1 for name in on_net["clampb"] if name.startswith("xvco_")) == 2
    # the loop filter's preset switch and divider switch on preset
    assert {"xlf_xm_presn", "xlf_xm_divn"} <= set(on_net["preset"])
    # each DAC switch line: one switch gate and the top's wire load
    for k in range(1, 16):
        assert sorted(n[:4] for n in on_net["seg%d" % k]) == ["cw_s", "xvco"]
    # the detector's two clock gates on rx_on are kit cells
    assert kit == ["sky130_fd_sc_hd__and2_2"]
    assert sum(1 for name in on_net["rx_on"] if name.startswith("xbb_")) == 2


def test_clock_points_increase_and_stop_outside_their_spans():
    bench = _bench()
    text = bench.clock([(0, 100e-9), (1e-6, 1.1e-6)])
    points = text[len("pwl("):-1].split()
    times = [float(x) for x in points[0::2]]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert not any(150e-9 < x < 1e-6 for x in times)
    assert sum(1 for v in points[1::2] if v == "{vdd}") == 2 * (9 + 9)


def test_garbled_or_short_wave_file_fails(tmp_path):
    bench = _bench()
    bench_dir = tmp_path / "run"
    bench_dir.mkdir()
    with pytest.raises(records.RecordError):
        bench.waves(str(bench_dir))
    (bench_dir / "wave.txt").write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(records.RecordError):
        bench.waves(str(bench_dir))
