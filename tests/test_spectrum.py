from pathlib import Path

import numpy as np
import pytest
from scipy.special import jv

from meas.spectrum import LEAST_BINS, read_differential, sidebands
from meas.spice import SimulationError
from meas.waveform import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
REFERENCE = 125e6
CARRIER = 3.9962e9


def uneven_time(periods=16, shortest=0.5e-12, longest=4e-12, seed=7):
    # steps of every size in between, as the simulator's step control leaves them
    generator = np.random.default_rng(seed)
    steps = generator.uniform(shortest, longest, int(periods / REFERENCE / shortest))
    time = 3e-9 + np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= 3e-9 + periods / REFERENCE]


def modulation_index(dbc):
    # the phase deviation whose first sidebands stand dbc below the carrier
    low, high = 0.0, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        if 20 * np.log10(jv(1, middle) / jv(0, middle)) < dbc:
            low = middle
        else:
            high = middle
    return low


def phase_modulated(time, dbc, carrier=CARRIER):
    deviation = modulation_index(dbc)
    return 0.4 * np.cos(2 * np.pi * carrier * time + deviation * np.sin(2 * np.pi * REFERENCE * time + 0.3))


def amplitude_modulated(time, dbc, carrier=CARRIER):
    depth = 2 * 10 ** (dbc / 20)
    return 0.4 * (1 + depth * np.cos(2 * np.pi * REFERENCE * time)) * np.cos(2 * np.pi * carrier * time)


def tones(time, lower_dbc, upper_dbc, carrier=CARRIER):
    wave = np.cos(2 * np.pi * carrier * time)
    wave += 10 ** (lower_dbc / 20) * np.cos(2 * np.pi * (carrier - REFERENCE) * time + 1.1)
    wave += 10 ** (upper_dbc / 20) * np.cos(2 * np.pi * (carrier + REFERENCE) * time - 0.4)
    return 0.4 * wave


def test_phase_modulation_at_minus_50_dbc():
    time = uneven_time()
    found = sidebands(time, phase_modulated(time, -50.0), REFERENCE)
    assert found["lower_dbc"] == pytest.approx(-50.0, abs=1.0)
    assert found["upper_dbc"] == pytest.approx(-50.0, abs=1.0)
    assert found["spur_dbc"] == pytest.approx(-50.0, abs=1.0)
    assert found["carrier_hz"] == pytest.approx(CARRIER, rel=1e-6)


def test_amplitude_modulation_at_minus_30_dbc():
    time = uneven_time()
    found = sidebands(time, amplitude_modulated(time, -30.0), REFERENCE)
    assert found["lower_dbc"] == pytest.approx(-30.0, abs=1.0)
    assert found["upper_dbc"] == pytest.approx(-30.0, abs=1.0)
    assert found["carrier"] == pytest.approx(0.4, rel=0.01)


def test_phase_modulation_on_an_even_grid_off_the_bins():
    # a carrier a third of a bin from the nearest bin of a 12-period record
    time = np.arange(0.0, 12 / REFERENCE, 2e-12)
    carrier = 4.0e9 + REFERENCE / 12 / 3
    found = sidebands(time, phase_modulated(time, -40.0, carrier), REFERENCE)
    assert found["spur_dbc"] == pytest.approx(-40.0, abs=1.0)
    assert found["carrier_hz"] == pytest.approx(carrier, rel=1e-6)


def test_larger_sideband_is_taken_in_either_order():
    time = uneven_time()
    found = sidebands(time, tones(time, -35.0, -45.0), REFERENCE)
    assert found["lower_dbc"] == pytest.approx(-35.0, abs=1.0)
    assert found["upper_dbc"] == pytest.approx(-45.0, abs=1.0)
    assert found["spur_dbc"] == pytest.approx(-35.0, abs=1.0)
    found = sidebands(time, tones(time, -45.0, -35.0), REFERENCE)
    assert found["lower_dbc"] == pytest.approx(-45.0, abs=1.0)
    assert found["upper_dbc"] == pytest.approx(-35.0, abs=1.0)
    assert found["spur_dbc"] == pytest.approx(-35.0, abs=1.0)


def test_clean_carrier_reads_far_below_the_limit():
    time = uneven_time()
    found = sidebands(time, 0.4 * np.cos(2 * np.pi * CARRIER * time), REFERENCE)
    assert found["spur_dbc"] < -80.0


def test_short_record_fails():
    time = uneven_time(periods=LEAST_BINS - 1)
    with pytest.raises(MeasurementError):
        sidebands(time, phase_modulated(time, -30.0), REFERENCE)


def test_coarse_steps_fail():
    time = np.arange(0.0, 16 / REFERENCE, 40e-12)
    with pytest.raises(MeasurementError):
        sidebands(time, phase_modulated(time, -30.0), REFERENCE)


def test_broken_records_fail():
    time = uneven_time()
    wave = phase_modulated(time, -30.0)
    with pytest.raises(MeasurementError):
        sidebands(time[::-1], wave[::-1], REFERENCE)
    broken = wave.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        sidebands(time, broken, REFERENCE)
    with pytest.raises(MeasurementError):
        sidebands(time, wave[:-1], REFERENCE)
    with pytest.raises(MeasurementError):
        sidebands(time, np.zeros_like(time), REFERENCE)


def test_waveform_file_reads_its_sidebands(tmp_path):
    time = uneven_time(periods=8)
    wave = amplitude_modulated(time, -30.0)
    path = tmp_path / "spur.txt"
    np.savetxt(path, np.column_stack([time, 0.6 + wave / 2, time, 0.6 - wave / 2]), fmt="%.12e")
    found = sidebands(*read_differential(path), REFERENCE)
    assert found["spur_dbc"] == pytest.approx(-30.0, abs=1.0)


def test_missing_or_garbled_file_fails():
    with pytest.raises(SimulationError):
        read_differential(CASES / "no_such_spur.txt")
    with pytest.raises(SimulationError):
        read_differential(CASES / "spur_garbled.txt")
