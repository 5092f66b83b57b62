import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from meas.lock import periods_per_reference  # noqa: E402
from meas.waveform import MeasurementError  # noqa: E402

LOG = """Circuit: perlite loop settling run
 Reference value :  1.6e-08 Reference value :  1.7e-08perlite_trace 16783.282 65.554480 165 16 13 0 0 0 0
perlite_trace 24820.858 97.705660 165 16 10 0 0 1 1
 Reference value :  3.3e-08
"""


def test_trace_rows_after_progress_text():
    rows = loop.read_trace(LOG)
    assert rows.shape == (2, 9)
    assert rows[0, 0] == pytest.approx(16783.282)
    assert rows[1, 1] == pytest.approx(97.70566)
    assert list(rows[:, 8]) == [0, 1]


def test_garbled_or_missing_trace_fails():
    with pytest.raises(MeasurementError):
        loop.read_trace(LOG.replace("165 16 10", "165 16"))
    with pytest.raises(MeasurementError):
        loop.read_trace(LOG.replace("97.705660", "9x.7"))
    with pytest.raises(MeasurementError):
        loop.read_trace("Circuit: no trace\n")


def test_step_response_against_the_periods_before():
    refb = np.arange(8) * 8e-9
    lag = np.array([120, 118, 122, 120, 220, 210, 200, 190]) * 1e-12
    response = loop.step_response(refb, refb + lag, 4)
    assert response == pytest.approx([99.0, 89.0, 79.0, 69.0])
    late = loop.step_response(refb, refb - lag, 4)
    assert late == pytest.approx([-99.0, -89.0, -79.0, -69.0])
    with pytest.raises(MeasurementError):
        loop.step_response(refb, refb + lag, 1)


def test_bits_that_start_at_one():
    bits = loop.start_inverted({"band": 21, "fine_word": 18090, "norm": 336})
    assert ("fine_04", 5) in bits and ("fine_04", 6) not in bits
    assert sum(1 for name, _ in bits if name.startswith("fine")) == 70
    assert {("status", 10), ("status", 12), ("status", 14), ("status", 6)} <= bits
    assert ("status", 11) not in bits and ("status", 13) not in bits


def test_mean_power_from_supply_current():
    # the supply source's current is negative while it delivers power: 5 mA at 1.2 V is 6 mW
    time = np.linspace(0, 10e-9, 101)
    current = np.full(time.size, -5e-3)
    assert loop.mean_power_mw(time, current, 1.2, 2e-9, 8e-9) == pytest.approx(6.0)
    # a ramp from 0 to 10 mA averages 5 mA over the whole run, 7.5 mA over its second half
    ramp = -np.linspace(0, 10e-3, time.size)
    assert loop.mean_power_mw(time, ramp, 1.0, 0.0, 10e-9) == pytest.approx(5.0)
    assert loop.mean_power_mw(time, ramp, 1.0, 5e-9, 10e-9) == pytest.approx(7.5)
    # current into the source reads as negative power
    assert loop.mean_power_mw(time, -current, 1.2, 2e-9, 8e-9) == pytest.approx(-6.0)


def test_mean_power_refuses_bad_input():
    time = np.linspace(0, 10e-9, 11)
    current = np.full(time.size, -1e-3)
    with pytest.raises(MeasurementError):
        loop.mean_power_mw(time, current, 1.2, 8e-9, 2e-9)
    with pytest.raises(MeasurementError):
        loop.mean_power_mw(time, current[:-1], 1.2, 0, 10e-9)
    repeated = time.copy()
    repeated[5] = repeated[4]
    with pytest.raises(MeasurementError):
        loop.mean_power_mw(repeated, current, 1.2, 0, 10e-9)
    garbled = current.copy()
    garbled[3] = np.nan
    with pytest.raises(MeasurementError):
        loop.mean_power_mw(time, garbled, 1.2, 0, 10e-9)


