"""Bit-error counter: known records, latency choice in both orders, slips, garbled records."""
import numpy as np
import pytest

from tools import errors

TB = 10e-9
T0 = 50e-9


def record(sent, latency, phase=0.3, drop=(), extra=(), flip=()):
    """Edges at bit n + latency + phase, each carrying sent bit n."""
    t, r = [], []
    for n, b in enumerate(sent):
        if n in drop:
            continue
        t.append(T0 + (n + latency + phase) * TB)
        r.append(1 - b if n in flip else b)
        if n in extra:
            t.append(T0 + (n + latency + phase + 0.45) * TB)
            r.append(b)
    return np.array(t), np.array(r)


def bits(n, seed=3):
    return list(np.random.default_rng(seed).integers(0, 2, n))


def test_clean_record():
    s = bits(300)
    t, r = record(s, latency=3)
    assert errors.judge(s, t, r, T0, TB, 160, 240) == (0, 3, 0)


@pytest.mark.parametrize("latency", [2, 5])
def test_latency_chosen_by_fewest_errors(latency):
    s = bits(300)
    t, r = record(s, latency=latency)
    errs, m, _ = errors.judge(s, t, r, T0, TB, 160, 240)
    assert (errs, m) == (0, latency)


def test_flipped_bits_counted_once_each():
    s = bits(300)
    t, r = record(s, latency=3, flip=(170, 171, 239))
    errs, _, lock = errors.judge(s, t, r, T0, TB, 160, 240)
    assert errs == 3 and lock == 240


def test_missing_and_extra_bits_are_errors():
    s = bits(300)
    t, r = record(s, latency=3, drop=(200,))
    assert errors.judge(s, t, r, T0, TB, 160, 240)[0] == 1
    t, r = record(s, latency=3, extra=(210,))
    assert errors.judge(s, t, r, T0, TB, 160, 240)[0] >= 1


def test_lock_bit_after_last_error_before_window():
    s = bits(300)
    t, r = record(s, latency=3, flip=(40, 97))
    assert errors.judge(s, t, r, T0, TB, 160, 240) == (0, 3, 98)


def test_wrong_bit_period_fails_the_record():
    s = bits(300)
    t, r = record(s, latency=3)
    assert errors.judge(s, t, r, T0, 2 * TB, 100, 120)[0] > 0


@pytest.mark.parametrize("edit", ["empty", "nan", "short", "unsorted", "nonbinary"])
def test_garbled_records_fail(edit):
    s = bits(300)
    t, r = record(s, latency=3)
    if edit == "empty":
        t, r = t[:0], r[:0]
    elif edit == "nan":
        t = t.copy(); t[5] = np.nan
    elif edit == "short":
        t, r = t[:150], r[:150]
    elif edit == "unsorted":
        t = t.copy(); t[[10, 11]] = t[[11, 10]]
    elif edit == "nonbinary":
        r = r.copy(); r[3] = 2
    with pytest.raises(errors.RecordError):
        errors.judge(s, t, r, T0, TB, 160, 240)


@pytest.mark.parametrize("counts", [(0, 3), (3, 0), (3, 1, 0)])
def test_worse_takes_the_larger_in_either_order(counts):
    assert errors.worse(*counts) == 3


def test_worse_garbled_fails():
    for bad in [(), (-1, 0), (0, 1.5), (True, 0), (0, float("nan"))]:
        with pytest.raises(errors.RecordError):
            errors.worse(*bad)
