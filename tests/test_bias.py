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
