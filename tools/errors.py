"""Bit-error counter: the retimed bits against the bits sent (vitaclock architecture, section 6).

Each recovered-clock rising edge k at time t_k carries one retimed bit r_k (dout launched on that
edge, read half a period later). The edge's place on the sent bit grid is x_k = (t_k - t0) / tb, with
t0 the start of the burst's first bit and tb the bit period. Once locked, the fractional part of x_k
is steady: its circular mean phi over the judged window sets the grid, and the edge is given the index
i_k = round(x_k - phi). With a whole-bit latency m the edge carries sent bit n = i_k - m; the latency
that gives the fewest errors in the window is the one used.

For each sent bit n in the window [n_lo, n_hi): no edge carrying it is an error (a missing bit), each
edge beyond the first is an error (an extra bit), and a single edge whose bit differs is an error.
"""
import math

import numpy as np


class RecordError(ValueError):
    """The record cannot be judged: empty, garbled, or too short for the window."""


def _finite(name, a):
    a = np.asarray(a, dtype=float)
    if a.ndim != 1 or len(a) == 0:
        raise RecordError("%s is empty" % name)
    if not np.all(np.isfinite(a)):
        raise RecordError("%s holds a value that is not finite" % name)
    return a


def grid_index(edge_t, t0, tb, n_lo):
    """Integer grid index of each edge, with the phase taken from the edges at or after bit n_lo."""
    if tb <= 0:
        raise RecordError("bit period must be positive")
    x = (np.asarray(edge_t, dtype=float) - t0) / tb
    sel = x[x >= n_lo]
    if len(sel) == 0:
        raise RecordError("no recovered-clock edge reaches the judged window")
    ang = 2 * math.pi * (sel - np.floor(sel))
    phi = math.atan2(np.mean(np.sin(ang)), np.mean(np.cos(ang))) / (2 * math.pi)
    return np.rint(x - phi).astype(int)


def judge(sent, edge_t, rx_bits, t0, tb, n_lo, n_hi, max_latency=12):
    """Errors in [n_lo, n_hi), the latency used (bits), and the lock bit.

    sent: bits sent (0/1); edge_t: recovered-clock rising edges (s); rx_bits: the bit each carries.
    The lock bit is the first sent bit from which every bit up to n_hi is right (n_hi if the last is
    wrong).
    """
    sent = [int(b) for b in sent]
    if any(b not in (0, 1) for b in sent):
        raise RecordError("sent bits must be 0 or 1")
    edge_t = _finite("edge times", edge_t)
    rx = _finite("received bits", rx_bits)
    if len(rx) != len(edge_t):
        raise RecordError("one received bit is needed for each edge")
    if np.any((rx != 0) & (rx != 1)):
        raise RecordError("received bits must be 0 or 1")
    if np.any(np.diff(edge_t) <= 0):
        raise RecordError("edge times do not increase")
    if not 0 <= n_lo < n_hi <= len(sent):
        raise RecordError("the window [%d, %d) is not inside the %d bits sent" % (n_lo, n_hi, len(sent)))
    idx = grid_index(edge_t, t0, tb, n_lo)
    best = None
    for m in range(0, max_latency + 1):
        if idx[-1] - m < n_hi - 1:
            continue  # the record stops before this latency could carry the window's last bit
        bad = _bad_bits(sent, idx - m, rx, n_hi)
        errs = int(np.count_nonzero(bad[n_lo:n_hi]))
        if best is None or errs < best[0]:
            best = (errs, m, bad)
    if best is None:
        raise RecordError("the record ends before the window's last bit at every latency")
    errs, m, bad = best
    wrong = np.nonzero(bad[:n_hi])[0]
    lock = 0 if len(wrong) == 0 else int(wrong[-1]) + 1
    return errs, m, lock


def _bad_bits(sent, n_of_edge, rx, n_hi):
    """Per sent bit below n_hi: True where it is missing, doubled or wrong."""
    bad = np.zeros(n_hi, dtype=bool)
    seen = np.zeros(n_hi, dtype=int)
    for n, r in zip(n_of_edge, rx):
        if 0 <= n < n_hi:
            seen[n] += 1
            if r != sent[n]:
                bad[n] = True
    bad |= seen != 1
    return bad


def worse(*counts):
    """The larger of error counts; a missing, negative or fractional count raises RecordError."""
    if not counts:
        raise RecordError("no error counts to compare")
    for c in counts:
        if isinstance(c, bool) or not isinstance(c, (int, np.integer)) or c < 0:
            raise RecordError("error count %r is not a whole number of bits" % (c,))
    return int(max(counts))
