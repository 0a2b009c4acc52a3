"""Phase on a bit grid and the worst-phase shift of the wake bench."""
import numpy as np
import pytest

from tools import edges, phase

TB = 10e-9


def test_grid_phase_known():
    t = 100e-9 + np.arange(8) * TB + 2.5e-9
    assert phase.grid_phase(t, 100e-9, TB) == pytest.approx(0.25)


def test_grid_phase_across_the_wrap():
    # edges either side of the grid point: the mean is at the point, not half a bit away
    t = 100e-9 + np.arange(8) * TB + np.where(np.arange(8) % 2, 0.3e-9, -0.3e-9)
    p = phase.grid_phase(t, 100e-9, TB)
    assert min(p, 1 - p) == pytest.approx(0.0, abs=1e-6)


def test_crossing_shift_puts_crossings_on_clock():
    t0 = 100e-9
    cross = t0 + np.arange(8, 24) * TB + 1.2e-9      # receiver delay 1.2 ns
    clock = t0 + np.arange(1, 5) * TB * 1.001 + 7.0e-9
    s = phase.crossing_shift(cross, clock, t0, TB)
    assert s == pytest.approx(5.825e-9, abs=0.002e-9)
    # the other way round the shift wraps, it is not negative
    s = phase.crossing_shift(t0 + np.arange(8) * TB + 7.0e-9, t0 + np.arange(4) * TB + 1.2e-9, t0, TB)
    assert s == pytest.approx(4.2e-9, abs=1e-12)


def test_missing_or_scattered_edges_fail():
    with pytest.raises(edges.WaveformError):
        phase.grid_phase([], 0.0, TB)
    with pytest.raises(edges.WaveformError):
        phase.grid_phase([1e-9, np.nan], 0.0, TB)
    with pytest.raises(edges.WaveformError):
        phase.grid_phase(np.arange(4) * TB / 4, 0.0, TB)
    with pytest.raises(ValueError):
        phase.grid_phase([1e-9], 0.0, 0.0)
