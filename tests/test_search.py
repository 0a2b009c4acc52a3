"""Trim search arithmetic: computed counts, the search's choices, and the worst picker."""
import math

import numpy as np
import pytest

from tools import edges, search


def square(f, t_stop, n=400000, v=1.8, delay=0.0):
    t = np.linspace(0, t_stop, n)
    return t, np.where(t < delay, 0.0, np.where(((t - delay) * f) % 1.0 < 0.5, v, 0.0))


# gate count

def test_count_at_100mhz_is_256():
    assert search.gate_count(100e6) == 256


def test_count_halves_with_frequency():
    assert search.gate_count(50e6) == 128
    assert search.gate_count(200e6) == 512


def test_count_boundary():
    # 256 whole periods need exactly 100 MHz; a hair under gives 255, 257 needs 100.390625 MHz
    assert search.gate_count(100e6 * (1 - 1e-6)) == 255
    assert search.gate_count(100.390625e6) == 257
    assert search.gate_count(100.390625e6 * (1 - 1e-6)) == 256
    assert search.gate_count(97.3e6) == math.floor(97.3e6 * 2.56e-6)


@pytest.mark.parametrize("bad", [0.0, -100e6, float("nan"), float("inf"), None, "100e6", True])
def test_count_fails_on_bad_frequency(bad):
    with pytest.raises(search.SearchError):
        search.gate_count(bad)


# short window

def test_window_frequency_known():
    t, v = square(97e6, 0.6e-6, delay=3e-9)
    f = search.window_frequency(t, v, 0.54, 1.26, 50e-9, 16)
    assert f == pytest.approx(97e6, rel=2e-4)
    assert search.gate_count(f) == 248


def test_window_frequency_counts_periods_not_edges():
    # a factor of 2 in the window (edges for periods, or both senses) would show here
    t, v = square(100e6, 0.5e-6)
    assert search.window_frequency(t, v, 0.54, 1.26, 20e-9, 8) == pytest.approx(100e6, rel=2e-4)


def test_window_frequency_fails_short_record():
    t, v = square(50e6, 0.3e-6)
    with pytest.raises(edges.WaveformError):
        search.window_frequency(t, v, 0.54, 1.26, 50e-9, 16)


def test_window_frequency_fails_flat_and_garbled():
    t = np.linspace(0, 1e-6, 1000)
    with pytest.raises(edges.WaveformError):
        search.window_frequency(t, np.full_like(t, 0.9), 0.54, 1.26, 50e-9, 16)
    _, v = square(100e6, 1e-6, n=1000)
    v[500] = np.nan
    with pytest.raises(edges.WaveformError):
        search.window_frequency(t, v, 0.54, 1.26, 50e-9, 16)
    with pytest.raises(edges.WaveformError):
        search.window_frequency(t[::-1], v, 0.54, 1.26, 50e-9, 16)
    with pytest.raises(edges.WaveformError):
        search.window_frequency([], [], 0.54, 1.26, 50e-9, 16)


# binary search

def table(f0, step):
    """A monotonic code table: f = f0 + step * code, counted as the logic would."""
    return lambda code: search.gate_count(f0 + step * code)


def test_search_keeps_nearer_code_below():
    # code 33: 100.2 MHz (256.5 -> 256), code 34: 101.2 MHz (259): 33 is nearer
    code, counts = search.binary_search(table(67.2e6, 1.0e6), log=lambda s: None)
    assert code == 33
    assert counts[33] == 256 and counts[34] == 259


def test_search_takes_code_above_when_nearer():
    # code 20: 99.0 MHz (253), code 21: 100.1 MHz (256) both at most 256: the six steps keep 21
    # f = 77 + 1.1 * code; at 22 it is 101.2 MHz (259)
    code, counts = search.binary_search(table(77.0e6, 1.1e6), log=lambda s: None)
    assert code == 21
    # a table where the last code under is 2 counts short and the next is 1 over: code + 1 wins
    f = {c: 80e6 + 1e6 * c for c in range(64)}
    f[19] = 99.3e6    # 254
    f[20] = 100.4e6   # 257
    f.update({c: 101e6 + 1e6 * (c - 20) for c in range(21, 64)})
    f.update({c: 80e6 + c * 0.9e6 for c in range(19)})
    code, _ = search.binary_search(lambda c: search.gate_count(f[c]), log=lambda s: None)
    assert code == 20


def test_search_ends_of_range():
    assert search.binary_search(lambda c: 100, log=lambda s: None)[0] == 63
    code, counts = search.binary_search(lambda c: 400, log=lambda s: None)
    assert code == 0 and 0 in counts and 1 in counts


def test_search_uses_seven_windows_at_most():
    calls = []

    def count(code):
        calls.append(code)
        return search.gate_count(67.2e6 + 1.0e6 * code)
    search.binary_search(count, log=lambda s: None)
    assert len(calls) == len(set(calls)) <= 7


