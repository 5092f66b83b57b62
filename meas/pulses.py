import numpy as np

from meas.waveform import MeasurementError, crossings


def pulse_widths(time, value, level):
    # complete high and low pulses; the stretches before the first and after the last edge are not pulses
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal 1-d arrays of two samples or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasurementError("waveform holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")

    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    edges = time[index] + share * (time[index + 1] - time[index])
    rising = above[index + 1]

    widths = np.diff(edges)
    highs = widths[rising[:-1]]
    lows = widths[~rising[:-1]]
    return highs, lows


def shortest_pulse(time, outputs, level, period):
    # worst pulse over every output, as a share of the period: (share, output, "high" or "low")
    if period <= 0:
        raise MeasurementError(f"period {period} is not positive")
    if not outputs:
        raise MeasurementError("no output to measure")
    worst = None
    for name, value in outputs.items():
        highs, lows = pulse_widths(time, value, level)
        for kind, widths in (("high", highs), ("low", lows)):
            if widths.size and (worst is None or widths.min() / period < worst[0]):
                worst = (float(widths.min() / period), name, kind)
    if worst is None:
        raise MeasurementError("no complete pulse at any output")
    return worst


def runts(time, value, vdd, low=0.1, high=0.9):
    # peaks that leave one rail's band and come back to it without reaching the other's: (time, peak)
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal 1-d arrays of two samples or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasurementError("waveform holds a non-finite sample")
    if not vdd > 0:
        raise MeasurementError(f"supply {vdd} is not positive")
    zone = np.where(value < low * vdd, -1, np.where(value > high * vdd, 1, 0))
    rail = np.nonzero(zone)[0]
    found = []
    for first, second in zip(rail[:-1], rail[1:]):
        if second > first + 1 and zone[first] == zone[second]:
            stretch = value[first + 1:second]
            inside = np.argmax(stretch) if zone[first] < 0 else np.argmin(stretch)
            found.append((float(time[first + 1 + inside]), float(stretch[inside])))
    return found


def gaps(time, value, level, longer):
    # stretches with no edge for longer than given, bounded by an edge at each end: (last edge, next edge)
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = np.sort(np.concatenate([crossings(time, value, level, "rise"), crossings(time, value, level, "fall")]))
    if not longer > 0:
        raise MeasurementError(f"gap length {longer} is not positive")
    wide = np.nonzero(np.diff(edges) > longer)[0]
    return [(float(edges[k]), float(edges[k + 1])) for k in wide]
