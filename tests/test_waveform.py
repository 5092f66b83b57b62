import numpy as np
import pytest

from meas.waveform import MeasurementError, crossings, frequency


def sine(f, n=20000, span=20e-9, phase=0.0):
    t = np.linspace(0, span, n)
    return t, np.sin(2 * np.pi * f * t + phase)


def test_frequency_of_a_known_sine():
    t, v = sine(4.0e9)
    assert frequency(t, v, 0.0) == pytest.approx(4.0e9, rel=1e-5)
    t, v = sine(2.0e9)
    assert frequency(t, v, 0.0) == pytest.approx(2.0e9, rel=1e-5)


def test_rising_and_falling_edges_differ():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert crossings(t, v, 0.5, "rise") == pytest.approx([0.5])
    assert crossings(t, v, 0.5, "fall") == pytest.approx([2.5])


def test_garbled_or_missing_input_fails():
    with pytest.raises(MeasurementError):
        crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(MeasurementError):
        crossings([0.0, 0.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(MeasurementError):
        crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5)
    with pytest.raises(MeasurementError):
        frequency(np.linspace(0, 1, 10), np.zeros(10), 0.5)
    with pytest.raises(MeasurementError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")
