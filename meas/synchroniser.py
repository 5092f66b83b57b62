import numpy as np

from meas.waveform import MeasurementError, crossings


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal 1-d arrays of two samples or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasurementError("waveform holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, value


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


def settle_slack(time, node, clock, vdd, opens="rise", until=None):
    """Slack of each move of a clocked stage's output against the clock edge that shuts the stage.

    A move is timed from its crossing of mid-rail: the stage opened at the last clock edge of kind opens
    before it, and shuts at the next edge of the other kind. The move has settled once the output is
    within 10% of the rail it is heading for. Moves that cross mid-rail after until are left out, since
    the waveform may end before they settle. Returns the slack of every move, negative where it settled
    after the stage shut.
    """
    time, node = _waveform(time, node)
    _, clock = _waveform(time, clock)
    if opens not in ("rise", "fall"):
        raise MeasurementError(f"unknown opening edge {opens!r}")
    shuts = "fall" if opens == "rise" else "rise"
    opened = crossings(time, clock, vdd / 2, opens)
    shut = crossings(time, clock, vdd / 2, shuts)
    slacks = []
    for edge, target in (("rise", 0.9 * vdd), ("fall", 0.1 * vdd)):
        for middle in crossings(time, node, vdd / 2, edge):
            if until is not None and middle > until:
                continue
            before = opened[opened <= middle]
            if before.size == 0:
                continue
            after = shut[shut > before[-1]]
            if after.size == 0:
                continue
            later = time > middle
            beyond = (node[later] >= target) if edge == "rise" else (node[later] <= target)
            if not beyond.any():
                raise MeasurementError(f"a {edge} at {middle:.4g} s never settles")
            settled = time[later][np.argmax(beyond)]
            slacks.append(after[0] - settled)
    return np.array(slacks)


def resolution_tau(time, value, start_a, start_b, length, vdd, low=0.02, high=0.3):
    """Regeneration time constant of a latch from two samples taken either side of its balance point.

    The stretches from start_a and start_b, each length long, are read at the same clock phase. While
    both lie near the balance point their difference grows as exp(t / tau); tau is fitted over the
    stretch where the difference grows from low to high times vdd, or to its largest value where it
    stays under high, which must be three times low at least.
    """
    time, value = _waveform(time, value)
    if not length > 0 or start_a < time[0] or max(start_a, start_b) + length > time[-1]:
        raise MeasurementError("the stretches lie outside the waveform")
    step = min(0.5e-12, length / 200)
    grid = np.arange(0.0, length, step)
    difference = np.abs(np.interp(start_b + grid, time, value) - np.interp(start_a + grid, time, value))
    above = np.nonzero(difference >= high * vdd)[0]
    stop = above[0] if above.size else int(np.argmax(difference))
    if difference[stop] < 3 * low * vdd:
        raise MeasurementError("the two samples never part, so they do not straddle the balance point")
    below = np.nonzero(difference[:stop] <= low * vdd)[0]
    if below.size == 0:
        raise MeasurementError("the two samples start apart, so neither lies near the balance point")
    start = below[-1]
    if stop - start < 5:
        raise MeasurementError("too few points between the two levels")
    slope = np.polyfit(grid[start:stop + 1], np.log(difference[start:stop + 1]), 1)[0]
    if slope <= 0:
        raise MeasurementError("the difference does not grow")
    return float(1.0 / slope)


def sample_margins(time, node, samples, vdd):
    """Margins of a node's moves against the instants at which a later stage samples it.

    For each move, from the last sample before the node is within 10% of the new rail to the point where
    it leaves 10% of its way from the old rail, and from that settling point to the next sample. A sample
    inside the move gives a negative margin. A move with no sample before or after it in the waveform is
    left out. Returns the two arrays of margins.
    """
    time, node = _waveform(time, node)
    samples = np.sort(np.asarray(samples, dtype=float))
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise MeasurementError("sampling instants must be a 1-d array of finite times")
    before, after = [], []
    for edge, start_level, end_level in (("rise", 0.1, 0.9), ("fall", 0.9, 0.1)):
        leaves = crossings(time, node, start_level * vdd, edge)
        for middle in crossings(time, node, vdd / 2, edge):
            left = leaves[leaves <= middle]
            later = time > middle
            beyond = (node[later] >= end_level * vdd) if edge == "rise" else (node[later] <= end_level * vdd)
            if left.size == 0 or not beyond.any():
                continue
            settled = time[later][np.argmax(beyond)]
            earlier = samples[samples <= settled]
            following = samples[samples > settled]
            if earlier.size == 0 or following.size == 0:
                continue
            before.append(left[-1] - earlier[-1])
            after.append(following[0] - settled)
    return np.array(before), np.array(after)
