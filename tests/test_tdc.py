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


# each corner's sweep, cut to the points that reach its two ends

CORNER_STEPS = {"fast": [7.0, 8.9, 9.5], "tt": [8.5, 11.7, 14.5], "slow": [13.0, 17.0, 19.2]}


@pytest.mark.parametrize("name,step_ps", [(name, step) for name, steps in CORNER_STEPS.items() for step in steps])
def test_corner_sweep_reads_as_the_full_sweep(name, step_ps):
    full = tdc.SWEEP * 1e12
    cut = tdc.corner_sweep(name) * 1e12
    assert cut.size < full.size
    assert tdc.transfer(cut, ideal(cut, step_ps, -8.0)) == pytest.approx(tdc.transfer(full, ideal(full, step_ps, -8.0)))


@pytest.mark.parametrize("name,step_ps", [("fast", 11.0), ("tt", 15.5), ("slow", 20.5)])
def test_corner_sweep_fails_past_its_last_point(name, step_ps):
    cut = tdc.corner_sweep(name) * 1e12
    with pytest.raises(MeasurementError, match="both ends"):
        tdc.transfer(cut, ideal(cut, step_ps, -8.0), widest_ps=tdc.WIDEST_PS)


def test_an_end_in_the_gap_of_the_typical_sweep_fails():
    # a 6 ps step puts the last transition at 232 ps, between 35 and 315 ps
    cut = tdc.corner_sweep("tt") * 1e12
    with pytest.raises(MeasurementError, match="last transition lies in a gap"):
        tdc.transfer(cut, ideal(cut, 6.0, -8.0), widest_ps=tdc.WIDEST_PS)
    # a first transition at 120 ps, past 35 ps, fails the same way
    with pytest.raises(MeasurementError, match="first transition lies in a gap"):
        tdc.transfer(cut, ideal(cut, 11.0, 110.0), widest_ps=tdc.WIDEST_PS)


def test_a_sweep_read_back_at_the_pins_keeps_its_ends():
    # the drivers move each point by a few picoseconds
    cut = tdc.corner_sweep("tt") * 1e12 + np.tile([3.0, -4.0], 6)[:tdc.corner_sweep("tt").size]
    step, span = tdc.transfer(cut, ideal(cut, 11.2, -8.0), widest_ps=tdc.WIDEST_PS)
    assert step == pytest.approx(11.2, abs=0.9)


def test_corner_sweeps_keep_the_35_ps_points_at_both_ends():
    full = set(np.round(tdc.SWEEP * 1e12))
    for name in CORNER_STEPS:
        cut = set(np.round(tdc.corner_sweep(name) * 1e12))
        assert cut <= full
        assert {-35.0, 0.0, 35.0} <= cut
    assert {280.0, 315.0, 350.0, 385.0, 420.0} <= set(np.round(tdc.corner_sweep("fast") * 1e12))
    assert {595.0, 630.0, 665.0, 770.0} <= set(np.round(tdc.corner_sweep("slow") * 1e12))
    typical = set(np.round(tdc.corner_sweep("tt") * 1e12))
    assert {315.0, 455.0, 595.0} <= typical
    assert not typical & {70.0, 280.0, 630.0}


def test_other_corners_run_the_whole_sweep():
    assert np.array_equal(tdc.corner_sweep("slow_cold"), tdc.SWEEP)
    assert np.array_equal(tdc.corner_sweep("fast_hot_low"), tdc.SWEEP)


# the fine run's points inside the bracket around each end

def test_fine_sweep_splits_each_end_bracket():
    source = tdc.corner_sweep("fast") * 1e12
    fine = tdc.fine_sweep(source, ideal(source, 8.0, -8.0))
    # first transition at -8 ps, between -35 and 0; last at -8 + 39 * 8 = 304 ps, between 280 and 315
    assert fine == pytest.approx(np.concatenate([-35.0 + 5.0 * np.arange(1, 7), 280.0 + 5.0 * np.arange(1, 7)]))


def test_fine_sweep_sharpens_the_span_to_the_circuit():
    # a 8.3 ps step: the 35 ps points alone read the span to within 35 ps, the merged points to within 5
    source = tdc.corner_sweep("fast") * 1e12
    true_span = 39 * 8.3
    coarse = tdc.transfer(source, ideal(source, 8.3, -8.0), widest_ps=tdc.WIDEST_PS)[1]
    fine = tdc.fine_sweep(source, ideal(source, 8.3, -8.0))
    merged = np.concatenate([source, fine])
    step, span = tdc.transfer(merged, ideal(merged, 8.3, -8.0), widest_ps=tdc.FINE_WIDEST_PS)
    assert abs(span - true_span) <= 5.0
    assert step == pytest.approx(8.3, abs=0.13)
    assert abs(coarse - true_span) > 5.0


def test_fine_sweep_in_either_order():
    source = tdc.corner_sweep("slow") * 1e12
    code = ideal(source, 16.0, -8.0)
    assert tdc.fine_sweep(source, code) == pytest.approx(tdc.fine_sweep(source[::-1], code[::-1]))


def test_fine_sweep_of_a_missing_or_garbled_sweep_fails():
    source = tdc.corner_sweep("fast") * 1e12
    code = ideal(source, 8.0, -8.0)
    with pytest.raises(MeasurementError):
        tdc.fine_sweep([], [])
    with pytest.raises(MeasurementError):
        tdc.fine_sweep(source, code[:-1])
    with pytest.raises(MeasurementError, match="both ends"):
        tdc.fine_sweep(source, np.minimum(code, 30))
    with pytest.raises(MeasurementError):
        tdc.fine_sweep(source, np.where(source > 100, np.nan, code))
