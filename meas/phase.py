import numpy as np


class PhaseError(ValueError):
    pass


def edges(name, times):
    try:
        array = np.asarray(times, dtype=float)
    except (TypeError, ValueError) as exc:
        raise PhaseError(f"{name}: edge times are not numbers") from exc
    if array.ndim != 1 or array.size < 2:
        raise PhaseError(f"{name}: need a 1-d array of two edges or more")
    if not np.all(np.isfinite(array)):
        raise PhaseError(f"{name}: non-finite edge time")
    if np.any(np.diff(array) <= 0):
        raise PhaseError(f"{name}: edge times do not increase")
    return array


def nearest(refb, divr):
    # the divr edge nearest each refb edge
    refb = edges("refb", refb)
    divr = edges("divr", divr)
    after = np.clip(np.searchsorted(divr, refb), 0, divr.size - 1)
    before = np.clip(after - 1, 0, divr.size - 1)
    later = np.abs(divr[after] - refb) < np.abs(divr[before] - refb)
    return np.where(later, divr[after], divr[before])


def phase_error(refb, divr, offset=0.0):
    """divr minus refb minus offset for each reference period, in ps; divr late is positive"""
    refb = edges("refb", refb)
    divr = edges("divr", divr)
    if refb.size != divr.size:
        raise PhaseError(f"{refb.size} refb edges against {divr.size} divr edges")

    # a missing or extra edge shows as a gap far from the median period
    period = np.median(np.diff(refb))
    for name, array in (("refb", refb), ("divr", divr)):
        gaps = np.diff(array)
        if np.any(gaps > 1.5 * period) or np.any(gaps < 0.5 * period):
            raise PhaseError(f"{name}: missing or extra edge")

    lag = divr - refb
    if np.any(np.abs(lag) >= period / 2):
        raise PhaseError("divr edge more than half a reference period from its refb edge")
    return (lag - offset) * 1e12
