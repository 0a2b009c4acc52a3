"""ctrl's judges: crossings, clamp order, preset window, levels, decode, transitions; garbled input."""
import numpy as np
import pytest

from tools import edges, macro, sequencing

VDD = 1.8


def ramp(t, start, width, rising=True):
    x = np.clip((t - start) / width, 0.0, 1.0) * VDD
    return x if rising else VDD - x


def test_crossing_interpolates_and_looks_after():
    t = np.linspace(0, 10e-9, 1001)
    v = ramp(t, 2e-9, 2e-9)
    assert sequencing.crossing(t, v, 0.9, "rise", 0) == pytest.approx(3e-9)
    with pytest.raises(edges.WaveformError):
        sequencing.crossing(t, v, 0.9, "fall", 0)
    with pytest.raises(edges.WaveformError):
        sequencing.crossing(t, v, 0.9, "rise", 5e-9)
    with pytest.raises(edges.WaveformError):
        sequencing.crossing(t, v, 0.9, "rise", 0, before=2.5e-9)


def test_value_at_and_mean_over():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 2.0, 0.0])
    assert sequencing.value_at(t, v, 0.5) == pytest.approx(1.0)
    assert sequencing.mean_over(t, v, 0.0, 4.0) == pytest.approx(6.0 / 4.0)
    assert sequencing.mean_over(t, v, 1.0, 3.0) == pytest.approx(2.0)
    with pytest.raises(edges.WaveformError):
        sequencing.value_at(t, v, 5.0)
    with pytest.raises(edges.WaveformError):
        sequencing.mean_over(t, v, 3.0, 5.0)


def test_clamp_margin_sign_and_size():
    t = np.linspace(0, 20e-9, 4001)
    # run rises at 1 ns: vco_on passes 90 % at 1.18 ns, the clamp falls through it at 3.02 ns
    vco_on = ramp(t, 1e-9, 0.2e-9)
    clamp = ramp(t, 3e-9, 0.2e-9, rising=False)
    assert sequencing.clamp_margin(t, vco_on, clamp, VDD, 1e-9, True) == pytest.approx(1.84e-9, abs=2e-11)
    # the clamp released first is a negative margin
    early = ramp(t, 0.5e-9, 0.2e-9, rising=False)
    late_on = ramp(t, 2e-9, 0.2e-9)
    assert sequencing.clamp_margin(t, late_on, early, VDD, 0.2e-9, True) < 0
    # run falls: the clamp passes 90 % at 4.18 ns, vco_on falls through it at 5.02 ns
    vco_off = ramp(t, 5e-9, 0.2e-9, rising=False)
    clamp_on = ramp(t, 4e-9, 0.2e-9)
    assert sequencing.clamp_margin(t, vco_off, clamp_on, VDD, 3.5e-9, False) == pytest.approx(0.84e-9, abs=2e-11)
    # vco_on cut first is a negative margin
    vco_early = ramp(t, 4e-9, 0.2e-9, rising=False)
    clamp_late = ramp(t, 5e-9, 0.2e-9)
    assert sequencing.clamp_margin(t, vco_early, clamp_late, VDD, 3.5e-9, False) < 0


def clock(t, period, start):
    phase = ((t - start) % period) / period
    return np.where((t > start) & (phase < 0.5), VDD, 0.0)


def test_preset_window_counts_falling_edges():
    t = np.linspace(0, 400e-9, 80001)
    clk = clock(t, 10e-9, 2e-9)
    # preset falls 2.8 ns after the 16th falling edge (at 7, 17, ... 157 ns)
    preset = np.where(t < 159.8e-9, VDD, 0.0)
    n, end = sequencing.preset_window(t, clk, preset, VDD, 0.0)
    assert n == 16
    assert end == pytest.approx(159.8e-9, abs=1e-11)
    # twice the clock rate doubles the count (falls at 4.5, 9.5, ... 159.5 ns)
    n2, _ = sequencing.preset_window(t, clock(t, 5e-9, 2e-9), preset, VDD, 0.0)
    assert n2 == 32
    # rising edges are not counted: the window ends 1 ns after the 16th rising edge (152 ns)
    n3, _ = sequencing.preset_window(t, clk, np.where(t < 153e-9, VDD, 0.0), VDD, 0.0)
    assert n3 == 15