def test_logged_edges_sit_in_the_step_of_the_crossing():
    time = np.array([0.0, 10e-12, 25e-12, 40e-12, 70e-12, 90e-12])
    crossings = np.array([12e-12, 41e-12])
    on_points = np.array([26e-12, 71e-12])
    assert np.allclose(loop.pair_edges(time, crossings, on_points), on_points - crossings)
    assert np.allclose(loop.pair_edges(time, crossings[::-1], on_points[::-1]), (on_points - crossings)[::-1])
    # an event from a rejected trial point inside the step
    assert np.allclose(loop.pair_edges(time, crossings, np.array([12e-12, 50e-12])), [0.0, 9e-12])


def test_logged_edges_outside_the_step_fail():
    time = np.array([0.0, 10e-12, 25e-12, 40e-12, 70e-12, 90e-12])
    crossings = np.array([12e-12, 41e-12])
    with pytest.raises(MeasurementError):
        loop.pair_edges(time, crossings, np.array([26e-12, 71e-12]) + 2 * loop.BRIDGE_DELAY)
    with pytest.raises(MeasurementError):
        loop.pair_edges(time, crossings, np.array([26e-12, 38e-12]))
    with pytest.raises(MeasurementError):
        loop.pair_edges(time, crossings, np.array([26e-12]))
    with pytest.raises(MeasurementError):
        loop.pair_edges(time, np.array([]), np.array([]))
    with pytest.raises(MeasurementError):
        loop.pair_edges(time, np.array([95e-12]), np.array([96e-12]))


def test_code_read_after_the_capture():
    params = {"source": 200e-12, "tdc_capture": 2.0e-9}
    ready = loop.code_ready(params)
    assert ready == pytest.approx(loop.LOGIC_DELAY + 2.2e-9 + loop.CODE_MARGIN)
    assert loop.code_ready({"source": 200e-12, "tdc_capture": 2.5e-9}) - ready == pytest.approx(0.5e-9)


def test_code_too_late_for_the_period_fails():
    with pytest.raises(MeasurementError):
        loop.code_ready({"source": 200e-12, "tdc_capture": 3.4e-9})
    with pytest.raises(KeyError):
        loop.code_ready({"source": 200e-12})


def test_traced_counts_from_the_crossings():
    # the true phase sits just short of a whole cycle at every crossing; the logic sees every other edge late
    refb = 1e-9 + np.arange(8) * loop.REFERENCE
    phase = 32.0 * np.arange(1, 9) - 0.02
    lag = np.array([30e-12, 0.0] * 4)
    logged_phase = phase + lag * 32 / loop.REFERENCE
    assert list(loop.traced_counts(refb + lag, logged_phase, refb)) == [32] * 7
    # counted half a cycle from where the edges sit, a lag under half a cycle leaves the counts whole
    assert list(loop.traced_counts(refb, logged_phase, refb)) == [32] * 7
    assert list(loop.traced_counts(refb - lag, logged_phase, refb)) == [32] * 7


def test_traced_counts_hold_with_the_edges_on_a_dco_edge():
    # the reference edges drift through a whole cycle, as at slow in lock: no slip, 32 every period
    refb = 1e-9 + np.arange(40) * loop.REFERENCE
    phase = 32.0 * np.arange(40) + np.linspace(0.011, -0.015, 40)
    assert list(loop.traced_counts(refb, phase, refb)) == [32] * 39


def test_traced_counts_show_a_slipped_cycle_either_way():
    refb = 1e-9 + np.arange(40) * loop.REFERENCE
    for slip, count in ((1.0, 33), (-1.0, 31)):
        phase = 32.0 * np.arange(40) + 0.3
        phase[20:] += slip
        counts = loop.traced_counts(refb, phase, refb)
        assert counts[19] == count
        assert list(np.delete(counts, 19)) == [32] * 38


