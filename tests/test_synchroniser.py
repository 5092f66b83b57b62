import numpy as np
import pytest

from meas.pulses import runts
from meas.synchroniser import resolution_tau, sample_margins, sampling_bracket, settle_slack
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


# a stage's settling against its half period

def clock_and_node(moves, stop=2e-9, edge=20e-12):
    # clock: rises at 0, 250, 500 ps ... with 20 ps edges; node: ramps of (start, duration, level)
    time = np.arange(0.0, stop, STEP)
    phase = time % PERIOD
    clock = np.clip(np.minimum(phase, PERIOD / 2 + edge - phase) / edge, 0, 1) * VDD
    corners_time, corners_value = [0.0], [0.0]
    for start, duration, level in moves:
        corners_time += [start, start + duration]
        corners_value += [corners_value[-1], level]
    return time, np.interp(time, corners_time, corners_value), clock


def test_slack_of_a_move_that_settles_in_time():
    # the clock rises through mid-rail at 10 ps and falls at 135 ps; the node starts at 20 ps and takes
    # 50 ps, so it is within 10% of the rail at 65 ps: 70 ps of slack
    time, node, clock = clock_and_node([(20e-12, 50e-12, VDD)])
    slack = settle_slack(time, node, clock, VDD, "rise")
    assert slack == pytest.approx([70e-12], abs=1e-12)


def test_late_move_has_negative_slack_and_falls_are_timed_too():
    time, node, clock = clock_and_node([(20e-12, 50e-12, VDD), (270e-12, 150e-12, 0.0)])
    slack = settle_slack(time, node, clock, VDD, "rise")
    # the fall opens at 260 ps, shuts at 385 ps and settles at 405 ps
    assert sorted(slack) == pytest.approx([-20e-12, 70e-12], abs=1e-12)


def test_slack_against_a_falling_opening_edge():
    # a stage that opens at the fall (135 ps) and shuts at the rise (260 ps)
    time, node, clock = clock_and_node([(150e-12, 50e-12, VDD)])
    assert settle_slack(time, node, clock, VDD, "fall") == pytest.approx([65e-12], abs=1e-12)


def test_moves_after_the_limit_are_left_out():
    # the second move starts 40 ps before the waveform ends and cannot settle in it
    time, node, clock = clock_and_node([(20e-12, 50e-12, VDD), (1960e-12, 50e-12, 0.0)])
    with pytest.raises(MeasurementError, match="never settles"):
        settle_slack(time, node, clock, VDD, "rise")
    assert settle_slack(time, node, clock, VDD, "rise", until=1.5e-9) == pytest.approx([70e-12], abs=1e-12)


def test_slack_refuses_a_move_that_never_settles_and_garbled_input():
    time, node, clock = clock_and_node([(20e-12, 50e-12, 0.8)])
    with pytest.raises(MeasurementError, match="never settles"):
        settle_slack(time, node, clock, VDD, "rise")
    time, node, clock = clock_and_node([(20e-12, 50e-12, VDD)])
    with pytest.raises(MeasurementError):
        settle_slack(time, node, clock, VDD, "both")
    with pytest.raises(MeasurementError):
        settle_slack(time, node[:-1], clock, VDD, "rise")
    broken = node.copy()
    broken[50] = np.inf
    with pytest.raises(MeasurementError):
        settle_slack(time, broken, clock, VDD, "rise")


# regeneration time constant

def regenerating(tau, offsets, start=100e-12, gap=4e-9, meta=0.55, stop=9e-9):
    # one waveform holding a sample per offset, each parting from meta as offset * exp(t / tau)
    time = np.arange(0.0, stop, STEP)
    value = np.full_like(time, meta)
    for k, offset in enumerate(offsets):
        inside = (time >= start + k * gap) & (time < start + k * gap + 1e-9)
        grown = meta + offset * np.exp((time[inside] - start - k * gap) / tau)
        value[inside] = np.clip(grown, 0.0, VDD)
    return time, value


