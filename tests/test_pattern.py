"""Burst maker: 8b/10b code words against typed-in values of the standard, and the PWL stimulus.

Code words from IEEE Std 802.3, "IEEE Standard for Ethernet", clause 36, section 36.2.4
(8B/10B transmission code), tables of valid data and special code-groups, written abcdei fghj.
"""
import itertools

import pytest

from tools import pattern


@pytest.mark.parametrize("byte,k,rd,code,rd_after", [
    (0xBC, True, -1, "0011111010", 1),    # K28.5, RD-
    (0xBC, True, 1, "1100000101", -1),    # K28.5, RD+
    (0x00, False, -1, "1001110100", -1),  # D0.0, RD- (balanced: RD kept)
    (0x00, False, 1, "0110001011", 1),    # D0.0, RD+ (balanced: RD kept)
    (0xB5, False, -1, "1010101010", -1),  # D21.5, either
    (0x4A, False, 1, "0101010101", 1),    # D10.2, either
])
def test_code_words(byte, k, rd, code, rd_after):
    assert pattern.encode(byte, rd, k=k) == (code, rd_after)


def test_bits_are_sent_a_first():
    # D1.0 at RD-: abcdei = 011101 begins with a = 0; the 5-bit value's LSB is a
    code, _ = pattern.encode(0x01, -1)
    assert code[:6] == "011101"


def test_burst_runs_and_disparity():
    bits = pattern.burst(160, 200, seed=7)
    assert bits[:4] == [1, 0, 1, 0] and len(bits) == 160 + 10 + 2000
    data = bits[160:]
    assert max(len(list(g)) for _, g in itertools.groupby(data)) <= 5
    # running disparity stays within +-1 at every code-group boundary (+-3 inside)
    disp = 0
    for i in range(0, len(data), 10):
        disp += sum(1 if b else -1 for b in data[i:i + 10])
        assert abs(disp) <= 2
    assert data[:10] == [0, 0, 1, 1, 1, 1, 1, 0, 1, 0]


def test_seed_changes_data_only():
    a, b = pattern.burst(20, 30, seed=1), pattern.burst(20, 30, seed=2)
    assert a[:30] == b[:30] and a != b
    assert pattern.burst(20, 30, seed=1) == a


def test_rate_offset_sign():
    assert pattern.bit_period(3000) < 10e-9 < pattern.bit_period(-3000)
    assert pattern.bit_period(3000) == pytest.approx(10e-9 / 1.003)


def test_pwl_levels_and_edges():
    pts = pattern.pwl([1, 1, 0], t0=10e-9, tb=10e-9, level=0.05)
    # idle, rise at t0 over 1.25 ns (1 ns 10-90 %), fall at the third bit, back to idle
    assert pts[0] == (0.0, 0.0)
    assert pts[1] == (10e-9, 0.0) and pts[2] == pytest.approx((11.25e-9, 0.05))
    assert pts[3] == pytest.approx((30e-9, 0.05)) and pts[4] == pytest.approx((31.25e-9, -0.05))
    assert pts[-1] == pytest.approx((41.25e-9, 0.0))


@pytest.mark.parametrize("args", [
    dict(bits=[1, 2], t0=0, tb=10e-9, level=0.05),
    dict(bits=[1, 0], t0=0, tb=1e-9, level=0.05),
])
def test_pwl_rejects_garbled(args):
    with pytest.raises(ValueError):
        pattern.pwl(**args)


def test_encode_rejects_garbled():
    with pytest.raises(ValueError):
        pattern.encode(256, -1)
    with pytest.raises(ValueError):
        pattern.encode(0x1C, -1, k=True)
    with pytest.raises(ValueError):
        pattern.encode(0, 0)
