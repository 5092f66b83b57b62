import math

import numpy as np


class MeasurementError(ValueError):
    pass


def finite(text, what):
    # a number read from a tool's report
    try:
        value = float(text)
    except ValueError as exc:
        raise MeasurementError(f"unreadable {what}: {text!r}") from exc
    if not math.isfinite(value):
        raise MeasurementError(f"{what} is {value}")
    return value


def positive(name, value, error=MeasurementError):
    try:
        number = float(value)
    except (TypeError, ValueError) as exc:
        raise error(f"{name} {value!r} is not a number") from exc
    if not math.isfinite(number) or number <= 0:
        raise error(f"{name} {value!r} must be positive and finite")
    return number


def crossings(time, value, level, edge="rise"):
    # linear interpolation between the samples either side of each crossing
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal 1-d arrays of two samples or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasurementError("waveform holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    before, after = value[:-1], value[1:]
    if edge == "rise":
        index = np.nonzero((before < 0) & (after >= 0))[0]
    elif edge == "fall":
        index = np.nonzero((before > 0) & (after <= 0))[0]
    else:
        raise MeasurementError(f"unknown edge {edge!r}")
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, value, level, skip=0, edge="rise"):
    # mean frequency over whole periods after the first skip edges
    edges = crossings(time, value, level, edge)[skip:]
    if edges.size < 3:
        raise MeasurementError(f"only {edges.size} edges after skipping {skip}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def differential_frequency(time, plus, minus, skip=0):
    return frequency(time, np.asarray(plus) - np.asarray(minus), 0.0, skip)