@pytest.mark.parametrize("tau", [15e-12, 30e-12, 60e-12])
def test_tau_of_a_known_regeneration(tau):
    time, value = regenerating(tau, [2e-3, -1e-3])
    found = resolution_tau(time, value, 100e-12, 4.1e-9, 600e-12, VDD)
    assert found == pytest.approx(tau, rel=0.02)


def test_tau_in_either_order():
    time, value = regenerating(30e-12, [-3e-3, 1e-3])
    first = resolution_tau(time, value, 100e-12, 4.1e-9, 600e-12, VDD)
    second = resolution_tau(time, value, 4.1e-9, 100e-12, 600e-12, VDD)
    assert first == pytest.approx(30e-12, rel=0.02) and second == pytest.approx(first, rel=1e-6)


def test_tau_of_a_slow_latch_that_does_not_part_within_the_stretch():
    # 200 ps of tau from 2 mV apart: the difference reaches 6e-3 * e^(550/200), about 94 mV, within the stretch
    time, value = regenerating(200e-12, [4e-3, -2e-3])
    assert resolution_tau(time, value, 100e-12, 4.1e-9, 550e-12, VDD) == pytest.approx(200e-12, rel=0.02)


def test_tau_refuses_samples_that_do_not_straddle():
    # both far from the balance point and equal: they never part
    time, value = regenerating(30e-12, [0.5, 0.5])
    with pytest.raises(MeasurementError, match="never part"):
        resolution_tau(time, value, 100e-12, 4.1e-9, 600e-12, VDD)
    # already far apart at the start
    time, value = regenerating(30e-12, [0.3, -0.3])
    with pytest.raises(MeasurementError, match="start apart"):
        resolution_tau(time, value, 100e-12, 4.1e-9, 600e-12, VDD)


def test_tau_refuses_garbled_input():
    time, value = regenerating(30e-12, [2e-3, -1e-3])
    with pytest.raises(MeasurementError):
        resolution_tau(time, value, 100e-12, 8.9e-9, 600e-12, VDD)
    with pytest.raises(MeasurementError):
        resolution_tau(time, value[:-1], 100e-12, 4.1e-9, 600e-12, VDD)
    with pytest.raises(MeasurementError):
        resolution_tau(time[::-1], value, 100e-12, 4.1e-9, 600e-12, VDD)


# a stage's output against the instants at which the next stage samples it

def test_margins_of_a_move_between_two_samples():
    # samples at 0 and 1000 ps; the node rises from 300 ps over 100 ps, so it leaves 10% at 310 ps and is
    # within 10% of the rail at 390 ps
    time, node, _ = clock_and_node([(300e-12, 100e-12, VDD)], stop=1.2e-9)
    before, after = sample_margins(time, node, [0.0, 1000e-12], VDD)
    assert before == pytest.approx([310e-12], abs=1e-12)
    assert after == pytest.approx([610e-12], abs=1e-12)


def test_margins_of_both_directions_and_a_move_past_a_sample():
    time, node, _ = clock_and_node([(300e-12, 100e-12, VDD), (900e-12, 200e-12, 0.0)], stop=2.2e-9)
    before, after = sample_margins(time, node, [0.0, 1000e-12, 2000e-12], VDD)
    # the fall leaves 90% at 920 ps and settles at 1080 ps, 920 ps before the sample at 2 ns; the sample at
    # 1 ns lands inside it and gives -80 ps
    assert sorted(before) == pytest.approx([-80e-12, 310e-12], abs=1e-12)
    assert sorted(after) == pytest.approx([610e-12, 920e-12], abs=1e-12)


def test_margins_refuse_garbled_input():
    time, node, _ = clock_and_node([(300e-12, 100e-12, VDD)], stop=1.2e-9)
    with pytest.raises(MeasurementError):
        sample_margins(time, node[:-1], [0.0], VDD)
    with pytest.raises(MeasurementError):
        sample_margins(time, node, [0.0, np.nan], VDD)