def test_traced_counts_refuse_garbled_phase():
    with pytest.raises(MeasurementError):
        loop.traced_counts(np.zeros(3), np.array([0.0, 32.0, np.nan]), np.zeros(3))


def test_counts_between_divr_edges_hold_where_reference_windows_flip():
    clk = np.arange(-2, 460) * 250e-12
    divr = clk[32::32][:13] + 60e-12
    # reference edges a few ps either side of a clk edge, as a corrected phase can put them
    refb = divr - 60e-12 + np.where(np.arange(13) % 2, 5e-12, -5e-12)
    assert list(periods_per_reference(divr, clk)) == [32] * 12
    assert list(periods_per_reference(refb, clk)) == [33, 31] * 6


def test_level_inside_the_window_of_single_units():
    assert loop.inside_window([67.0, 70.4, 131.0], (67, 131))
    assert not loop.inside_window([67.0, 66.0], (67, 131))
    assert not loop.inside_window([132.0, 70.0], (67, 131))
    with pytest.raises(MeasurementError):
        loop.inside_window([], (67, 131))
    with pytest.raises(MeasurementError):
        loop.inside_window([70.0, np.nan], (67, 131))


def test_window_around_the_preset_level():
    assert loop.fine_window({"fine_word": 99 * 256 + 17}) == (99 - loop.WINDOW_UNITS, 99 + loop.WINDOW_UNITS)
    assert loop.fine_window({"fine_word": 3 * 256}) == (0, 3 + loop.WINDOW_UNITS)
    assert loop.fine_window({"fine_word": 250 * 256}) == (250 - loop.WINDOW_UNITS, 255)


def test_start_frequency_from_clk_edges():
    clk = np.arange(200) * 250e-12 + 3e-12
    assert loop.start_frequency(clk, 2e-9, 18e-9) == pytest.approx(4e9)
    assert loop.start_frequency(np.arange(100) * 500e-12, 2e-9, 18e-9) == pytest.approx(2e9)
    with pytest.raises(MeasurementError):
        loop.start_frequency(clk, 18e-9, 2e-9)


def test_model_frequency_falls_with_units():
    values = {"f_band": np.linspace(4.4e9, 3.8e9, 32), "k_fine": np.full(32, 300e3)}
    assert loop.model_frequency(values, 0, 0) == pytest.approx(4.4e9)
    assert loop.model_frequency(values, 0, 100.5) == pytest.approx(4.4e9 - 30.15e6)
    assert loop.model_frequency(values, 31, 10) < loop.model_frequency(values, 30, 10)


def test_bridges_put_a_wire_on_each_driven_output(monkeypatch):
    bits = {"input": [("code", 0)], "output": [("word", 1), ("word", 0)]}
    monkeypatch.setattr(loop.cosim, "ports", lambda folder, top, direction: bits[direction])
    outputs = {("word", 1): "fine1", ("word", 0): "sd"}
    bare = loop.bridges("folder", "top", {("code", 0): "q0"}, outputs, 1.2, 400e-12)
    wired = loop.bridges("folder", "top", {("code", 0): "q0"}, outputs, 1.2, 400e-12, wire=10e-15)
    assert "cwire_" not in bare
    assert "cwire_fine1 fine1 0 10f" in wired and "cwire_sd sd 0 10f" in wired
    assert wired.count("cwire_") == 2


def test_kick_is_the_largest_move_after_the_step():
    units = np.array([140, 138, 139, 139, 131, 130, 133, 135, 136, 137, 138], dtype=float)
    assert loop.kick(units, 2) == pytest.approx(130 - 139)
    assert loop.kick(280 - units, 2) == pytest.approx(9)
    with pytest.raises(MeasurementError):
        loop.kick(units[:5], 2)
    with pytest.raises(MeasurementError):
        loop.kick(units, 1)
    garbled = units.copy()
    garbled[4] = np.nan
    with pytest.raises(MeasurementError):
        loop.kick(garbled, 2)


