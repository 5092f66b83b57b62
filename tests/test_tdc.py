import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import tdc  # noqa: E402
from meas.waveform import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def ideal(delay_ps, step_ps, offset_ps=0.0):
    return np.clip(np.floor((np.asarray(delay_ps) - offset_ps) / step_ps), 0, tdc.CODES)


def test_ideal_converter_gives_its_step_and_span():
    delay = np.arange(-50.0, 700.0, 2.0)
    step, span = tdc.transfer(delay, ideal(delay, 12.5))
    assert step == pytest.approx(12.5, abs=0.1)
    assert span == pytest.approx(39 * 12.5, abs=2.0)
    step, span = tdc.transfer(delay, ideal(delay, 6.25))
    assert step == pytest.approx(6.25, abs=0.1)
    assert span == pytest.approx(39 * 6.25, abs=2.0)


def test_recorded_sweep_case():
    # 25 ps sweep of a 12 ps converter with a 3 ps offset: transitions
    # midway at 12.5 ps and 487.5 ps
    delay, code = np.loadtxt(CASES / "tdc_sweep.txt", unpack=True)
    step, span = tdc.transfer(delay, code)
    assert span == pytest.approx(475.0)
    assert step == pytest.approx(475.0 / 39)


def test_sweep_order_does_not_matter():
    delay = np.arange(-50.0, 700.0, 5.0)
    code = ideal(delay, 12.0)
    forward = tdc.transfer(delay, code)
    backward = tdc.transfer(delay[::-1], code[::-1])
    assert forward == pytest.approx(backward)


def test_code_falling_with_delay_fails():
    delay = np.arange(-50.0, 700.0, 5.0)
    with pytest.raises(MeasurementError):
        tdc.transfer(delay, ideal(delay, 12.0)[::-1])


def test_missing_or_garbled_sweep_fails():
    delay = np.arange(-50.0, 700.0, 5.0)
    code = ideal(delay, 12.0)
    with pytest.raises(MeasurementError):
        tdc.transfer([], [])
    with pytest.raises(MeasurementError):
        tdc.transfer(delay, code[:-1])
    with pytest.raises(MeasurementError):
        tdc.transfer(delay, np.where(delay > 300, np.nan, code))
    with pytest.raises(MeasurementError):
        tdc.transfer(delay, code + 0.5)
    with pytest.raises(MeasurementError):
        tdc.transfer(delay, code + 1)
    with pytest.raises(MeasurementError):
        tdc.transfer(delay[delay < 300], code[delay < 300])


def step_wave(changes, end=20e-9):
    # code and midway count as steps; changes are (time, code, midway)
    time = np.linspace(0.0, end, 20001)
    code = np.zeros_like(time)
    midway = np.zeros_like(time)
    for at, value, middle in changes:
        code[time >= at] = value
        midway[time >= at] = middle
    return time, code, midway


def test_conversion_code_and_settling():
    time, code, midway = step_wave([(3.00e-9, 9, 2), (3.12e-9, 17, 0)])
    [(final, settle)] = tdc.conversions(time, code, midway, [1e-9], 8e-9)
    assert final == 17
    assert settle == pytest.approx(2.12e-9, abs=2e-12)


def test_latest_capture_in_either_order():
    early_late = step_wave([(3.0e-9, 5, 0), (13.0e-9, 7, 0)])
    late_early = step_wave([(4.0e-9, 5, 0), (12.0e-9, 7, 0)])
    first = tdc.conversions(*early_late, [1e-9, 10e-9], 8e-9, hold=0.5e-9)
    second = tdc.conversions(*late_early, [1e-9, 10e-9], 8e-9, hold=0.5e-9)
    assert [r[0] for r in first] == [5, 7] == [r[0] for r in second]
    assert [r[1] for r in first] == pytest.approx([2e-9, 3e-9], abs=2e-12)
    assert [r[1] for r in second] == pytest.approx([3e-9, 2e-9], abs=2e-12)
    assert tdc.latest_capture(first) == pytest.approx(3e-9, abs=2e-12)
    assert tdc.latest_capture(second) == pytest.approx(3e-9, abs=2e-12)
    with pytest.raises(MeasurementError):
        tdc.latest_capture([])


