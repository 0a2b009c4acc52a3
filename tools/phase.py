"""Phase of edges on a bit grid, and the shift of a burst that puts its crossings on a clock."""
import math

import numpy as np

from tools import edges


def grid_phase(times, t0, tb):
    """Circular mean of the edges' places on the bit grid that starts at t0, as a fraction of a bit
    in [0, 1)."""
    if not tb > 0:
        raise ValueError("bit period must be positive")
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) == 0:
        raise edges.WaveformError("no edges to take a phase from")
    if not np.all(np.isfinite(times)):
        raise edges.WaveformError("an edge time is not finite")
    angle = 2 * math.pi * (times - t0) / tb
    s, c = float(np.mean(np.sin(angle))), float(np.mean(np.cos(angle)))
    if math.hypot(s, c) < 0.5:
        raise edges.WaveformError("the edges hold no common phase on the bit grid")
    return (math.atan2(s, c) / (2 * math.pi)) % 1.0


def crossing_shift(crossings, clock, t0, tb):
    """The delay (s, 0 to tb) to add to a burst that starts at t0 so that its crossings, seen
    where `crossings` were recorded, land on the `clock` edges."""
    delay = grid_phase(crossings, t0, tb)
    return ((grid_phase(clock, t0, tb) - delay) % 1.0) * tb
