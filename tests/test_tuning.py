import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dco_tune  # noqa: E402
from meas.spice import SimulationError  # noqa: E402
from meas.waveform import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def ideal(band, fine, top=4.38e9, band_ratio=0.0126, unit_ratio=1.7e-4):
    return top / np.sqrt(1.0 + band * band_ratio + fine * unit_ratio)


def ideal_table(band_ratio=0.0126, unit_ratio=1.7e-4):
    codes = [(b, f) for b in range(32) for f in (0, 128, 255)]
    return {code: ideal(*code, band_ratio=band_ratio, unit_ratio=unit_ratio) for code in codes}


def test_window_file_gives_its_frequency():
    item = {"band": 0, "fine": 0, "steps": 50, "step": 5e-12}
    assert dco_tune.point_frequency(CASES / "tune_window.txt", item) == pytest.approx(4.0e9, rel=1e-6)


def test_step_count_is_checked():
    item = {"band": 0, "fine": 0, "steps": 200, "step": 5e-12}
    with pytest.raises(MeasurementError):
        dco_tune.point_frequency(CASES / "tune_window.txt", item)


def test_flat_garbled_or_missing_window_fails():
    item = {"band": 0, "fine": 0, "steps": 50, "step": 5e-12}
    with pytest.raises(MeasurementError):
        dco_tune.point_frequency(CASES / "tune_flat.txt", item)
    with pytest.raises(SimulationError):
        dco_tune.point_frequency(CASES / "tune_garbled.txt", item)
    with pytest.raises(SimulationError):
        dco_tune.point_frequency(CASES / "no_such_window.txt", item)


def test_drifting_window_fails():
    time = np.arange(0, 4.5 / 4e9, 1 / (50 * 4e9))
    phase = 2 * np.pi * 4e9 * time * (1 + 0.01 * time * 4e9)
    with pytest.raises(MeasurementError):
        dco_tune.window_frequency(time, 0.6 * np.sin(phase), -0.6 * np.sin(phase), 5e-12, 50)


def test_plan_frequency_matches_the_frequency_plan():
    assert dco_tune.plan_frequency(0, 0) == pytest.approx(4.38e9, rel=2e-3)
    assert dco_tune.plan_frequency(31, 255) == pytest.approx(3.66e9, rel=2e-3)
    with pytest.raises(ValueError):
        dco_tune.point(32, 0, 200)
    with pytest.raises(ValueError):
        dco_tune.point(0, 256, 200)


def test_fine_range_of_an_ideal_tank():
    table = ideal_table()
    expected = (table[(0, 0)] - table[(0, 255)]) / (table[(0, 0)] - table[(1, 0)])
    ratio, band = dco_tune.worst_fine_range(table, [0])
    assert ratio == pytest.approx(expected)
    assert 3.2 < ratio < 3.5
    last = (table[(31, 0)] - table[(31, 255)]) / (table[(30, 0)] - table[(31, 0)])
    assert dco_tune.worst_fine_range(table, [31])[0] == pytest.approx(last)


def test_worst_band_is_picked_in_either_order():
    table = ideal_table()
    table[(16, 255)] = table[(16, 0)] - 1.5 * (table[(16, 0)] - table[(17, 0)])
    for bands in ([0, 16, 31], [31, 16, 0]):
        ratio, band = dco_tune.worst_fine_range(table, bands)
        assert band == 16
        assert ratio == pytest.approx(1.5)
    table = ideal_table()
    table[(0, 255)] = table[(0, 0)] - 1.2 * (table[(0, 0)] - table[(1, 0)])
    for bands in ([0, 16, 31], [31, 16, 0]):
        assert dco_tune.worst_fine_range(table, bands) == (pytest.approx(1.2), 0)


def test_reversed_tuning_fails():
    table = ideal_table()
    table[(16, 0)], table[(17, 0)] = table[(17, 0)], table[(16, 0)]
    with pytest.raises(MeasurementError):
        dco_tune.worst_fine_range(table, [16])
    with pytest.raises(MeasurementError):
        dco_tune.fine_range_steps(4.0e9, 4.1e9, 20e6)


def test_figures_of_an_ideal_tank():
    table = ideal_table()
    one_unit = ideal(0, 1)
    result = dco_tune.figures(table, one_unit, 4.0e9, 4.01e9)
    assert result["f_high_ghz"] == pytest.approx(4.38)
    assert result["f_low_ghz"] == pytest.approx(ideal(31, 255) / 1e9)
    assert result["fine_step_khz"] == pytest.approx((ideal(0, 0) - one_unit) / 1e3)
    assert 350 < result["fine_step_khz"] < 400
    assert result["band16_f50_ghz"] == pytest.approx(4.0)
    assert result["band16_f200_ghz"] == pytest.approx(ideal(16, 128) / 1e9)
    assert result["band16_f400_ghz"] == pytest.approx(4.01)
    assert result["band0_step_mhz"] == pytest.approx((ideal(0, 0) - ideal(1, 0)) / 1e6)
    assert result["band16_step_mhz"] == pytest.approx((ideal(16, 0) - ideal(17, 0)) / 1e6)
    assert result["band31_step_mhz"] == pytest.approx((ideal(30, 0) - ideal(31, 0)) / 1e6)
    assert result["band0_step_mhz"] > result["band31_step_mhz"] > 10


def test_unit_that_raises_the_frequency_fails():
    with pytest.raises(MeasurementError):
        dco_tune.figures(ideal_table(), ideal(0, 0) + 3e5, 4.0e9, 4.0e9)


