from pathlib import Path

import numpy as np
import pytest

from meas.phase import PhaseError, nearest, phase_error

CASES = Path(__file__).parent / "cases"
PERIOD = 8e-9


def reference(count=20):
    return 5e-9 + PERIOD * np.arange(count)


def test_constant_lag():
    refb, divr = np.loadtxt(CASES / "phase_lag.txt", unpack=True)
    assert phase_error(refb, divr) == pytest.approx(np.full(10, 155.0), abs=1e-6)
    assert phase_error(refb, divr, offset=125e-12) == pytest.approx(np.full(10, 30.0), abs=1e-6)


def test_ramp():
    refb = reference()
    divr = refb + 1e-12 * np.arange(20) * 3.0
    assert phase_error(refb, divr) == pytest.approx(3.0 * np.arange(20), abs=1e-6)


def test_sign():
    refb = reference()
    assert np.all(phase_error(refb, refb + 40e-12) == pytest.approx(40.0))
    assert np.all(phase_error(refb, refb - 40e-12) == pytest.approx(-40.0))


def test_unequal_lengths():
    refb = reference()
    with pytest.raises(PhaseError):
        phase_error(refb, refb[:-1] + 1e-11)
    with pytest.raises(PhaseError):
        phase_error(refb[:-1], refb + 1e-11)


def test_missing_edge():
    refb = np.delete(reference(), 7)
    with pytest.raises(PhaseError):
        phase_error(refb, refb + 1e-11)


def test_garbled():
    refb = reference()
    with pytest.raises(PhaseError):
        phase_error(["a", "b", "c"], ["d", "e", "f"])
    broken = refb.copy()
    broken[3] = np.nan
    with pytest.raises(PhaseError):
        phase_error(refb, broken)
    with pytest.raises(PhaseError):
        phase_error(refb[::-1], refb[::-1])
    with pytest.raises(PhaseError):
        phase_error([], [])


def test_unpaired():
    refb = reference()
    with pytest.raises(PhaseError):
        phase_error(refb, refb + PERIOD / 2)


def test_nearest_either_side():
    refb = reference(4)
    early = refb - 30e-12
    late = refb + 50e-12
    divr = np.sort(np.concatenate([early, late]))
    assert nearest(refb, divr) == pytest.approx(early)
    early = refb - 50e-12
    late = refb + 30e-12
    divr = np.sort(np.concatenate([early, late]))
    assert nearest(refb, divr) == pytest.approx(late)
