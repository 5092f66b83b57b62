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
    start, reached = bench.start_delay(time, iref)
    assert start == pytest.approx(300e-9, abs=2e-9)
    assert reached == pytest.approx(10.3e-6, abs=2e-9)


def test_start_within_the_ramp_is_zero():
    time, supply, iref, por = ramp([])
    start, reached = bench.start_delay(time, iref)
    assert start == 0.0
    assert reached == pytest.approx(REACHED, abs=2e-9)


def test_start_takes_the_last_entry_above_90_percent():
    time = np.arange(0.0, 14e-6, 1e-9)
    for dip, expected in (((10.5e-6, 10.8e-6), 800e-9), ((10.3e-6, 10.4e-6), 400e-9)):
        iref = np.where(time >= 10.2e-6, FINAL, 0.5 * FINAL)
        iref[(time >= dip[0]) & (time < dip[1])] = 0.5 * FINAL
        assert bench.start_delay(time, iref)[0] == pytest.approx(expected, abs=2e-9)


def test_zero_current_state_reads_the_whole_run_after_the_ramp():
    time = np.arange(0.0, 14e-6, 1e-9)
    leakage = np.full_like(time, 5e-9)
    start, reached = bench.start_delay(time, leakage)
    assert reached is None
    assert start == pytest.approx(4e-6, abs=2e-9)
    assert start > 1e-6


def test_start_of_an_unsettled_current_raises():
    time = np.arange(0.0, 14e-6, 1e-9)
    ringing = FINAL * (1.0 + 0.2 * np.sin(2 * np.pi * time / 100e-9))
    with pytest.raises(MeasurementError):
        bench.start_delay(time, ringing)


def test_start_of_an_empty_or_garbled_waveform_raises():
    with pytest.raises(MeasurementError):
        bench.start_delay(np.array([]), np.array([]))
    time = np.arange(0.0, 14e-6, 1e-9)
    garbled = np.full_like(time, np.nan)
    with pytest.raises(MeasurementError):
        bench.start_delay(time, garbled)


def test_restart_counts_from_the_start_of_its_run():
    time = np.arange(0.0, 5e-6, 1e-9)
    iref = FINAL * np.clip(time / 100e-9, 0.0, 1.0)
    start, reached = bench.start_delay(time, iref, begin=0.0)
    assert start == pytest.approx(90e-9, abs=2e-9)
    leakage = np.full_like(time, 70e-9)
    start, reached = bench.start_delay(time, leakage, begin=0.0)
    assert reached is None
    assert start == pytest.approx(5e-6, abs=2e-9)
