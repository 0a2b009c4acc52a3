"""Trim search arithmetic: the count that the trim logic makes, its binary search, and the worst
of several frequency errors.

The logic counts rclk rising edges over 32 periods of the 12.5 MHz tester clock (2.56 us, 256 at
100 MHz). A bench does not simulate the whole gate. It measures the frequency over a short window of
a fixed number of periods and computes the count from it as the number of whole periods in the gate.
The count that the logic makes is this one or one more, by the phase of the gate.
"""
import math

from tools import edges

TCK_HZ = 12.5e6
TCK_PERIODS = 32
GATE_S = TCK_PERIODS / TCK_HZ
TARGET = 256

# a frequency a few parts in 1e12 under a whole count is taken as that count (float rounding)
_ROUNDING = 1e-9


class SearchError(ValueError):
    """The search cannot be made: a count or a frequency that cannot be read."""


def gate_count(freq_hz):
    """Rising edges of a clock at freq_hz in the 2.56 us gate: whole periods in the gate."""
    if isinstance(freq_hz, bool) or not isinstance(freq_hz, (int, float)):
        raise SearchError("frequency is not a number: %r" % (freq_hz,))
    if not math.isfinite(freq_hz) or freq_hz <= 0:
        raise SearchError("frequency must be finite and positive, not %r" % (freq_hz,))
    return int(math.floor(freq_hz * TCK_PERIODS / TCK_HZ + _ROUNDING))


def window_frequency(t, v, lo, hi, settle, periods):
    """Mean frequency (Hz) over `periods` clock periods from the first rising edge after `settle`.

    Fails when the waveform holds fewer than periods + 1 rising edges after the settling.
    """
    if periods < 1:
        raise ValueError("the window needs at least one period")
    c = edges.crossings(t, v, lo, hi, "rise")
    c = c[c >= settle]
    if len(c) < periods + 1:
        raise edges.WaveformError("%d rising edges after %g s, %d needed" % (len(c), settle, periods + 1))
    return periods / (c[periods] - c[0])


def _counter(count_of, counts, log=None):
    """count(code): count_of(code) made once a code and kept in `counts`; a count that is not a
    whole non-negative number raises SearchError. With `log`, each new count is logged."""
    def count(code):
        if code not in counts:
            n = count_of(code)
            if isinstance(n, bool) or not isinstance(n, int) or n < 0:
                raise SearchError("count at code %d is not a count: %r" % (code, n))
            counts[code] = n
            if log:
                log("search: code %2d count %d" % (code, n))
        return counts[code]
    return count


def binary_search(count_of, log=print):
    """The trim logic's search over codes 0 to 63.

    count_of(code) gives the gate count at a code. Six binary steps keep the highest code whose count
    is at most TARGET; a seventh window at code + 1 keeps whichever of the two counts lies nearer
    TARGET (the lower code on a tie). Returns the code and the counts made, by code.
    """
    counts = {}
    count = _counter(count_of, counts)

    code = 0
    for b in range(5, -1, -1):
        trial = code | (1 << b)
        log("search: code %2d count %d" % (trial, count(trial)))
        if count(trial) <= TARGET:
            code = trial
    if code < 63:
        log("search: code %2d count %d (rounding window)" % (code + 1, count(code + 1)))
        if abs(count(code + 1) - TARGET) < abs(TARGET - count(code)):
            code += 1
    return code, counts


def bracket_search(count_of, log=print):
    """The code that binary_search returns, from fewer windows where the count rises with the code.

    The first two windows are the logic's own first two steps (code 32, then 16 or 48). The code
    where the count would reach TARGET is interpolated between them, and the search walks from
    there to the code whose count is at most TARGET while the next code's is above it, then makes
    the rounding window at code + 1 as the logic does. Near-linear DAC steps leave four windows in
    all, against seven. Every count made is checked against the bracket, and one that does not rise
    with the code raises SearchError. Where the count rises with the code (a monotonic DAC), the
    result is the code that the logic's six steps and its rounding window keep.
    """
    counts = {}
    count = _counter(count_of, counts, log)

    a = 32
    b = 16 if count(a) > TARGET else 48
    if count(b) == count(a):
        raise SearchError("codes %d and %d give the same count %d" % (a, b, count(a)))
    slope = (count(b) - count(a)) / (b - a)
    code = min(63, max(0, int(math.floor(a + (TARGET + 0.5 - count(a)) / slope))))

    # walk to the bracket count(code) <= TARGET < count(code + 1)
    while code > 0 and count(code) > TARGET:
        code -= 1
    while code < 63 and count(code + 1) <= TARGET:
        code += 1

    # the logic's binary steps, each against a count made or implied by the bracket
    for trial, n in counts.items():
        if (n <= TARGET) != (trial <= code) and not (trial == 0 and code == 0):
            raise SearchError("count %d at code %d does not rise with the code (bracket at code %d)"
                              % (n, trial, code))
    if code < 63 and abs(count(code + 1) - TARGET) < abs(TARGET - count(code)):
        code += 1
    return code, counts


def largest_magnitude(values):
    """The (name, value) of largest magnitude from a mapping of names to numbers.

    An empty mapping, a value that is missing (None) or not a finite number fails, so a point that
    did not run can never pass as a small error.
    """
    if not values:
        raise SearchError("no values to pick from")
    for name, x in values.items():
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
            raise SearchError("value %s is missing or not a number: %r" % (name, x))
    name = max(values, key=lambda k: abs(values[k]))
    return name, values[name]
