import numpy as np

from meas.waveform import MeasurementError


def sampling_bracket(phases, latencies, period, whole=True):
    """The two event phases either side of the sampling edge.

    Each event's latency falls as its phase moves later against the sampling clock, and grows by about
    one sampling period where the edge lands in a later clock cycle. whole: the phases cover the
    whole period, so an edge between the last and the first lies across the wrap.
    """
    phases = np.asarray(phases, dtype=float)
    latencies = np.asarray(latencies, dtype=float)
    if phases.ndim != 1 or phases.shape != latencies.shape or phases.size < 2:
        raise MeasurementError("phases and latencies must be equal 1-d arrays of two or more")
    if not np.all(np.isfinite(phases)) or not np.all(np.isfinite(latencies)):
        raise MeasurementError("a phase or latency is not finite")
    if np.any(np.diff(phases) <= 0) or phases[-1] - phases[0] >= period:
        raise MeasurementError("phases must increase and span less than one period")
    jumps = np.nonzero(np.diff(latencies) > period / 2)[0]
    if jumps.size > 1:
        raise MeasurementError(f"{jumps.size} sampling edges in one sweep")
    if jumps.size == 1:
        return float(phases[jumps[0]]), float(phases[jumps[0] + 1])
    if not whole:
        raise MeasurementError("no sampling edge between the sweep's phases")
    if latencies[-1] >= latencies[0]:
        raise MeasurementError("the latency does not fall as the phase moves later")
    return float(phases[-1]), float(phases[0] + period)
