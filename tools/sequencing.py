"""Judges of ctrl's outputs: threshold crossings, the clamp's order around vco_on, the preset
window in VCO clock falling edges, logic levels and the trim decode against the DAC's switch table.

Every judge reads sampled waveforms (time and value arrays) and raises edges.WaveformError when a
waveform is garbled or the edge that it looks for is not there, so a missing figure never passes.
"""
import numpy as np

from tools import edges
from tools import macro

LOW = 0.1                 # a logic 0 lies below this fraction of vdd, a 1 above 1 - LOW
FULL = 0.9                # the clamp order is judged where an edge has gone 90 % of the way


def crossing(t, v, level, sense, after, before=None):
    """The first time after `after` (and before `before`) at which v passes `level` going up
    ('rise') or down ('fall'), interpolated between samples."""
    if sense not in ("rise", "fall"):
        raise ValueError("sense must be 'rise' or 'fall'")
    t, v = edges._check(t, v)
    s = v - level if sense == "rise" else level - v
    for i in range(1, len(t)):
        if t[i] <= after:
            continue
        if before is not None and t[i - 1] >= before:
            break
        if s[i - 1] < 0 <= s[i]:
            tc = t[i - 1] + (-s[i - 1]) * (t[i] - t[i - 1]) / (s[i] - s[i - 1])
            if tc > after and (before is None or tc < before):
                return float(tc)
    raise edges.WaveformError("no %s through %.3f V after %.4g s" % (sense, level, after))


def value_at(t, v, when):
    """v at time `when`, interpolated; the time must lie inside the record."""
    t, v = edges._check(t, v)
    if not t[0] <= when <= t[-1]:
        raise edges.WaveformError("%.4g s is outside the record [%.4g, %.4g] s" % (when, t[0], t[-1]))
    return float(np.interp(when, t, v))


def mean_over(t, v, start, stop):
    """The time average of v over [start, stop], trapezoidal; the span must lie inside the record."""
    t, v = edges._check(t, v)
    if not (t[0] <= start < stop <= t[-1]):
        raise edges.WaveformError("[%.4g, %.4g] s is not inside the record" % (start, stop))
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, t, v), grid) / (stop - start))


def clamp_margin(t, vco_on, clamp, vdd, t_edge, rising):
    """Time by which the clamp keeps clear of vco_on at an edge of run at t_edge: as run rises,
    from vco_on's rise through 90 % of vdd to the clamp's fall through 90 %; as run falls, from the
    clamp's rise through 90 % to vco_on's fall through 90 %. Negative when the order is wrong."""
    hi = FULL * vdd
    if rising:
        return crossing(t, clamp, hi, "fall", t_edge) - crossing(t, vco_on, hi, "rise", t_edge)
    return crossing(t, vco_on, hi, "fall", t_edge) - crossing(t, clamp, hi, "rise", t_edge)


def preset_window(t, clk, preset, vdd, start):
    """The preset window that begins at `start`: the clock's falling edges (half-supply crossings,
    with hysteresis) from `start` to preset's fall through half the supply, and that fall's time."""
    end = crossing(t, preset, 0.5 * vdd, "fall", start)
    return edges.count(t, clk, 0.3 * vdd, 0.7 * vdd, start, end, edge="fall"), end


def transitions(t, v, vdd):
    """The 10 to 90 % transition times of every full rise and fall of v, in order."""
    t, v = edges._check(t, v)
    lo, hi = LOW * vdd, (1 - LOW) * vdd

    def at(i, level):
        return t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
    out = []
    state = "low" if v[0] <= lo else "high" if v[0] >= hi else None
    start = None
    for i in range(1, len(t)):
        if state == "low" and v[i - 1] <= lo < v[i]:
            start = at(i, lo)
        elif state == "low" and v[i - 1] > lo >= v[i]:
            start = None
        if state == "high" and v[i - 1] >= hi > v[i]:
            start = at(i, hi)
        elif state == "high" and v[i - 1] < hi <= v[i]:
            start = None
        if v[i - 1] < hi <= v[i] and state != "high":
            if state == "low" and start is not None:
                out.append(at(i, hi) - start)
            state, start = "high", None
        elif v[i - 1] > lo >= v[i] and state != "low":
            if state == "high" and start is not None:
                out.append(at(i, lo) - start)
            state, start = "low", None
    return out


def levels(t, waves, when, expected, vdd):
    """The names in `expected` (name: 0 or 1) whose level at `when` is not a clean 0 or 1 as
    expected, each with its voltage."""
    wrong = []
    for name, bit in expected.items():
        v = value_at(t, waves[name], when)
        if (bit and v < (1 - LOW) * vdd) or (not bit and v > LOW * vdd):
            wrong.append((name, v))
    return wrong


def decode_errors(table, vdd):
    """The DAC switch lines that differ from tools.macro.dac_switches: table maps each trim code 0
    to 63 to {line name: volts}; returns (code, name, volts, expected bit) for each wrong line."""
    if sorted(table) != list(range(64)):
        raise edges.WaveformError("the decode table does not hold every code from 0 to 63")
    wrong = []
    for code in range(64):
        for name, bit in macro.dac_switches(code):
            if name not in table[code]:
                raise edges.WaveformError("code %d: no value for %s" % (code, name))
            v = table[code][name]
            if not np.isfinite(v) or (bit and v < (1 - LOW) * vdd) or (not bit and v > LOW * vdd):
                wrong.append((code, name, v, bit))
    return wrong


def decode_margin(table, vdd):
    """The largest distance of a decoded line from the rail that it should sit on, over the table,
    in volts."""
    worst = None
    for code in sorted(table):
        for name, bit in macro.dac_switches(code):
            v = table[code][name]
            d = vdd - v if bit else v
            worst = d if worst is None else max(worst, d)
    if worst is None:
        raise edges.WaveformError("empty decode table")
    return worst