def test_kick_must_follow_the_model():
    assert loop.kick_agrees(-6.0, -8.0)
    assert not loop.kick_agrees(6.0, -8.0)
    assert not loop.kick_agrees(-3.0, -8.0)
    assert not loop.kick_agrees(0.0, -8.0)
    assert loop.kick_agrees(5.0, 8.0) and not loop.kick_agrees(-5.0, 8.0)
    with pytest.raises(MeasurementError):
        loop.kick_agrees(-6.0, 0.0)


def ten_period_run(units, error):
    after = loop.TRANSISTOR_STEP_AFTER
    size = after + loop.TRANSISTOR_PERIODS + 1
    return {"counts": np.full(size - 1, 32), "window_counts": np.full(size - 1, 32), "units": np.asarray(units, float),
            "error": np.asarray(error, float), "offset_hz": 5.2e6, "fitted": 4e9, "frequency": 4.0052e9,
            "inside": True, "power_mw": 25.0}


PERIODS = np.arange(loop.TRANSISTOR_STEP_AFTER + loop.TRANSISTOR_PERIODS + 1)
AFTER = PERIODS >= loop.TRANSISTOR_STEP_AFTER
LATER = PERIODS > loop.TRANSISTOR_STEP_AFTER
# a run 1,300 ppm fast, whose error falls 10.4 ps a period, and whose loop pulls the fine level back
DRIFT = -10.4 * PERIODS
TWIN_UNITS = 107.0 - 0.5 * PERIODS


def test_drift_alone_does_not_pass_a_frozen_loop():
    # The drift falls as fast as a loop would pull in, so the stepped run alone reads as a correction.
    # Against its twin, a frozen loop shows a step that stays and a fine level that does not move.
    twin = ten_period_run(TWIN_UNITS, DRIFT)
    frozen = ten_period_run(TWIN_UNITS, DRIFT + np.where(AFTER, 100.0, 0.0))
    locked, response = loop.transistor_figures(frozen, twin, (75, 139), -8.0)
    assert not locked
    assert response == pytest.approx(np.full(loop.TRANSISTOR_PERIODS + 1, 100.0))


def test_a_working_loop_against_its_twin():
    twin = ten_period_run(TWIN_UNITS, DRIFT)
    pulled = DRIFT + np.where(AFTER, 100.0, 0.0) - np.where(LATER, 6.0 * (PERIODS - loop.TRANSISTOR_STEP_AFTER), 0.0)
    working = ten_period_run(TWIN_UNITS - np.where(LATER, 7.0, 0.0), pulled)
    locked, response = loop.transistor_figures(working, twin, (75, 139), -8.0)
    assert locked
    assert response[0] == pytest.approx(100.0) and response[-1] == pytest.approx(40.0)

    # a kick of the wrong sign, or a count of 31 in the twin, fails
    wrong = ten_period_run(TWIN_UNITS + np.where(LATER, 7.0, 0.0), pulled)
    assert not loop.transistor_figures(wrong, twin, (75, 139), -8.0)[0]
    slipped = ten_period_run(TWIN_UNITS, DRIFT)
    slipped["counts"][loop.TRANSISTOR_STEP_AFTER + 3] = 31
    assert not loop.transistor_figures(working, slipped, (75, 139), -8.0)[0]


def test_twin_that_differs_before_the_step_fails():
    twin = ten_period_run(TWIN_UNITS, DRIFT)
    moved = ten_period_run(TWIN_UNITS, DRIFT + np.where(PERIODS < 1, 3.0, 0.0) + np.where(AFTER, 100.0, 0.0))
    with pytest.raises(MeasurementError):
        loop.transistor_figures(moved, twin, (75, 139), -8.0)
    short = ten_period_run(TWIN_UNITS[:-1], DRIFT[:-1])
    with pytest.raises(MeasurementError):
        loop.transistor_figures(twin, short, (75, 139), -8.0)
