"""Walk rate of a slowly moving voltage: the least-squares slope over a window."""
import numpy as np

from tools import edges


def rate(t, v, start, stop):
    """Slope (V/s) of the straight line fitted to v over [start, stop]."""
    if not stop > start:
        raise ValueError("the window must have stop after start")
    t, v = edges._check(t, v)
    if start < t[0] or stop > t[-1]:
        raise edges.WaveformError("the window [%g, %g] is not inside the record [%g, %g]"
                                  % (start, stop, t[0], t[-1]))
    sel = (t >= start) & (t <= stop)
    if np.count_nonzero(sel) < 10:
        raise edges.WaveformError("fewer than 10 points in the window")
    slope, _ = np.polyfit(t[sel], v[sel], 1)
    return float(slope)
