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


def settled_edge(clock, t_from, count):
    """The first of `count` clock edges from t_from where a steady clock puts it: a straight line
    through the edges against their index, so that neither the dither of one edge nor a clock off
    the line's rate sets it.

    The loop's dither moves single edges by up to about 0.3 UI from such a line. An edge further
    off than 0.35 of a period (a clock still settling), or an interval outside half to one and a half
    periods (an edge lost or doubled), raises WaveformError, as do too few edges.
    """
    if count < 3:
        raise ValueError("a line needs at least three edges")
    clock = np.asarray(clock, dtype=float)
    if clock.ndim != 1:
        raise edges.WaveformError("clock edges must be one vector")
    if not np.all(np.isfinite(clock)):
        raise edges.WaveformError("a clock edge time is not finite")
    picked = clock[clock >= t_from][:count]
    if len(picked) < count:
        raise edges.WaveformError("%d clock edges from %.4g s, not %d" % (len(picked), t_from, count))
    if np.any(np.diff(picked) <= 0):
        raise edges.WaveformError("clock edge times do not increase")
    index = np.arange(count)
    period, first = np.polyfit(index, picked, 1)
    off = np.max(np.abs(picked - (first + period * index))) / period
    step = np.diff(picked) / period
    if off > 0.35 or np.min(step) < 0.5 or np.max(step) > 1.5:
        raise edges.WaveformError("the clock edges hold no common phase on their own period (an edge "
                                  "%.2f of a period off, intervals %.2f to %.2f periods)"
                                  % (off, np.min(step), np.max(step)))
    return float(first)
