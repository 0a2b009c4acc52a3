"""Walk rate: known slopes of both signs, ripple, and records that cannot be read."""
import numpy as np
import pytest

from tools import edges, walk


def test_known_slope_both_signs():
    t = np.linspace(0, 4e-6, 4001)
    assert walk.rate(t, 0.8 + 22e3 * t, 1e-6, 3e-6) == pytest.approx(22e3, rel=1e-9)
    assert walk.rate(t, 0.8 - 5e3 * t, 1e-6, 3e-6) == pytest.approx(-5e3, rel=1e-9)


def test_ripple_and_window():
    t = np.linspace(0, 4e-6, 40001)
    ramp_then_flat = np.where(t < 2e-6, 0.8 + 10e3 * t, 0.82)
    v = ramp_then_flat + 2e-3 * np.sin(2 * np.pi * 100e6 * t)
    assert walk.rate(t, v, 2e-6, 4e-6) == pytest.approx(0.0, abs=50.0)
    assert walk.rate(t, v, 0.0, 2e-6) == pytest.approx(10e3, rel=1e-2)


def test_unreadable_records_fail():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(edges.WaveformError):
        walk.rate(t, np.zeros_like(t), 0.5e-6, 2e-6)
    with pytest.raises(edges.WaveformError):
        walk.rate(t, np.where(t > 0.5e-6, np.nan, 0.0), 0.1e-6, 0.9e-6)
    with pytest.raises(edges.WaveformError):
        walk.rate(t, np.zeros_like(t), 0.5e-6, 0.505e-6)
    with pytest.raises(edges.WaveformError):
        walk.rate([], [], 0.0, 1e-6)
