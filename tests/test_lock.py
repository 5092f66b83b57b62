import numpy as np
import pytest

from meas.lock import cycles_per_reference, locked, model_error_pct, periods_per_reference, settling_periods
from meas.waveform import MeasurementError


def test_counts_periods_of_exact_ratio():
    reference = np.arange(11) * 8e-9
    dco = np.arange(-1, 400) * 0.25e-9 + 0.1e-12
    assert list(periods_per_reference(reference, dco)) == [32] * 10


def test_counts_catch_a_slow_dco():
    reference = np.arange(5) * 8e-9
    dco = np.arange(-1, 100) * 0.5e-9 + 0.1e-12
    assert list(periods_per_reference(reference, dco)) == [16] * 4


def test_counts_need_a_spanning_dco():
    with pytest.raises(MeasurementError):
        periods_per_reference(np.arange(5) * 8e-9, np.arange(10) * 0.25e-9)


def test_cycles_from_phase():
    phase = 32.0 * np.arange(6) + 0.4
    assert list(cycles_per_reference(phase)) == [32] * 5
    phase[3] += 1.0
    assert list(cycles_per_reference(phase)) == [32, 32, 33, 31, 32]


def test_locked_needs_every_criterion():
    counts = np.full(40, 32)
    errors = np.zeros(40)
    assert locked(1, counts, errors)
    assert not locked(0, counts, errors)
    counts[-1] = 33
    assert not locked(1, counts, errors)
    counts[-1] = 32
    errors[-5] = -3.5
    assert not locked(1, counts, errors)
    errors[-5] = 3.0
    assert locked(1, counts, errors)


def test_locked_ignores_what_precedes_the_window():
    counts = np.full(40, 32)
    counts[0] = 20
    assert locked(1, counts, np.zeros(40))


def test_locked_rejects_short_or_garbled_input():
    with pytest.raises(MeasurementError):
        locked(1, np.full(10, 32), np.zeros(10))
    with pytest.raises(MeasurementError):
        locked(1, np.full(40, 32), np.full(40, np.nan))
    with pytest.raises(MeasurementError):
        locked("x", np.full(40, 32), np.zeros(40))


def test_model_error_is_a_share_of_the_model():
    model = 100.0 * np.exp(-np.arange(50) / 10.0)
    assert model_error_pct(model, model) == 0.0
    assert model_error_pct(model, 0.5 * model) == pytest.approx(50.0)
    assert model_error_pct(model, 2.0 * model) == pytest.approx(100.0)
    assert model_error_pct(model, -model) == pytest.approx(200.0)


def test_model_error_picks_the_worst_either_side():
    model = np.full(10, 100.0)
    early = model.copy()
    early[1] = 130.0
    late = model.copy()
    late[8] = 70.0
    late[2] = 110.0
    assert model_error_pct(model, early) == pytest.approx(30.0)
    assert model_error_pct(model, late) == pytest.approx(30.0)


def test_model_error_rejects_bad_input():
    with pytest.raises(MeasurementError):
        model_error_pct(np.ones(5), np.ones(4))
    with pytest.raises(MeasurementError):
        model_error_pct(np.zeros(5), np.ones(5))
    with pytest.raises(MeasurementError):
        model_error_pct(np.ones(5), np.array([1, 1, np.nan, 1, 1]))


def test_settling_of_a_known_decay():
    # 100 ps decaying by half each period crosses 12 ps after period 3
    response = 100.0 * 0.5 ** np.arange(12)
    assert settling_periods(response, 12.0) == 4
    assert settling_periods(-response, 12.0) == 4
    assert settling_periods(response, 6.0) == 5


def test_settling_counts_a_late_undershoot():
    response = np.array([100.0, 40.0, 5.0, -15.0, -13.0, -5.0, 0.0, 1.0])
    assert settling_periods(response, 12.0) == 5
    response = np.array([100.0, -15.0, 5.0, 0.0, 13.0, 0.0, 0.0])
    assert settling_periods(response, 12.0) == 5


def test_settling_about_the_final_level():
    # 100 ps decaying by half each period onto a level 9 ps above zero
    response = 9.0 + 91.0 * 0.5 ** np.arange(40)
    assert settling_periods(response, 8.0, tail=8) == 4
    assert settling_periods(-response, 8.0, tail=8) == 4
    assert settling_periods(response + 50.0, 8.0, tail=8) == 4
    with pytest.raises(MeasurementError):
        settling_periods(response, 8.0)


def test_settling_about_the_final_level_counts_an_undershoot():
    response = np.concatenate([[100.0, 20.0, -14.0, -4.0, -12.0], np.full(10, 5.0)])
    assert settling_periods(response, 12.0, tail=4) == 5
    assert settling_periods(response, 12.0) == 3


def test_settling_refuses_bad_input():
    with pytest.raises(MeasurementError):
        settling_periods(np.array([100.0, 50.0, 30.0]), 12.0)
    with pytest.raises(MeasurementError):
        settling_periods(np.array([100.0, np.nan, 1.0]), 12.0)
    with pytest.raises(MeasurementError):
        settling_periods(np.array([100.0, 1.0, 1.0]), 0.0)
    with pytest.raises(MeasurementError):
        settling_periods(np.array([5.0]), 12.0)
    with pytest.raises(MeasurementError):
        settling_periods(np.array([100.0, 1.0, 1.0]), 12.0, tail=3)
    with pytest.raises(MeasurementError):
        settling_periods(np.array([100.0, 1.0, 1.0]), 12.0, tail=0)
