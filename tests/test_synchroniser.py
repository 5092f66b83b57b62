import numpy as np
import pytest

from meas.pulses import runts
from meas.synchroniser import sampling_bracket
from meas.waveform import MeasurementError

VDD = 1.2
STEP = 0.5e-12
PERIOD = 250e-12
SAMPLE = 1e-9


# runts

def trapezoids(shapes, stop=3e-9):
    # (start, rise, top, fall, level) pulses from 0 V, sampled every half picosecond
    time = np.arange(0.0, stop, STEP)
    value = np.zeros_like(time)
    for start, rise, top, fall, level in shapes:
        corners = [start, start + rise, start + rise + top, start + rise + top + fall]
        value = np.maximum(value, np.interp(time, corners, [0, level, level, 0], left=0, right=0))
    return time, value


def test_whole_pulses_are_not_runts():
    time, value = trapezoids([(100e-12, 20e-12, 100e-12, 20e-12, VDD), (400e-12, 20e-12, 100e-12, 20e-12, VDD)])
    assert runts(time, value, VDD) == []


def test_a_half_height_pulse_is_a_runt_with_its_peak():
    time, value = trapezoids([(100e-12, 20e-12, 100e-12, 20e-12, VDD), (600e-12, 20e-12, 30e-12, 20e-12, 0.5)])
    found = runts(time, value, VDD)
    assert len(found) == 1
    assert found[0][1] == pytest.approx(0.5, abs=1e-6)
    assert 620e-12 <= found[0][0] <= 650e-12


def test_a_dip_from_the_high_rail_is_a_runt():
    time = np.arange(0.0, 1e-9, STEP)
    value = VDD - np.interp(time, [300e-12, 320e-12, 340e-12, 360e-12], [0, 0.8, 0.8, 0], left=0, right=0)
    found = runts(time, value, VDD)
    assert len(found) == 1 and found[0][1] == pytest.approx(VDD - 0.8, abs=1e-6)


def test_bumps_inside_the_rail_bands_are_not_runts():
    # 0.1 V bumps stay below 10% of 1.2 V; a bump to 0.15 V leaves the band and counts
    time, value = trapezoids([(100e-12, 20e-12, 50e-12, 20e-12, 0.1)])
    assert runts(time, value, VDD) == []
    time, value = trapezoids([(100e-12, 20e-12, 50e-12, 20e-12, 0.15)])
    assert len(runts(time, value, VDD)) == 1


def test_runts_refuse_garbled_input():
    time, value = trapezoids([(100e-12, 20e-12, 30e-12, 20e-12, 0.5)])
    broken = value.copy()
    broken[10] = np.nan
    with pytest.raises(MeasurementError):
        runts(time, broken, VDD)
    with pytest.raises(MeasurementError):
        runts(time, value[:-1], VDD)
    with pytest.raises(MeasurementError):
        runts(time, value, 0.0)
    with pytest.raises(MeasurementError):
        runts([], [], VDD)


# where the sampling edge lies in a phase sweep

def latencies(phases, edge, base=12 * PERIOD):
    # the response comes a sampling period later for phases past the edge
    phases = np.asarray(phases)
    return base - phases + np.where(phases > edge, SAMPLE, 0.0)


def test_bracket_around_a_known_edge():
    phases = np.arange(25) * 40e-12
    assert sampling_bracket(phases, latencies(phases, 430e-12), SAMPLE) == pytest.approx((400e-12, 440e-12))
    assert sampling_bracket(phases, latencies(phases, 10e-12), SAMPLE) == pytest.approx((0.0, 40e-12))


def test_bracket_across_the_wrap():
    phases = np.arange(25) * 40e-12
    assert sampling_bracket(phases, latencies(phases, 985e-12), SAMPLE) == pytest.approx((960e-12, 1000e-12))


def test_bracket_of_a_fine_sweep_needs_its_edge_inside():
    phases = 400e-12 + np.arange(12) * 4e-12
    assert sampling_bracket(phases, latencies(phases, 421e-12), SAMPLE, whole=False) == pytest.approx(
        (420e-12, 424e-12))
    with pytest.raises(MeasurementError, match="no sampling edge"):
        sampling_bracket(phases, latencies(phases, 500e-12), SAMPLE, whole=False)


def test_bracket_refuses_garbled_sweeps():
    phases = np.arange(25) * 40e-12
    twice = latencies(phases, 200e-12) + np.where(phases > 600e-12, SAMPLE, 0.0)
    with pytest.raises(MeasurementError, match="2 sampling edges"):
        sampling_bracket(phases, twice, SAMPLE)
    with pytest.raises(MeasurementError, match="does not fall"):
        sampling_bracket(phases, 12 * PERIOD + phases, SAMPLE)
    with pytest.raises(MeasurementError):
        sampling_bracket(phases[::-1], latencies(phases, 200e-12), SAMPLE)
    with pytest.raises(MeasurementError):
        sampling_bracket(phases, latencies(phases, 200e-12)[:-1], SAMPLE)
    with pytest.raises(MeasurementError):
        sampling_bracket(np.arange(30) * 40e-12, latencies(np.arange(30) * 40e-12, 200e-12), SAMPLE)
    bad = latencies(phases, 200e-12)
    bad[3] = np.nan
    with pytest.raises(MeasurementError):
        sampling_bracket(phases, bad, SAMPLE)