def test_window_mean_weights_by_time():
    # an uneven grid: dense samples of a low value must not pull the mean down
    time = np.concatenate([np.linspace(0.0, 1e-9, 1001), [2e-9, 3e-9, 4e-9]])
    value = np.where(time <= 1e-9, 0.2, 0.4)
    # 0.2 for 1 ns, a ramp to 0.4 over the next, then 0.4 for 2 ns; a plain mean of the samples is near 0.2
    assert dco_tune.window_mean(time, value, 0.0, 4e-9) == pytest.approx((0.2 + 0.3 + 0.8) / 4)
    assert dco_tune.window_mean(time, value, 0.0, 1e-9) == pytest.approx(0.2)
    assert dco_tune.window_mean(np.linspace(0, 1, 11), np.linspace(0, 2, 11), 0, 1) == pytest.approx(1.0)


def test_window_mean_refuses_garbled_input():
    with pytest.raises(MeasurementError):
        dco_tune.window_mean([0.0, 1.0, 1.0, 2.0], [1.0, 1.0, 1.0, 1.0], 0.0, 2.0)
    with pytest.raises(MeasurementError):
        dco_tune.window_mean([0.0, 1.0, 2.0], [1.0, float("nan"), 1.0], 0.0, 2.0)
    with pytest.raises(MeasurementError):
        dco_tune.window_mean([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 5.0, 6.0)


def settling(final, tau, stop=64e-9):
    time = np.linspace(0.0, stop, 6401)
    return time, final - 0.02 * np.exp(-time / tau)


def test_steady_start_of_a_settled_bias():
    time, vb_tail = settling(0.393, 8e-9)
    start = dco_tune.steady_start(time, vb_tail, np.full(time.size, 0.48))
    assert start["vb_tail"] == pytest.approx(0.393, abs=2e-4)
    assert start["common"] == pytest.approx(0.48)


def test_steady_start_refuses_a_moving_bias_either_way():
    for sign in (1.0, -1.0):
        time, vb_tail = settling(0.393, 40e-9)
        vb_tail = 0.393 + sign * (vb_tail - 0.393)
        with pytest.raises(MeasurementError, match="still moving"):
            dco_tune.steady_start(time, vb_tail, np.full(time.size, 0.48))


def test_a_point_runs_its_deck_with_the_code_start_and_run_times_beside_it(tmp_path, monkeypatch):
    seen = {}

    def run_deck(deck, folder, name, cell_names, files):
        seen.update(deck=deck, folder=folder, name=name, files=files)
        return "log"

    monkeypatch.setattr(dco_tune.spice, "run_deck", run_deck)
    monkeypatch.setattr(dco_tune.spice, "header", lambda: ".temp 27\n.param coil_q=10\n")
    item = dco_tune.point(16, 128, 200, 4.0e9)
    start = {"common": 0.47, "vb_tail": 0.39, "swing": 1.0, "frequency": 4.0e9}
    log, folder = dco_tune.run_point(item, tmp_path, "tune3", start)
    assert (log, folder, seen["deck"], seen["name"]) == ("log", tmp_path / "tune3", "dco_tune.sp", "tune3")
    lines = seen["files"]["start.sp"].splitlines()
    assert lines[:3] == [".param band=16", ".param fine=128", ".ic v(outp)=0.5200 v(outn)=0.4200 v(vb_tail)=0.3900"]
    assert 'set step = "1.250000e-12"' in lines
    assert 'set settle = "7.500000e-10"' in lines
    assert 'set stop = "1.750000e-09"' in lines
    assert "xgroup_on" in seen["files"]["levels.sp"]
    dco_tune.run_point(item, tmp_path, "whole", start, whole=True)
    assert "xgroup_on" not in seen["files"]["levels.sp"]


def test_start_kick_gives_the_running_coil_current():
    # 1 V of swing at 4 GHz is 39.8 mA in 1 nH, and the coil's loss at coil_q 10 is 2.51 ohm
    assert dco_tune.start_kick(1.0, 4.0e9, 10.0) == pytest.approx(0.1, rel=1e-9)
    assert dco_tune.start_kick(0.77, 3.986e9, 10.0) == pytest.approx(0.0773, abs=1e-4)
    assert dco_tune.start_kick(1.0, 4.0e9, 12.0) < dco_tune.start_kick(1.0, 4.0e9, 10.0)
    assert dco_tune.start_kick(1.0, 3.6e9, 10.0) > dco_tune.start_kick(1.0, 4.0e9, 10.0)
    for swing, frequency, quality in ((0.0, 4e9, 10), (1.0, -4e9, 10), (1.0, 4e9, 0), (float("nan"), 4e9, 10)):
        with pytest.raises(MeasurementError):
            dco_tune.start_kick(swing, frequency, quality)


def test_coil_q_is_read_from_the_header_once():
    assert dco_tune.coil_q(".lib models mos_ss\n.temp -40\n.param vdd=1.14\n.param coil_q=10\n") == 10.0
    for header in (".param vdd=1.14\n", ".param coil_q=10\n.param coil_q=12\n", ".param coil_q=abc\n",
                   ".param coil_q=0\n"):
        with pytest.raises(MeasurementError):
            dco_tune.coil_q(header)


def test_steady_swing_of_a_sine():
    time = np.linspace(0.0, 16e-9, 16001)
    plus = 0.48 + 0.4 * np.sin(2 * np.pi * 4e9 * time)
    minus = 0.48 - 0.4 * np.sin(2 * np.pi * 4e9 * time)
    # the early part is larger and lies outside the last window
    plus[time < 4e-9] *= 2
    assert dco_tune.steady_swing(time, plus, minus) == pytest.approx(0.8, rel=1e-3)
    with pytest.raises(MeasurementError):
        dco_tune.steady_swing(time, plus, np.where(time > 12e-9, np.nan, minus))
