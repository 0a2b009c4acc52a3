"""Ring figures: duty, window mean, errors against the reference point and the worst pick."""
import numpy as np
import pytest

from tools import edges, ring


def square(f, t_stop, duty, n=400000, v=1.8):
    t = np.linspace(0, t_stop, n)
    return t, np.where((t * f) % 1.0 < duty, v, 0.0)


def test_duty_known():
    t, v = square(100e6, 1e-6, 0.40)
    assert ring.duty(t, v, 1.8, 0.1e-6, 0.9e-6) == pytest.approx(0.40, abs=2e-3)
    t, v = square(100e6, 1e-6, 0.60)
    assert ring.duty(t, v, 1.8, 0.1e-6, 0.9e-6) == pytest.approx(0.60, abs=2e-3)


def test_duty_of_complement():
    # the inverted clock must read 1 - duty, so a swapped edge is caught
    t, v = square(100e6, 1e-6, 0.45)
    assert ring.duty(t, 1.8 - v, 1.8, 0.1e-6, 0.9e-6) == pytest.approx(0.55, abs=2e-3)


def test_duty_needs_cycles():
    t, v = square(100e6, 1e-6, 0.5)
    with pytest.raises(edges.WaveformError):
        ring.duty(t, v, 1.8, 0.1e-6, 0.105e-6)
    with pytest.raises(edges.WaveformError):
        ring.duty(t, np.zeros_like(t), 1.8, 0.1e-6, 0.9e-6)


def test_mean_of_ramp_and_step():
    t = np.linspace(0, 1e-6, 1001)
    assert ring.mean(t, t * 1e6, 0, 1e-6) == pytest.approx(0.5)
    v = np.where(t < 0.5e-6, 10e-6, 20e-6)
    assert ring.mean(t, v, 0.25e-6, 0.75e-6) == pytest.approx(15e-6, rel=1e-2)


def test_mean_window_outside_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(edges.WaveformError):
        ring.mean(t, t, 0, 2e-6)
    with pytest.raises(edges.WaveformError):
        ring.mean(t, np.full(11, np.nan), 0, 1e-6)


def test_errors_sign_and_reference():
    e = ring.errors_pct({"ref": 16.0, "cold": 14.4, "hot": 16.8}, "ref")
    assert e["ref"] == 0
    assert e["cold"] == pytest.approx(-10.0)
    assert e["hot"] == pytest.approx(5.0)
    with pytest.raises(KeyError):
        ring.errors_pct({"cold": 1.0}, "ref")
    with pytest.raises(ValueError):
        ring.errors_pct({"ref": 0.0, "cold": 1.0}, "ref")


def test_worst_in_both_orders():
    assert ring.worst({"a": -3.0, "b": 2.0}) == ("a", -3.0)
    assert ring.worst({"b": 2.0, "a": -3.0}) == ("a", -3.0)
    assert ring.worst({"a": 1.0, "b": -0.5}) == ("a", 1.0)
    assert ring.worst({"b": -0.5, "a": 1.0}) == ("a", 1.0)
    with pytest.raises(ValueError):
        ring.worst({})


def _bench():
    import importlib.util
    import os
    path = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "ring.py")
    spec = importlib.util.spec_from_file_location("ring_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_data_garbled_or_missing(tmp_path):
    bench = _bench()
    with pytest.raises(OSError):
        bench.read_data(str(tmp_path / "none.dat"))
    short = tmp_path / "short.dat"
    short.write_text("time v(clk)\n0 0\n1e-9 1.8\n")
    with pytest.raises(edges.WaveformError):
        bench.read_data(str(short))
    text = tmp_path / "text.dat"
    text.write_text("time a b c d e f\n0 1 2 3 x 5 6\n")
    with pytest.raises(ValueError):
        bench.read_data(str(text))


def test_bench_figures_known_clock():
    bench = _bench()
    t = np.linspace(0, bench.SETTLE_S + bench.WINDOW_S, 200001)
    clk = np.where((t * 100e6) % 1.0 < 0.5, 1.8, 0.0)
    data = {"time": t, "clk": clk, "clkb": 1.8 - clk, "iosc": np.full_like(t, 11e-6),
            "vmid": np.full_like(t, 0.8), "fbr": np.full_like(t, 0.8), "irvi": np.full_like(t, 0.8 / 45e3),
            "ivco": np.full_like(t, -100e-6), "osc_n": np.full_like(t, 0.6)}
    r = bench.figures(data, 1.8)
    assert r["f"] == pytest.approx(100e6, rel=1e-4)
    assert r["ratio"] == pytest.approx(100e6 * 1.8 / 11e-6, rel=1e-4)
    assert r["duty_clk"] == pytest.approx(0.5, abs=2e-3)
    assert r["vmid_rvi"] == pytest.approx(0.8 / (1.8 * 45e3), rel=1e-6)
    assert r["ivco"] == pytest.approx(100e-6)