@pytest.mark.parametrize("bad", [None, -1, 255.5, "256"])
def test_search_fails_on_bad_count(bad):
    with pytest.raises(search.SearchError):
        search.binary_search(lambda c: bad, log=lambda s: None)


# worst picker

def test_largest_magnitude_both_orders_and_signs():
    assert search.largest_magnitude({"a": -3.0, "b": 2.0}) == ("a", -3.0)
    assert search.largest_magnitude({"b": 2.0, "a": -3.0}) == ("a", -3.0)
    assert search.largest_magnitude({"a": 3.0, "b": -2.0}) == ("a", 3.0)
    assert search.largest_magnitude({"b": -2.0, "a": 3.0}) == ("a", 3.0)
    four = {"m40_162": 1.2, "85_162": -4.1, "m40_198": 0.3, "85_198": -0.8}
    assert search.largest_magnitude(four) == ("85_162", -4.1)


@pytest.mark.parametrize("bad", [{}, {"a": 1.0, "b": None}, {"a": float("nan")}, {"a": "1.0"}])
def test_largest_magnitude_fails_on_missing_point(bad):
    with pytest.raises(search.SearchError):
        search.largest_magnitude(bad)


def test_dac_switches_decode():
    from tools import macro
    on = lambda code: [n for n, v in macro.dac_switches(code) if v]
    assert on(0) == []
    assert on(63) == ["bin0", "bin1"] + ["seg%d" % k for k in range(1, 16)]
    assert on(5) == ["bin0", "seg1"]
    assert on(50) == ["bin1"] + ["seg%d" % k for k in range(1, 13)]
    assert len(macro.dac_switches(31)) == 17


def test_dac_switches_reject_out_of_range():
    import pytest
    from tools import macro
    for bad in (-1, 64):
        with pytest.raises(ValueError):
            macro.dac_switches(bad)


# bracketed search against the logic's binary search

def table_counts(table):
    made = []

    def count_of(code):
        made.append(code)
        return table[code]
    return count_of, made


def linear_table(f_mid_hz, lsb, mid=31):
    return [search.gate_count(f_mid_hz * (1 + lsb * (c - mid))) for c in range(64)]


@pytest.mark.parametrize("f_mid", [70e6, 82e6, 99.6e6, 100.2e6, 115e6, 131e6])
def test_bracket_matches_binary_on_linear_dac(f_mid):
    table = linear_table(f_mid, 0.0119)
    binary, _ = search.binary_search(table_counts(table)[0], log=lambda s: None)
    count_of, made = table_counts(table)
    code, _ = search.bracket_search(count_of, log=lambda s: None)
    assert code == binary
    assert len(made) <= 5


def test_bracket_matches_binary_on_random_monotonic_tables():
    rng = np.random.default_rng(7)
    for _ in range(300):
        steps = rng.uniform(0.2, 6.0, 63) * rng.choice([1, 1, 1, 0.3])
        start = rng.uniform(120, 330)
        table = [int(x) for x in np.floor(start + np.concatenate([[0], np.cumsum(steps)]))]
        binary, _ = search.binary_search(table_counts(table)[0], log=lambda s: None)
        code, _ = search.bracket_search(table_counts(table)[0], log=lambda s: None)
        assert code == binary


def test_bracket_known_answer_and_rounding_both_ways():
    # counts 3 apart: 255 at code 40, 258 at 41 keeps 40; 254 and 257 keeps 41
    below = [215 + c for c in range(41)] + [258 + 3 * (c - 41) for c in range(41, 64)]
    below[40] = 255
    assert search.bracket_search(table_counts(below)[0], log=lambda s: None)[0] == 40
    above = list(below)
    above[40], above[41] = 254, 257
    assert search.bracket_search(table_counts(above)[0], log=lambda s: None)[0] == 41


def test_bracket_ends_of_the_range():
    high = [100 + c for c in range(64)]                  # never reaches 256: code 63
    assert search.bracket_search(table_counts(high)[0], log=lambda s: None)[0] == 63
    low = [300 + c for c in range(64)]                   # above 256 everywhere
    assert search.bracket_search(table_counts(low)[0], log=lambda s: None)[0] == \
        search.binary_search(table_counts(low)[0], log=lambda s: None)[0]


def test_bracket_fails_on_a_count_that_falls():
    table = linear_table(100e6, 0.0119)                  # 259 at code 32, so 16 is the second step
    table[16] = 300                                      # which reads high
    with pytest.raises(search.SearchError):
        search.bracket_search(table_counts(table)[0], log=lambda s: None)


def test_bracket_fails_on_flat_or_garbled_counts():
    with pytest.raises(search.SearchError):
        search.bracket_search(lambda c: 256, log=lambda s: None)
    with pytest.raises(search.SearchError):
        search.bracket_search(lambda c: 250.5, log=lambda s: None)
    with pytest.raises(search.SearchError):
        search.bracket_search(lambda c: None, log=lambda s: None)