def test_preset_window_without_a_fall_fails():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(edges.WaveformError):
        sequencing.preset_window(t, clock(t, 10e-9, 0), np.full_like(t, VDD), VDD, 0.0)


def test_levels_names_what_is_wrong():
    t = np.array([0.0, 1.0])
    waves = dict(a=np.array([VDD, VDD]), b=np.array([0.0, 0.0]), c=np.array([0.9, 0.9]))
    assert sequencing.levels(t, waves, 0.5, dict(a=1, b=0), VDD) == []
    wrong = sequencing.levels(t, waves, 0.5, dict(a=0, b=1, c=1), VDD)
    assert [w[0] for w in wrong] == ["a", "b", "c"]


def ideal_table(vdd=VDD):
    return {code: {name: vdd * bit for name, bit in macro.dac_switches(code)} for code in range(64)}


def test_decode_of_the_switch_table_is_clean():
    assert sequencing.decode_errors(ideal_table(), VDD) == []
    assert sequencing.decode_margin(ideal_table(), VDD) == 0.0


def test_decode_catches_a_slip_and_a_weak_level():
    table = ideal_table()
    table[17]["seg4"] = 0.0          # 17 >> 2 = 4: seg4 must be on
    table[40]["seg11"] = 0.5         # 40 >> 2 = 10: seg11 must be off, 0.5 V is not clean
    wrong = sequencing.decode_errors(table, VDD)
    assert [(c, n) for c, n, _, _ in wrong] == [(17, "seg4"), (40, "seg11")]


def test_decode_margin_picks_the_worst_in_either_order():
    for first, second in ((0.05, 0.02), (0.02, 0.05)):
        table = ideal_table()
        table[3]["bin0"] = VDD - first
        table[60]["seg1"] = VDD - second
        assert sequencing.decode_margin(table, VDD) == pytest.approx(0.05)


def test_decode_of_a_short_or_garbled_table_fails():
    table = ideal_table()
    del table[63]
    with pytest.raises(edges.WaveformError):
        sequencing.decode_errors(table, VDD)
    table = ideal_table()
    del table[5]["seg15"]
    with pytest.raises(edges.WaveformError):
        sequencing.decode_errors(table, VDD)
    table = ideal_table()
    table[9]["bin1"] = float("nan")
    assert sequencing.decode_errors(table, VDD)[0][:2] == (9, "bin1")


def test_transitions_are_10_to_90_percent():
    t = np.linspace(0, 10, 10001)
    v = ramp(t, 2, 1.0) - VDD * np.clip((t - 6) / 0.5, 0, 1)
    assert sequencing.transitions(t, v, VDD) == pytest.approx([0.8, 0.4], abs=2e-3)


def test_transitions_skip_a_runt():
    t = np.linspace(0, 10, 10001)
    v = np.where((t > 3) & (t < 3.5), 1.0, 0.0) + ramp(t, 8, 0.5)
    assert sequencing.transitions(t, np.minimum(v, VDD), VDD) == pytest.approx([0.4], abs=2e-3)


def test_garbled_waveforms_fail():
    with pytest.raises(edges.WaveformError):
        sequencing.crossing([0, 1, 2], [0, 1], 0.5, "rise", 0)
    with pytest.raises(edges.WaveformError):
        sequencing.transitions([0, 1, 1], [0, 1, 0], VDD)
    with pytest.raises(edges.WaveformError):
        sequencing.mean_over([0, 1], [0, float("nan")], 0, 1)
