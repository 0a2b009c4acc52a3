"""Burst maker: alternating preamble, then 8b/10b-coded data opening with K28.5, as a PWL stimulus.

The 8b/10b code is the one of IEEE Std 802.3, "IEEE Standard for Ethernet", clause 36
(Physical Coding Sublayer for 1000BASE-X), section 36.2.4 "8B/10B transmission code": 5b/6b and
3b/4b sub-blocks chosen by the running disparity, sent in the order a b c d e i f g h j.

The stimulus is the macro's line (vitaclock architecture, sections 2 and 6): a differential source of 50 ohm
a leg, +-50 mV a leg around a 1.2 V common mode, with 1 ns 10-90 % edges, at 100 Mb/s offset by
rate_ppm. The source's EMF is written here; the 50 ohm resistors are in the deck.
"""
import random

# 5b/6b, abcdei, for running disparity - (the + column is the complement where it differs).
_6B = {
    0: "100111", 1: "011101", 2: "101101", 3: "110001", 4: "110101", 5: "101001", 6: "011001",
    7: "111000", 8: "111001", 9: "100101", 10: "010101", 11: "110100", 12: "001101", 13: "101100",
    14: "011100", 15: "010111", 16: "011011", 17: "100011", 18: "010011", 19: "110010",
    20: "001011", 21: "101010", 22: "011010", 23: "111010", 24: "110011", 25: "100110",
    26: "010110", 27: "110110", 28: "001110", 29: "101110", 30: "011110", 31: "101011",
}
# 3b/4b, fghj, for running disparity -.
_4B = {0: "1011", 1: "1001", 2: "0101", 3: "1100", 4: "1101", 5: "1010", 6: "0110", 7: "1110"}
_4B_A7 = "0111"
_K28_5_MINUS = "0011111010"


def _flip(code):
    return "".join("1" if c == "0" else "0" for c in code)


def _pick(code_minus, rd, always_flip=False):
    """The sub-block for running disparity rd (-1 or +1), and the disparity after it."""
    ones = code_minus.count("1")
    balanced = 2 * ones == len(code_minus)
    if rd < 0:
        code = code_minus
    elif balanced and not always_flip:
        code = code_minus
    else:
        code = _flip(code_minus)
    new_rd = rd if balanced else -rd
    return code, new_rd


def encode(byte, rd, k=False):
    """Ten bits (a string, first sent first) and the new running disparity for one byte.

    k=True encodes a control character; only K28.5 (byte 0xBC) is made here.
    """
    if not 0 <= byte <= 255:
        raise ValueError("byte out of range")
    if rd not in (-1, 1):
        raise ValueError("running disparity must be -1 or +1")
    x, y = byte & 0x1F, byte >> 5
    if k:
        # Only the comma K28.5 is made; its two codes are typed in from the standard's table of
        # special code-groups (each is unbalanced, so it flips the running disparity).
        if byte != 0xBC:
            raise ValueError("only K28.5 is encoded")
        return (_K28_5_MINUS if rd < 0 else _flip(_K28_5_MINUS)), -rd
    # D.07 (111000) and D.x.3 (1100) are balanced but still take their complement at RD+.
    six, rd = _pick(_6B[x], rd, always_flip=(x == 7))
    if y == 7 and ((rd < 0 and x in (17, 18, 20)) or (rd > 0 and x in (11, 13, 14))):
        four, rd = _pick(_4B_A7, rd)
    else:
        four, rd = _pick(_4B[y], rd, always_flip=(y == 3))
    return six + four, rd


def burst(preamble_bits, data_bytes, seed):
    """Bits of one burst: preamble_bits alternating (1 first), K28.5, then seeded data bytes."""
    if preamble_bits < 0 or data_bytes < 0:
        raise ValueError("negative length")
    bits = [(i + 1) % 2 for i in range(preamble_bits)]
    rng = random.Random(seed)
    rd = -1
    code, rd = encode(0xBC, rd, k=True)
    bits += [int(c) for c in code]
    for _ in range(data_bytes):
        code, rd = encode(rng.randrange(256), rd)
        bits += [int(c) for c in code]
    return bits


def bit_period(rate_ppm, rate_hz=100e6):
    """Bit period (s) at the nominal rate offset by rate_ppm."""
    return 1.0 / (rate_hz * (1.0 + rate_ppm * 1e-6))


def pwl(bits, t0, tb, level, edge_1090=1e-9, idle=0.0):
    """PWL pairs (time, value) of one leg's EMF: +level for 1, -level for 0, around 0.

    Before t0 and after the last bit the leg sits at `idle` (0 V differential). A linear edge whose
    10-90 % time is edge_1090 takes edge_1090 / 0.8 from rail to rail; it starts at the bit boundary.
    """
    if tb <= 0 or edge_1090 <= 0 or edge_1090 / 0.8 >= tb:
        raise ValueError("edges must be shorter than a bit")
    tr = edge_1090 / 0.8
    pts = [(0.0, idle)]
    prev = idle
    for n, b in enumerate(bits):
        if b not in (0, 1):
            raise ValueError("bits must be 0 or 1")
        v = level if b else -level
        t = t0 + n * tb
        if v != prev:
            pts.append((t, prev))
            pts.append((t + tr, v))
        prev = v
    t_end = t0 + len(bits) * tb
    if prev != idle:
        pts.append((t_end, prev))
        pts.append((t_end + tr, idle))
    return pts


def pwl_text(pts):
    """PWL pairs as the argument list of an ngspice PWL source."""
    return " ".join("%.6e %.6e" % (t, v) for t, v in pts)
