import importlib.util
from pathlib import Path

import numpy as np
import pytest

from meas.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("bias_bench", ROOT / "benches" / "bias.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.2
FINAL = 26e-6
REACHED = 8.4e-6


def ramp(falls, step=1e-9):
    # supply ramps over 10 us, iref passes 90% at 8.4 us, por follows the supply until each fall
    time = np.arange(0.0, 14e-6, step)
    supply = VDD * np.clip(time / 10e-6, 0.0, 1.0)
    iref = FINAL * np.clip((time - 3e-6) / 6e-6, 0.0, 1.0)
    high = np.ones_like(time)
    for begin, end in falls:
        high[(time >= begin) & (time < end)] = 0.0
    return time, supply, iref, supply * high


def margin(falls):
    time, supply, iref, por = ramp(falls)
    return bench.por_margin(time, iref, FINAL, por, supply)


# margin from the 90% time

def test_por_falling_300_ns_late_passes():
    found = margin([(REACHED + 300e-9, np.inf)])
    assert found == pytest.approx(300e-9, abs=2e-9)
    bench.check_margin(found, "ramp")


def test_por_falling_300_ns_early_fails():
    found = margin([(REACHED - 300e-9, np.inf)])
    assert found == pytest.approx(-300e-9, abs=2e-9)
    with pytest.raises(MeasurementError, match="before"):
        bench.check_margin(found, "ramp")


def test_por_falling_100_ns_late_fails():
    found = margin([(REACHED + 100e-9, np.inf)])
    assert found == pytest.approx(100e-9, abs=2e-9)
    with pytest.raises(MeasurementError, match="under 200 ns"):
        bench.check_margin(found, "ramp")


def test_restart_with_the_supply_already_up():
    # with uic por starts low and rises before it falls
    time = np.arange(0.0, 5e-6, 1e-9)
    supply = np.full_like(time, VDD)
    iref = FINAL * np.clip(time / 70e-9, 0.0, 1.0)
    por = np.where((time > 2e-9) & (time < 1.5e-6), VDD, 0.0)
    found = bench.por_margin(time, iref, FINAL, por, supply)
    assert found == pytest.approx(1.5e-6 - 63e-9, abs=2e-9)


# missing or garbled waveforms

def test_por_that_never_falls_raises():
    with pytest.raises(MeasurementError):
        margin([])


def test_por_that_falls_twice_raises():
    with pytest.raises(MeasurementError):
        margin([(9e-6, 9.5e-6), (10.5e-6, np.inf)])


def test_por_that_never_rises_raises():
    time, supply, iref, por = ramp([])
    with pytest.raises(MeasurementError):
        bench.por_margin(time, iref, FINAL, np.zeros_like(por), supply)


def test_current_short_of_90_percent_raises():
    time, supply, iref, por = ramp([(REACHED + 300e-9, np.inf)])
    with pytest.raises(MeasurementError):
        bench.por_margin(time, 0.8 * iref, FINAL, por, supply)


def test_empty_waveforms_raise():
    empty = np.array([])
    with pytest.raises(MeasurementError):
        bench.por_margin(empty, empty, FINAL, empty, empty)


# start delay after the ramp

def test_start_300_ns_after_the_ramp():
    time = np.arange(0.0, 14e-6, 1e-9)
    iref = FINAL * np.clip((time - 4e-6) / 7e-6, 0.0, 1.0)
    start, reached = bench.start_delay(time, iref, 10e-6)
    assert start == pytest.approx(300e-9, abs=2e-9)
    assert reached == pytest.approx(10.3e-6, abs=2e-9)


def test_start_within_the_ramp_is_zero():
    time, supply, iref, por = ramp([])
    start, reached = bench.start_delay(time, iref, 10e-6)
    assert start == 0.0
    assert reached == pytest.approx(REACHED, abs=2e-9)


def test_start_takes_the_last_entry_above_90_percent():
    time = np.arange(0.0, 14e-6, 1e-9)
    for dip, expected in (((10.5e-6, 10.8e-6), 800e-9), ((10.3e-6, 10.4e-6), 400e-9)):
        iref = np.where(time >= 10.2e-6, FINAL, 0.5 * FINAL)
        iref[(time >= dip[0]) & (time < dip[1])] = 0.5 * FINAL
        assert bench.start_delay(time, iref, 10e-6)[0] == pytest.approx(expected, abs=2e-9)


def test_zero_current_state_reads_the_whole_run_after_the_ramp():
    time = np.arange(0.0, 14e-6, 1e-9)
    leakage = np.full_like(time, 5e-9)
    start, reached = bench.start_delay(time, leakage, 10e-6)
    assert reached is None
    assert start == pytest.approx(4e-6, abs=2e-9)
    assert start > 1e-6


def test_start_of_an_unsettled_current_raises():
    time = np.arange(0.0, 14e-6, 1e-9)
    ringing = FINAL * (1.0 + 0.2 * np.sin(2 * np.pi * time / 100e-9))
    with pytest.raises(MeasurementError):
        bench.start_delay(time, ringing, 10e-6)


def test_start_of_an_empty_or_garbled_waveform_raises():
    with pytest.raises(MeasurementError):
        bench.start_delay(np.array([]), np.array([]), 10e-6)
    time = np.arange(0.0, 14e-6, 1e-9)
    garbled = np.full_like(time, np.nan)
    with pytest.raises(MeasurementError):
        bench.start_delay(time, garbled, 10e-6)


def test_restart_counts_from_the_start_of_its_run():
    time = np.arange(0.0, 5e-6, 1e-9)
    iref = FINAL * np.clip(time / 100e-9, 0.0, 1.0)
    start, reached = bench.start_delay(time, iref, 0.0)
    assert start == pytest.approx(90e-9, abs=2e-9)
    leakage = np.full_like(time, 70e-9)
    start, reached = bench.start_delay(time, leakage, 0.0)
    assert reached is None
    assert start == pytest.approx(5e-6, abs=2e-9)


# supply and current when por falls

def slow_ramp(fall, ramp=1e-3, step=100e-9):
    # a 1 ms supply ramp, iref rising from 0.3 to 0.8 ms, por following the supply until it falls
    time = np.arange(0.0, ramp + 8e-6, step)
    supply = VDD * np.clip(time / ramp, 0.0, 1.0)
    iref = FINAL * np.clip((time - 0.3e-3) / 0.5e-3, 0.0, 1.0)
    por = np.where(time < fall, supply, 0.0)
    return time, supply, iref, por


def test_por_state_on_a_slow_ramp():
    time, supply, iref, por = slow_ramp(0.75e-3)
    state = bench.por_state(time, iref, FINAL, por, supply)
    assert state["time"] == pytest.approx(0.75e-3, abs=0.2e-6)
    assert state["vdd"] == pytest.approx(0.9, abs=1e-3)
    assert state["current"] == pytest.approx(0.9 * FINAL, rel=1e-3)
    assert state["share"] == pytest.approx(0.9, abs=1e-3)


def test_por_state_early_and_late_differ_in_the_right_order():
    early = bench.por_state(*_state_args(0.5e-3))
    late = bench.por_state(*_state_args(0.7e-3))
    assert early["share"] == pytest.approx(0.4, abs=1e-3)
    assert late["share"] == pytest.approx(0.8, abs=1e-3)
    assert early["vdd"] < late["vdd"]


def _state_args(fall):
    time, supply, iref, por = slow_ramp(fall)
    return time, iref, FINAL, por, supply


def test_margin_on_a_slow_ramp_has_the_right_sign():
    # iref passes 90% at 0.75 ms
    time, supply, iref, por = slow_ramp(0.76e-3)
    assert bench.por_margin(time, iref, FINAL, por, supply) == pytest.approx(10e-6, abs=0.2e-6)
    time, supply, iref, por = slow_ramp(0.74e-3)
    assert bench.por_margin(time, iref, FINAL, por, supply) == pytest.approx(-10e-6, abs=0.2e-6)


def test_por_state_of_a_por_that_never_falls_raises():
    time, supply, iref, por = slow_ramp(np.inf)
    with pytest.raises(MeasurementError):
        bench.por_state(time, iref, FINAL, por, supply)


def test_por_state_of_a_garbled_waveform_raises():
    time, supply, iref, por = slow_ramp(0.75e-3)
    broken = por.copy()
    broken[8000] = np.nan
    with pytest.raises(MeasurementError):
        bench.por_state(time, iref, FINAL, broken, supply)
    iref[7000] = np.nan
    with pytest.raises(MeasurementError):
        bench.por_state(time, iref, FINAL, por, supply)
    with pytest.raises(MeasurementError):
        bench.por_state(time, iref[:-1], FINAL, por, supply)


# final values over a ramp's own window

def test_settled_reads_the_window_after_a_slow_ramp():
    time, supply, iref, por = slow_ramp(0.75e-3)
    assert bench.settled(time, iref, 4e-6) == pytest.approx(FINAL)
    # 100 ns steps leave too few samples in the 0.5 us window of the fast ramp
    with pytest.raises(MeasurementError, match="too few"):
        bench.settled(time, iref)


def test_settled_refuses_a_current_still_rising():
    time, supply, iref, por = slow_ramp(0.75e-3)
    rising = FINAL * time / time[-1]
    with pytest.raises(MeasurementError, match="not settled"):
        bench.settled(time, rising, 200e-6)


def test_each_ramp_window_holds_enough_samples():
    for timing in bench.RAMPS.values():
        assert timing["window"] >= 10 * timing["maxstep"]
        assert timing["window"] < timing["after"]
    assert bench.RAMPS["10us"]["ramp"] == pytest.approx(10e-6)
    assert bench.RAMPS["1ms"]["ramp"] == pytest.approx(1e-3)
