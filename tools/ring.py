"""Ring figures from a sampled clock: frequency, duty, window means, and the ring ratio's errors.

The ring ratio is f*vdd/I_osc, which the delay cells must hold over supply and temperature at each
process (vitaclock architecture, section 4). Its error at a point is taken against the same
process's value at 1.8 V and 27 C.
"""
import numpy as np

from tools import edges


def _window(t, v, start, stop):
    t, v = edges._check(t, v)
    if not stop > start:
        raise ValueError("the window must have stop after start")
    if start < t[0] or stop > t[-1]:
        raise edges.WaveformError("the window [%g, %g] is not inside the waveform [%g, %g]"
                                  % (start, stop, t[0], t[-1]))
    return t, v


def duty(t, v, vdd, start, stop):
    """High time over period (0..1), averaged over the whole cycles (rise to next rise) inside
    [start, stop); edges taken at mid-supply with hysteresis from 0.3 to 0.7 vdd."""
    t, v = _window(t, v, start, stop)
    rises = edges.crossings(t, v, 0.3 * vdd, 0.7 * vdd, "rise")
    falls = edges.crossings(t, v, 0.3 * vdd, 0.7 * vdd, "fall")
    rises = rises[(rises >= start) & (rises < stop)]
    high = []
    period = []
    for a, b in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > a) & (falls < b)]
        if len(inside) != 1:
            raise edges.WaveformError("a cycle from %g to %g holds %d falling edges" % (a, b, len(inside)))
        high.append(inside[0] - a)
        period.append(b - a)
    if len(period) < 2:
        raise edges.WaveformError("fewer than two whole cycles in the window")
    return float(np.sum(high) / np.sum(period))


def mean(t, v, start, stop):
    """Time average of a sampled signal over [start, stop] (trapezoids, the ends interpolated)."""
    t, v = _window(t, v, start, stop)
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    vals = np.interp(grid, t, v)
    return float(np.sum(0.5 * (vals[1:] + vals[:-1]) * np.diff(grid)) / (stop - start))


def errors_pct(values, reference_key):
    """Each value's error in percent against values[reference_key]."""
    if reference_key not in values:
        raise KeyError("no reference point %r" % (reference_key,))
    ref = values[reference_key]
    if not np.isfinite(ref) or ref == 0:
        raise ValueError("the reference value is not usable: %r" % (ref,))
    return {k: (v / ref - 1.0) * 100.0 for k, v in values.items()}


def worst(errors):
    """The key and value of the largest error in magnitude."""
    if not errors:
        raise ValueError("no errors to pick from")
    key = max(errors, key=lambda k: abs(errors[k]))
    return key, errors[key]
