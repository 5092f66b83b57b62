import numpy as np

from meas.waveform import MeasurementError


def _edges(name, values, least=2):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise MeasurementError(f"{name} needs {least} edges or more, got {values.size}")
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise MeasurementError(f"{name} edges must be finite and increasing")
    return values


def periods_per_reference(reference_edges, dco_edges):
    # dco rising edges in each reference period [ref_k, ref_k+1)
    reference = _edges("reference", reference_edges)
    dco = _edges("dco", dco_edges)
    if dco[0] > reference[0] or dco[-1] < reference[-1]:
        raise MeasurementError("dco edges do not span the reference periods")
    counts = np.searchsorted(dco, reference[1:]) - np.searchsorted(dco, reference[:-1])
    return counts.astype(int)


def cycles_per_reference(reference_phase):
    # dco phase in cycles at each reference edge, to whole cycles per period
    phase = _edges("reference phase", reference_phase)
    return np.diff(np.floor(phase)).astype(int)


def locked(lock_at_end, counts, code_errors, ratio=32, window=32, codes=3):
    # lock flag high, exactly ratio dco periods and a code error within codes over the last window periods
    counts = np.asarray(counts)
    code_errors = np.asarray(code_errors, dtype=float)
    if counts.size < window or code_errors.size < window:
        raise MeasurementError(f"need {window} reference periods, got {counts.size} and {code_errors.size}")
    if not np.all(np.isfinite(code_errors)):
        raise MeasurementError("code error holds a non-finite value")
    if lock_at_end not in (0, 1, True, False):
        raise MeasurementError(f"lock flag {lock_at_end!r} is not a logic level")
    whole = bool(np.all(counts[-window:] == ratio))
    quiet = bool(np.all(np.abs(code_errors[-window:]) <= codes))
    return bool(lock_at_end) and whole and quiet


def model_error_pct(model, measured, periods=None):
    # largest difference of the two step responses, as a share of the model's largest response
    model = np.asarray(model, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if periods is not None:
        model, measured = model[:periods], measured[:periods]
    if model.size < 2 or model.shape != measured.shape:
        raise MeasurementError(f"responses differ in length or are too short: {model.shape} {measured.shape}")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(measured))):
        raise MeasurementError("response holds a non-finite value")
    peak = np.max(np.abs(model))
    if peak == 0:
        raise MeasurementError("the model's response is zero")
    return 100.0 * np.max(np.abs(measured - model)) / peak


def settling_periods(response, band, tail=None):
    # periods from the step until the response stays within band of where it ends, the mean of its last tail
    # periods; without tail, within band of zero. A TDC-quantised loop may settle a step away from its
    # phase before the step, and that offset is not a slow settling.
    response = np.asarray(response, dtype=float)
    if response.ndim != 1 or response.size < 2:
        raise MeasurementError(f"response needs two periods or more, got shape {response.shape}")
    if not np.all(np.isfinite(response)):
        raise MeasurementError("response holds a non-finite value")
    if not band > 0:
        raise MeasurementError(f"settling band {band!r} must be positive")
    if tail is not None:
        if not 0 < tail < response.size:
            raise MeasurementError(f"tail of {tail!r} periods does not fit a response of {response.size}")
        response = response - response[-tail:].mean()
    outside = np.nonzero(np.abs(response) > band)[0]
    if outside.size == 0:
        return 0
    if outside[-1] == response.size - 1:
        raise MeasurementError("the response is still outside its band at its last period")
    return int(outside[-1] + 1)