def test_unsettled_or_short_waveform_fails():
    time, code, midway = step_wave([(3.0e-9, 5, 1)])
    with pytest.raises(MeasurementError):
        tdc.conversions(time, code, midway, [1e-9], 8e-9)
    time, code, midway = step_wave([(3.0e-9, 5, 0)], end=6e-9)
    with pytest.raises(MeasurementError):
        tdc.conversions(time, code, midway, [1e-9], 8e-9)
    with pytest.raises(MeasurementError):
        tdc.conversions(time, code[:-1], midway, [1e-9], 4e-9)


def pulses(vdd=1.2, rise=50e-12, fall=100e-12, top=1.0, count=3):
    # trapezoids, 0 to 100% in rise and back in fall, one every 2 ns
    time = np.arange(0.0, 2e-9 * count + 1e-9, 1e-12)
    value = np.zeros_like(time)
    for n in range(count):
        begin = 0.5e-9 + 2e-9 * n
        up = np.clip((time - begin) / rise, 0.0, 1.0)
        down = np.clip((time - begin - 1e-9) / fall, 0.0, 1.0)
        value += top * vdd * (up - down)
    return time, value


def test_edge_times_of_known_trapezoids():
    time, value = pulses()
    rises = tdc.transition_times(time, value, 1.2, "rise")
    falls = tdc.transition_times(time, value, 1.2, "fall")
    assert rises.size == falls.size == 3
    assert rises == pytest.approx(30e-12, abs=0.5e-12)
    assert falls == pytest.approx(60e-12, abs=0.5e-12)


def test_edge_times_follow_the_supply():
    time, value = pulses(vdd=1.08, rise=40e-12, fall=80e-12)
    assert tdc.transition_times(time, value, 1.08, "rise") == pytest.approx(24e-12, abs=0.5e-12)
    assert tdc.transition_times(time, value, 1.08, "fall") == pytest.approx(48e-12, abs=0.5e-12)


def test_missing_or_garbled_edges_fail():
    time, value = pulses()
    with pytest.raises(MeasurementError):
        tdc.transition_times([], [], 1.2)
    with pytest.raises(MeasurementError):
        tdc.transition_times(time, np.zeros_like(time), 1.2)
    with pytest.raises(MeasurementError):
        tdc.transition_times(time, value[:-1], 1.2)
    with pytest.raises(MeasurementError):
        tdc.transition_times(time, np.where(time > 1e-9, np.nan, value), 1.2)
    with pytest.raises(MeasurementError):
        tdc.transition_times(time[::-1], value, 1.2)
    with pytest.raises(MeasurementError):
        tdc.transition_times(time, value, 0.0)
    with pytest.raises(MeasurementError):
        tdc.transition_times(time, value, 1.2, "both")


def test_runt_pulse_fails():
    time, value = pulses()
    runt = pulses(top=0.7)[1]
    mixed = np.where(time < 2e-9, runt, value)
    with pytest.raises(MeasurementError):
        tdc.transition_times(time, mixed, 1.2, "rise")
    with pytest.raises(MeasurementError):
        tdc.transition_times(time, pulses(top=0.7)[1], 1.2, "fall")


# the typical corner's sweep near the two ends of the range

@pytest.mark.parametrize("step_ps", [8.0, 11.7, 15.5])
def test_window_sweep_reads_as_the_full_sweep(step_ps):
    full = tdc.SWEEP * 1e12
    window = tdc.WINDOW_SWEEP * 1e12
    assert tdc.transfer(window, ideal(window, step_ps)) == pytest.approx(tdc.transfer(full, ideal(full, step_ps)))


def test_window_sweep_fails_past_its_ends():
    # a step of 17.5 ps puts the last transition at 682 ps, past the window's last point
    window = tdc.WINDOW_SWEEP * 1e12
    with pytest.raises(MeasurementError, match="both ends"):
        tdc.transfer(window, ideal(window, 17.5))


def test_window_sweep_keeps_every_point_at_the_ends():
    # the same 35 ps points, with the middle of the range left out
    full = set(np.round(tdc.SWEEP * 1e12))
    window = np.round(tdc.WINDOW_SWEEP * 1e12)
    assert set(window) <= full
    assert {-35.0, 0.0, 35.0, 280.0, 665.0} <= set(window)
    assert not set(window) & {70.0, 245.0, 700.0}
