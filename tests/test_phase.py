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


def steady(first, period, count, dither=0.0):
    k = np.arange(count)
    return first + k * period + dither * np.where(k % 2, 1.0, -1.0)


def test_settled_edge_known():
    clock = steady(207e-9, 10.03e-9, 12)
    assert phase.settled_edge(clock, 200e-9, 8) == pytest.approx(207e-9, abs=1e-13)
    # edges before the window are not fitted
    assert phase.settled_edge(clock, 210e-9, 8) == pytest.approx(217.03e-9, abs=1e-13)


def test_settled_edge_off_rate_clock():
    # a clock 20 % fast, far from any bit grid, still gives its own edge
    clock = np.concatenate([[150e-9, 153e-9], steady(203.4e-9, 8.0e-9, 10)])
    assert phase.settled_edge(clock, 200e-9, 8) == pytest.approx(203.4e-9, abs=1e-13)


def test_settled_edge_through_the_dither():
    # an even count of alternating edges: the line's start sits within the dither of the first edge
    clock = steady(300e-9, 10e-9, 8, dither=0.7e-9)
    t = phase.settled_edge(clock, 290e-9, 8)
    assert abs(t - 300e-9) < 0.7e-9


def test_settled_edge_through_the_loop_wobble():
    # a locked loop's limit cycle of three bits: edges up to 0.2 of a period off a steady line
    k = np.arange(8)
    clock = 400e-9 + k * TB + 0.2 * TB * np.sin(2 * np.pi * k / 3)
    assert abs(phase.settled_edge(clock, 390e-9, 8) - 400e-9) < 0.2 * TB


def test_shift_puts_crossings_on_the_settled_edge():
    t0 = 100e-9
    cross = t0 + np.arange(8, 24) * TB + 1.2e-9
    edge = phase.settled_edge(steady(t0 + 20 * TB + 7.0e-9, TB, 8), t0 + 20 * TB, 8)
    shift = phase.crossing_shift(cross, [edge], t0, TB)
    assert shift == pytest.approx(5.8e-9, abs=1e-12)
    # an edge before the crossing wraps to a delay of most of a bit, not a negative one
    shift = phase.crossing_shift(cross, [t0 + 20 * TB + 0.7e-9], t0, TB)
    assert shift == pytest.approx(9.5e-9, abs=1e-12)


def test_settled_edge_garbled_fails():
    with pytest.raises(edges.WaveformError):
        phase.settled_edge([], 0.0, 8)
    with pytest.raises(edges.WaveformError):
        phase.settled_edge(steady(200e-9, TB, 7), 0.0, 8)
    with pytest.raises(edges.WaveformError):
        phase.settled_edge(np.append(steady(200e-9, TB, 7), np.nan), 0.0, 8)
    with pytest.raises(edges.WaveformError):
        phase.settled_edge(steady(200e-9, TB, 8)[::-1], 0.0, 8)
    with pytest.raises(ValueError):
        phase.settled_edge(steady(200e-9, TB, 8), 0.0, 2)


def test_settled_edge_unsettled_or_missed_fails():
    # a ring at twice its rate for four edges, then at its rate: no common phase
    fast = steady(200e-9, TB / 2, 4)
    slow = steady(fast[-1] + TB, TB, 4)
    with pytest.raises(edges.WaveformError):
        phase.settled_edge(np.concatenate([fast, slow]), 0.0, 8)
    # one edge lost from a steady clock
    with pytest.raises(edges.WaveformError):
        phase.settled_edge(np.delete(steady(200e-9, TB, 9), 4), 0.0, 8)
    # edges at random places
    rng = np.random.default_rng(5)
    with pytest.raises(edges.WaveformError):
        phase.settled_edge(np.sort(rng.uniform(200e-9, 280e-9, 8)), 0.0, 8)
