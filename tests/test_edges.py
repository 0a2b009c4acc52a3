"""Edge counter: known counts, edge sense, hysteresis, and garbled waveforms."""
import numpy as np
import pytest

from tools import edges


def square(f, t_stop, duty=0.5, n=200000, v=1.8):
    t = np.linspace(0, t_stop, n)
    return t, np.where((t * f) % 1.0 < duty, v, 0.0)


def test_count_100mhz_in_gate():
    t, v = square(100e6, 3e-6)
    # the waveform rises at t = k * 10 ns; the gate [0.4, 2.96) us holds 256 of them
    assert edges.count(t, v, 0.5, 1.3, 0.4e-6 - 1e-12, 2.96e-6 - 1e-12) == 256
    t2, v2 = square(50e6, 3e-6)
    assert edges.count(t2, v2, 0.5, 1.3, 0.4e-6 - 1e-12, 2.96e-6 - 1e-12) == 128


def test_rise_and_fall_differ():
    # starts low, 3 rises and 2 falls in the record
    t = np.array([0, 1, 1.1, 2, 2.1, 3, 3.1, 4, 4.1, 5, 5.1, 6.0])
    v = np.array([0, 0, 1, 1, 0, 0, 1, 1, 0, 0, 1, 1.0])
    assert len(edges.crossings(t, v, 0.3, 0.7, "rise")) == 3
    assert len(edges.crossings(t, v, 0.3, 0.7, "fall")) == 2
    assert edges.crossings(t, v, 0.3, 0.7, "rise")[0] == pytest.approx(1.05)


def test_hysteresis_ignores_ringing():
    t = np.linspace(0, 1, 11)
    v = np.array([0, 0.8, 0.6, 0.8, 0.6, 0.9, 0.1, 0.9, 0.9, 0.9, 0.9])
    assert len(edges.crossings(t, v, 0.3, 0.7, "rise")) == 2


def test_frequency():
    t, v = square(97e6, 3e-6, n=600000)
    assert edges.frequency(t, v, 0.5, 1.3, 0.1e-6, 2.9e-6) == pytest.approx(97e6, rel=1e-3)


@pytest.mark.parametrize("t,v", [
    ([], []),
    ([0, 1, 2], [0, 1]),
    ([0, 2, 1], [0, 1, 0]),
    ([0, 1, 2], [0, float("nan"), 0]),
])
def test_garbled_waveforms_fail(t, v):
    with pytest.raises(edges.WaveformError):
        edges.crossings(t, v, 0.3, 0.7)


def test_gate_outside_record_fails():
    t, v = square(100e6, 1e-6)
    with pytest.raises(edges.WaveformError):
        edges.count(t, v, 0.5, 1.3, 0.5e-6, 1.5e-6)
