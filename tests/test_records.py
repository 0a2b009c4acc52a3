"""Mismatch records: steps in LSB, worst step, monotonicity, match statistics, log parsing."""
import math

import pytest

from tools import records


def ramp(n=64, lsb=0.1, start=5.0):
    return [start + lsb * k for k in range(n)]


def test_steps_of_an_even_ramp_are_one_lsb():
    assert records.steps_lsb(ramp()) == pytest.approx([1.0] * 63)


def test_steps_are_in_the_samples_own_lsb():
    # a ramp twice as steep still reads 1 LSB a step; one doubled step reads 2 on that scale
    currents = ramp(lsb=0.2)
    currents[40:] = [c + 0.2 for c in currents[40:]]
    steps = records.steps_lsb(currents)
    lsb = (currents[-1] - currents[0]) / 63
    assert steps[39] == pytest.approx(0.4 / lsb)
    assert steps[0] == pytest.approx(0.2 / lsb)


def test_falling_dac_fails():
    with pytest.raises(records.RecordError):
        records.steps_lsb(list(reversed(ramp())))


def test_worst_step_picks_either_order():
    low = ramp()
    low[20] -= 0.08                  # step into 20 is 0.2 LSB, into 21 is 1.8 LSB
    high = ramp()
    high[50] += 0.05                 # step into 50 is 1.5 LSB, into 51 is 0.5
    for samples, index in (([low, high], 0), ([high, low], 1)):
        dev, step, n, code = records.worst_step(samples)
        assert n == index
        assert code in (20, 21)
        assert dev == pytest.approx(0.8, abs=0.02)


def test_worst_step_keeps_sign():
    currents = ramp()
    currents[10:] = [c - 0.15 for c in currents[10:]]   # step into 10 is -0.5 of 0.1
    dev, step, n, code = records.worst_step([currents])
    assert code == 10
    assert step < 0


def test_monotonic():
    assert records.monotonic(ramp())
    currents = ramp()
    currents[32] = currents[31] - 0.01
    assert not records.monotonic(currents)
    currents = ramp()
    currents[32] = currents[31]
    assert not records.monotonic(currents)


def test_mean_sigma_known():
    mean, sigma = records.mean_sigma([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5.0 / 3.0))
    with pytest.raises(records.RecordError):
        records.mean_sigma([1.0])


def test_match_error_sign_and_scale():
    assert records.match_error(1.1, 0.9) == pytest.approx(0.2)
    assert records.match_error(0.9, 1.1) == pytest.approx(-0.2)
    with pytest.raises(records.RecordError):
        records.match_error(1.0, 0.0)


def test_parse_reads_every_line():
    log = "noise\niosc 0 1.5e-06\niosc 1 1.6e-06\nother 3 4\n"
    table = records.parse(log, "iosc", 2)
    assert table[0.0] == [1.5e-06]
    assert table[1.0] == [1.6e-06]


def test_parse_fails_on_missing_or_garbled_lines():
    with pytest.raises(records.RecordError):
        records.parse("iosc 0 1.5e-06\n", "iosc", 2)
    with pytest.raises(records.RecordError):
        records.parse("iosc 0 1.5e-06\niosc 1 garbage\n", "iosc", 2)
    with pytest.raises(records.RecordError):
        records.parse("iosc 0 1.5e-06\niosc 1\n", "iosc", 2)
    with pytest.raises(records.RecordError):
        records.parse("", "match", 12)


def test_settle_time_known_answer():
    t = [k * 1e-9 for k in range(100)]
    iup = [2.0] * 100
    # I_dn rises linearly from 0 at 10 ns to 2 at 50 ns: within 6 % of I_up from 48 ns on,
    # within 45 % from 32 ns on
    idn = [min(2.0, max(0.0, (k - 10) / 20.0)) for k in range(100)]
    assert records.settle_time(t, iup, idn, 10e-9, 0.06) == pytest.approx(38e-9)
    assert records.settle_time(t, iup, idn, 10e-9, 0.45) == pytest.approx(22e-9)


def test_settle_time_both_signs_and_unsettled():
    t = [k * 1e-9 for k in range(100)]
    iup = [2.0] * 100
    high = [2.0 + (0.5 if k < 30 else 0.0) for k in range(100)]
    low = [2.0 - (0.5 if k < 60 else 0.0) for k in range(100)]
    assert records.settle_time(t, iup, high, 0.0, 0.05) == pytest.approx(30e-9)
    assert records.settle_time(t, iup, low, 0.0, 0.05) == pytest.approx(60e-9)
    assert records.settle_time(t, iup, [1.0] * 100, 0.0, 0.05) is None
    with pytest.raises(records.RecordError):
        records.settle_time(t, iup, high, 200e-9, 0.05)


def test_rising_time():
    t = [0.0, 1.0, 2.0, 3.0]
    assert records.rising_time(t, [0.0, 0.0, 1.8, 1.8], 0.9) == pytest.approx(1.5)
    with pytest.raises(records.RecordError):
        records.rising_time(t, [1.8, 1.8, 0.0, 0.0], 0.9)


def test_read_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0 1 0 2\n 1e-9 3 1e-9 4\n")
    t, a, b = records.read_columns(str(good), 2)
    assert t == [0.0, 1e-9] and a == [1.0, 3.0] and b == [2.0, 4.0]
    short = tmp_path / "short.txt"
    short.write_text(" 0 1 0\n 1 2 1\n")
    with pytest.raises(records.RecordError):
        records.read_columns(str(short), 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0 1 0 x\n 1 2 1 3\n")
    with pytest.raises(records.RecordError):
        records.read_columns(str(garbled), 2)
    with pytest.raises(records.RecordError):
        records.read_columns(str(tmp_path / "missing.txt"), 2)


def settling(tau, t0=20e-9, final=17e-6, stop=400e-9, step=0.1e-9):
    t = [k * step for k in range(int(stop / step) + 1)]
    x = [0.0 if tk < t0 else final * (1 - math.exp(-(tk - t0) / tau)) for tk in t]
    return t, x


def test_final_settle_time_known_answer():
    # first order: within 1 % after tau * ln(100)
    t, x = settling(8e-9)
    assert records.final_settle_time(t, x, 20e-9, 0.01) == pytest.approx(8e-9 * math.log(100), abs=0.2e-9)


def test_final_settle_time_scales_with_tau():
    t, x = settling(16e-9)
    assert records.final_settle_time(t, x, 20e-9, 0.01) == pytest.approx(16e-9 * math.log(100), abs=0.2e-9)


def test_final_settle_time_counts_an_overshoot():
    t, x = settling(4e-9)
    x = [v * (1.5 if 40e-9 <= tk < 60e-9 else 1.0) for tk, v in zip(t, x)]
    assert records.final_settle_time(t, x, 20e-9, 0.01) == pytest.approx(40e-9, abs=0.2e-9)


def test_final_settle_time_not_settled():
    t, x = settling(200e-9)
    assert records.final_settle_time(t, x, 20e-9, 0.01) is None


def test_final_settle_time_bad_record_fails():
    t, x = settling(8e-9)
    with pytest.raises(records.RecordError):
        records.final_settle_time(t, x[:-1], 20e-9, 0.01)
    with pytest.raises(records.RecordError):
        records.final_settle_time(t, x, t[-1], 0.01)
    with pytest.raises(records.RecordError):
        records.final_settle_time(t[:5], x[:5], 0.0, 0.01)
