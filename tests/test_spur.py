import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import spur  # noqa: E402
from meas.waveform import MeasurementError  # noqa: E402


def model_log(lock, band, level, dither):
    return {"lock": np.array(lock), "band": np.array(band), "fine_count": np.array(level), "sd": np.array(dither)}


def test_locked_codes_are_the_last_periods():
    log = model_log([0, 1, 1, 1], [9, 7, 7, 7], [100, 143, 145, 143], [1, 0, 1, 1])
    band, level, dither = spur.locked_codes(log, 3)
    assert band == 7
    assert list(level) == [143, 145, 143]
    assert list(dither) == [0, 1, 1]


def test_codes_out_of_lock_or_off_the_bank_fail():
    with pytest.raises(MeasurementError):
        spur.locked_codes(model_log([1, 0, 1, 1], [7] * 4, [143] * 4, [0] * 4), 3)
    with pytest.raises(MeasurementError):
        spur.locked_codes(model_log([1] * 4, [7, 7, 8, 7], [143] * 4, [0] * 4), 3)
    with pytest.raises(MeasurementError):
        spur.locked_codes(model_log([1] * 4, [7] * 4, [143, 143, 256, 143], [0] * 4), 3)
    with pytest.raises(MeasurementError):
        spur.locked_codes(model_log([1] * 4, [7] * 4, [143] * 4, [0, 2, 0, 0]), 3)
    with pytest.raises(MeasurementError):
        spur.locked_codes(model_log([1] * 2, [7] * 2, [143] * 2, [0] * 2), 3)


def test_ramp_changes_only_where_the_state_does():
    times = np.array([0.4e-9, 8.4e-9, 16.4e-9, 24.4e-9])
    wave = spur.ramp([0, 1, 1, 0], times, 1.14, 40e-12)
    points = [float(x) for x in re.findall(r"[-+0-9.e]+", wave)]
    assert wave.startswith("pwl(")
    assert points == pytest.approx([0, 0, 8.4e-9, 0, 8.44e-9, 1.14, 24.4e-9, 1.14, 24.44e-9, 0])
    assert spur.ramp([1, 1, 1], times[:3], 1.14, 40e-12) == "dc 1.14"


def test_code_sources_drive_the_moving_units_through_bridges():
    level = np.array([143, 145, 143])
    text = spur.code_sources(7, level, np.array([0, 1, 0]), 8e-9, 1.14)
    # band 7 is bits 0, 1 and 2
    assert "vband0 band0_drive 0 dc 1.14" in text
    assert "vband3 band3_drive 0 dc 0" in text
    for unit in (143, 144):
        assert re.search(rf"^vfine{unit} fine{unit}_drive 0 pwl\(", text, re.MULTILINE)
        assert f"rdrive_fine{unit} fine{unit}_drive fine{unit} 100" in text
        assert f"cwire_fine{unit} fine{unit} 0 10f" in text
    assert re.search(r"^vsd sd_drive 0 pwl\(", text, re.MULTILINE)
    assert "rfine142 fine_static fine142 1k" in text
    assert "rfine145 0 fine145 1k" in text
    assert "vfine145 " not in text and "rfine143 " not in text


def test_bench_reference_follows_the_mean_code():
    start = {"frequency": 4.0e9}
    values = {"k_fine": [0.0] * 7 + [250e3]}
    assert spur.bench_reference(start, values, 7, 145, 145.0) == pytest.approx(8e-9)
    # a quarter unit more capacitance slows the tank, so the bench's period grows
    longer = spur.bench_reference(start, values, 7, 145, 145.25)
    assert longer == pytest.approx(32 / (4.0e9 - 62.5e3))
    assert longer > 8e-9
