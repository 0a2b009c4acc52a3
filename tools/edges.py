"""Edge counter: rising (or falling) threshold crossings of a sampled waveform.

A crossing is taken with hysteresis: the waveform must fall below `lo` before a rise through `hi`
counts again (and the reverse for falling edges), so a slow or ringing edge counts once. Each
crossing time is interpolated linearly where the waveform passes the mid level (lo + hi) / 2.

This is the count that the trim search makes: rclk rising edges inside a gate of 2.56 us, so that
100 MHz gives 256 (vitaclock architecture, sections 5 and 6).
"""
import numpy as np


class WaveformError(ValueError):
    """The waveform cannot be read: empty, mismatched, not finite, or time not increasing."""


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or len(t) != len(v):
        raise WaveformError("time and value vectors differ in shape")
    if len(t) < 2:
        raise WaveformError("waveform has fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise WaveformError("time does not increase")
    return t, v


def crossings(t, v, lo, hi, edge="rise"):
    """Times of the edges of one sense ('rise' or 'fall'), with hysteresis between lo and hi."""
    if edge not in ("rise", "fall"):
        raise ValueError("edge must be 'rise' or 'fall'")
    if not lo < hi:
        raise ValueError("lo must lie below hi")
    t, v = _check(t, v)
    mid = 0.5 * (lo + hi)
    if edge == "fall":
        v = -v
        lo, hi, mid = -hi, -lo, -mid
    out = []
    armed = v[0] < lo
    for i in range(1, len(v)):
        if armed:
            if v[i] >= hi:
                # interpolate the mid-level crossing between the last point below mid and this one
                j = i
                while j > 0 and v[j - 1] >= mid:
                    j -= 1
                if j == 0:
                    out.append(t[0])
                else:
                    f = (mid - v[j - 1]) / (v[j] - v[j - 1])
                    out.append(t[j - 1] + f * (t[j] - t[j - 1]))
                armed = False
        elif v[i] < lo:
            armed = True
    return np.array(out)


def count(t, v, lo, hi, start, stop, edge="rise"):
    """Number of edges of one sense whose mid-level crossing lies in [start, stop)."""
    if not stop > start:
        raise ValueError("the gate must have stop after start")
    t, v = _check(t, v)
    if start < t[0] or stop > t[-1]:
        raise WaveformError("the gate [%g, %g) is not inside the waveform [%g, %g]" % (start, stop, t[0], t[-1]))
    c = crossings(t, v, lo, hi, edge)
    return int(np.count_nonzero((c >= start) & (c < stop)))


def frequency(t, v, lo, hi, start, stop):
    """Mean frequency over [start, stop) from the first and last rising edge inside it (Hz)."""
    c = crossings(t, v, lo, hi, "rise")
    c = c[(c >= start) & (c < stop)]
    if len(c) < 2:
        raise WaveformError("fewer than two rising edges in the window")
    return (len(c) - 1) / (c[-1] - c[0])

