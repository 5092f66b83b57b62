import numpy as np
import pytest

from meas.pulses import gaps, pulse_widths, shortest_pulse
from meas.waveform import MeasurementError

PERIOD = 250e-12
STEP = 1e-12


def train(highs, lows, start_low=40e-12, edge=10e-12):
    # trapezoid pulses at 1.2 V: each high then its low, sampled every picosecond
    corners_time = [0.0, start_low]
    corners_value = [0.0, 0.0]
    now = start_low
    for high, low in zip(highs, lows):
        corners_time += [now + edge, now + high, now + high + edge, now + high + low]
        corners_value += [1.2, 1.2, 0.0, 0.0]
        now += high + low
    time = np.arange(0.0, now, STEP)
    return time, np.interp(time, corners_time, corners_value)


def test_even_train():
    time, value = train([125e-12] * 4, [125e-12] * 4)
    highs, lows = pulse_widths(time, value, 0.6)
    assert highs.size == 4 and lows.size == 3
    assert highs == pytest.approx(125e-12, abs=0.5e-12)
    assert lows == pytest.approx(125e-12, abs=0.5e-12)


def test_uneven_duty_sorts_high_from_low():
    time, value = train([150e-12] * 3, [100e-12] * 3)
    highs, lows = pulse_widths(time, value, 0.6)
    assert highs == pytest.approx(150e-12, abs=0.5e-12)
    assert lows == pytest.approx(100e-12, abs=0.5e-12)
    assert shortest_pulse(time, {"clk_p": value}, 0.6, PERIOD) == pytest.approx((0.40, "clk_p", "low"), abs=0.005)


def test_high_runt():
    time, value = train([125e-12, 30e-12, 125e-12], [125e-12, 220e-12, 125e-12])
    share, name, kind = shortest_pulse(time, {"clk_p": value}, 0.6, PERIOD)
    assert (name, kind) == ("clk_p", "high")
    assert share == pytest.approx(0.12, abs=0.005)


def test_low_runt():
    time, value = train([125e-12, 220e-12, 125e-12], [30e-12, 125e-12, 125e-12])
    share, name, kind = shortest_pulse(time, {"clk_n": value}, 0.6, PERIOD)
    assert (name, kind) == ("clk_n", "low")
    assert share == pytest.approx(0.12, abs=0.005)


def test_worst_in_either_order():
    time, short = train([125e-12, 30e-12, 125e-12], [125e-12, 220e-12, 125e-12])
    _, longer = train([125e-12, 60e-12, 125e-12], [125e-12, 190e-12, 125e-12])
    assert shortest_pulse(time, {"clk_p": short, "clk_n": longer}, 0.6, PERIOD)[1] == "clk_p"
    assert shortest_pulse(time, {"clk_p": longer, "clk_n": short}, 0.6, PERIOD)[1] == "clk_n"
    assert shortest_pulse(time, {"clk_n": longer, "clk_p": short}, 0.6, PERIOD)[0] == pytest.approx(0.12, abs=0.005)


def test_open_ends_are_not_pulses():
    time = np.arange(0.0, 1e-9, STEP)
    value = np.where(time < 20e-12, 1.2, 0.0)
    highs, lows = pulse_widths(time, value, 0.6)
    assert highs.size == 0 and lows.size == 0
    with pytest.raises(MeasurementError):
        shortest_pulse(time, {"clk_p": value}, 0.6, PERIOD)


def test_idle_output_is_skipped():
    time, value = train([125e-12] * 3, [125e-12] * 3)
    idle = np.zeros_like(time)
    assert shortest_pulse(time, {"clk_p": value, "clk_n": idle}, 0.6, PERIOD)[1] == "clk_p"


def test_garbled_or_missing_input_raises():
    time, value = train([125e-12] * 3, [125e-12] * 3)
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        pulse_widths(time, broken, 0.6)
    with pytest.raises(MeasurementError):
        pulse_widths(time, value[:-1], 0.6)
    with pytest.raises(MeasurementError):
        pulse_widths(time[::-1], value, 0.6)
    with pytest.raises(MeasurementError):
        pulse_widths([], [], 0.6)
    with pytest.raises(MeasurementError):
        shortest_pulse(time, {}, 0.6, PERIOD)
    with pytest.raises(MeasurementError):
        shortest_pulse(time, {"clk_p": value}, 0.6, 0.0)
    with pytest.raises((MeasurementError, ValueError, TypeError)):
        pulse_widths(time, None, 0.6)


def test_gaps_between_bursts():
    # two bursts of three pulses, 1 ns apart
    time, first = train([125e-12] * 3, [125e-12] * 3)
    burst = time[-1]
    whole = np.arange(0.0, 2 * burst + 1e-9, STEP)
    value = np.interp(whole, time, first, right=0.0) + np.interp(whole - burst - 1e-9, time, first, left=0.0)
    found = gaps(whole, value, 0.6, 3 * PERIOD)
    assert len(found) == 1
    start, end = found[0]
    # the first burst's last fall and the second burst's first rise
    assert start == pytest.approx(40e-12 + 2 * 250e-12 + 125e-12 + 5e-12, abs=1e-12)
    assert end == pytest.approx(burst + 1e-9 + 40e-12 + 5e-12, abs=1e-12)


def test_no_gap_in_a_steady_train_and_bad_length():
    time, value = train([125e-12] * 6, [125e-12] * 6)
    assert gaps(time, value, 0.6, 3 * PERIOD) == []
    with pytest.raises(MeasurementError):
        gaps(time, value, 0.6, 0.0)
    with pytest.raises(MeasurementError):
        gaps(time, value[:-1], 0.6, 3 * PERIOD)
