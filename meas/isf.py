import numpy as np

from meas.waveform import MeasurementError, crossings

HARMONICS = 6
TWO_PI = 2 * np.pi

# the phase of V = V0 cos(x) at a rising zero crossing
RISING_PHASE = 1.5 * np.pi


def _finite(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasurementError(f"{name} are not numbers") from exc
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name} must be a 1-d array of one value or more")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} hold a non-finite value")
    return array


def edges(time, plus, minus):
    # zero crossings of plus - minus in both directions, in time order, and which of them rise
    difference = np.asarray(plus, dtype=float) - np.asarray(minus, dtype=float)
    rising = crossings(time, difference, 0.0, "rise")
    falling = crossings(time, difference, 0.0, "fall")
    times = np.concatenate([rising, falling])
    up = np.concatenate([np.ones(rising.size, bool), np.zeros(falling.size, bool)])
    order = np.argsort(times, kind="stable")
    times, up = times[order], up[order]
    if times.size < 4:
        raise MeasurementError(f"only {times.size} zero crossings, the tank did not oscillate")
    if np.any(up[1:] == up[:-1]):
        raise MeasurementError("the zero crossings do not alternate between rising and falling")
    return times, up


def period(reference_rising):
    rising = _finite("rising crossings", reference_rising)
    if rising.size < 2 or np.any(np.diff(rising) <= 0):
        raise MeasurementError("need two rising crossings or more, in time order")
    return float(np.mean(np.diff(rising)))


def phase_shift(reference, kicked, frequency):
    # excess phase in rad of each crossing of the kicked run against the same crossing of the reference,
    # positive where the kicked crossing comes earlier
    reference = _finite("reference crossings", reference)
    kicked = _finite("kicked crossings", kicked)
    if not frequency > 0:
        raise MeasurementError(f"no phase from a frequency of {frequency} Hz")

    # a crossing near the end of the run may fall on either side of the stop time
    if abs(reference.size - kicked.size) > 1:
        raise MeasurementError(f"{kicked.size} crossings against {reference.size} in the reference run")
    count = min(reference.size, kicked.size)
    shift = -TWO_PI * frequency * (kicked[:count] - reference[:count])
    if np.any(np.abs(shift) > np.pi / 4):
        raise MeasurementError("a crossing moved by more than an eighth of a cycle; the kicks are not small")
    return shift


def cycle_phase(reference_rising, times):
    # phase x in [0, 2 pi) of V = V0 cos(x) at each time, from the reference run's rising crossings
    rising = _finite("rising crossings", reference_rising)
    times = _finite("times", times)
    if rising.size < 2 or np.any(np.diff(rising) <= 0):
        raise MeasurementError("need two rising crossings or more, in time order")
    index = np.searchsorted(rising, times, side="right") - 1
    if np.any(index < 0) or np.any(index >= rising.size - 1):
        raise MeasurementError("a time lies outside the reference run's whole cycles")
    fraction = (times - rising[index]) / (rising[index + 1] - rising[index])
    return np.mod(RISING_PHASE + TWO_PI * fraction, TWO_PI)


def kick_shifts(times, shift, kicks, settle, width, guard=0.0):
    # the step in excess phase at each kick: the mean over its read window, from settle after the kick,
    # once the amplitude has recovered, to width later, less the mean over the width before the kick.
    # guard leaves out the crossings just before a kick, whose amplitude already reads that kick.
    times = _finite("crossing times", times)
    shift = _finite("phase shifts", shift)
    kicks = _finite("kick times", kicks)
    if times.size != shift.size:
        raise MeasurementError(f"{times.size} crossing times against {shift.size} phase shifts")
    if not (settle > 0 and width > guard >= 0):
        raise MeasurementError("the settling time and the read window must be positive")
    if np.any(np.diff(kicks) < (settle + width) * (1 - 1e-9)):
        raise MeasurementError("a kick falls inside the read window of the kick before it")
    steps = []
    for kick in kicks:
        before = (times >= kick - width) & (times < kick - guard)
        after = (times >= kick + settle) & (times < kick + settle + width - guard)
        if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
            raise MeasurementError(f"fewer than two crossings either side of the kick at {kick:.4e} s")
        steps.append(shift[after].mean() - shift[before].mean())
    return np.array(steps)


def isf(steps, charges, q_max):
    # Gamma = q_max dphi / dq, for a charge of either sign
    steps = _finite("phase steps", steps)
    charges = _finite("charges", charges)
    if steps.size != charges.size:
        raise MeasurementError(f"{steps.size} phase steps against {charges.size} charges")
    if np.any(charges == 0) or not q_max > 0:
        raise MeasurementError("a charge of zero or a tank charge that is not positive")
    return q_max * steps / charges


def tank_charge(frequency, inductance, amplitude):
    # q_max = C V_peak, with the tank capacitance that the coil's inductance resonates at the frequency
    if not (frequency > 0 and inductance > 0 and amplitude > 0):
        raise MeasurementError(f"no tank charge from {frequency} Hz, {inductance} H, {amplitude} V")
    return amplitude / ((TWO_PI * frequency) ** 2 * inductance)


def _weights(phases, values, harmonics):
    # trapezoid weights of samples over one period, which may be spaced unevenly
    x = np.mod(_finite("phases", phases), TWO_PI)
    y = _finite("values", values)
    if x.size != y.size:
        raise MeasurementError(f"{x.size} phases against {y.size} values")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if x.size < 2 * harmonics + 1:
        raise MeasurementError(f"{x.size} samples cannot give {harmonics} harmonics")
    gaps = np.diff(np.append(x, x[0] + TWO_PI))
    if np.any(gaps <= 0):
        raise MeasurementError("two samples at the same phase")
    if gaps.max() > TWO_PI / (2 * harmonics + 1):
        raise MeasurementError(f"a gap of {gaps.max():.3f} rad between samples is too wide for {harmonics} harmonics")
    weights = 0.5 * (gaps + np.roll(gaps, 1)) / TWO_PI
    return x, y, weights


def fourier(phases, values, harmonics=HARMONICS):
    # c0 to c_harmonics and theta_n of values(x) = c0/2 + sum of c_n cos(n x + theta_n)
    x, y, weights = _weights(phases, values, harmonics)
    coefficients, angles = [2 * np.sum(weights * y)], [0.0]
    for n in range(1, harmonics + 1):
        a = 2 * np.sum(weights * y * np.cos(n * x))
        b = 2 * np.sum(weights * y * np.sin(n * x))
        coefficients.append(float(np.hypot(a, b)))
        angles.append(float(np.arctan2(-b, a)))
    return np.array(coefficients), np.array(angles)


def rms(phases, values, harmonics=HARMONICS):
    x, y, weights = _weights(phases, values, harmonics)
    return float(np.sqrt(np.sum(weights * y ** 2)))


def cycle_average(time, value, reference_rising, points):
    # value at points evenly spaced phases of the cycle, averaged over every whole cycle of the reference
    time = _finite("times", time)
    value = _finite("values", value)
    rising = _finite("rising crossings", reference_rising)
    if time.size != value.size or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("the waveform's times and values must be equal and in time order")
    if rising.size < 2 or rising[0] < time[0] or rising[-1] > time[-1]:
        raise MeasurementError("the reference's whole cycles must lie inside the waveform")
    if points < 2:
        raise MeasurementError("need two points a cycle or more")
    fraction = np.arange(points) / points
    sample = rising[:-1, None] + fraction[None, :] * np.diff(rising)[:, None]
    return np.mod(RISING_PHASE + TWO_PI * fraction, TWO_PI), np.interp(sample, time, value).mean(axis=0)


def periodic_interpolate(grid, values, phases):
    grid = _finite("grid phases", grid)
    values = _finite("grid values", values)
    if grid.size != values.size or grid.size < 2:
        raise MeasurementError("the grid needs two points or more, one value each")
    return np.interp(np.mod(_finite("phases", phases), TWO_PI), np.mod(grid, TWO_PI), values, period=TWO_PI)


def noise_modulation(gm, gm_ref):
    # alpha = sqrt(gm / gm_ref): white channel noise current goes as the square root of gm
    gm = _finite("transconductances", gm)
    if not gm_ref > 0:
        raise MeasurementError(f"reference transconductance {gm_ref} is not positive")
    if np.any(gm < 0):
        raise MeasurementError("a negative transconductance")
    return np.sqrt(gm / gm_ref)


def half_cycle_peaks(time, plus, minus, edge_times):
    # the largest |plus - minus| between each pair of neighbouring crossings, refined by a parabola
    time = _finite("times", time)
    difference = np.abs(np.asarray(plus, dtype=float) - np.asarray(minus, dtype=float))
    edge_times = _finite("crossing times", edge_times)
    if difference.size != time.size:
        raise MeasurementError("the waveform's times and values must be equal")
    bounds = np.searchsorted(time, edge_times)
    peaks = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        if last - first < 3:
            raise MeasurementError("fewer than three samples in a half cycle")
        k = first + int(np.argmax(difference[first:last]))
        k = min(max(k, first + 1), last - 2)
        low, mid, high = difference[k - 1:k + 2]
        bend = low - 2 * mid + high
        peaks.append(mid - 0.125 * (high - low) ** 2 / bend if bend < 0 else mid)
    return np.array(peaks), 0.5 * (edge_times[:-1] + edge_times[1:])


def amplitude_left(reference_peaks, kicked_peaks, peak_times, kicks, settle, width, early=0.5e-9):
    # the largest amplitude disturbance left in a read window, over the largest in the early after a kick
    reference = _finite("reference peaks", reference_peaks)
    kicked = _finite("kicked peaks", kicked_peaks)
    peak_times = _finite("peak times", peak_times)
    count = min(reference.size, kicked.size, peak_times.size)
    if abs(reference.size - kicked.size) > 1:
        raise MeasurementError(f"{kicked.size} half cycles against {reference.size} in the reference run")
    change = np.abs(kicked[:count] - reference[:count])
    peak_times = peak_times[:count]
    first, left = 0.0, 0.0
    for kick in _finite("kick times", kicks):
        start = (peak_times > kick) & (peak_times < kick + early)
        read = (peak_times >= kick + settle) & (peak_times < kick + settle + width)
        if not (np.any(start) and np.any(read)):
            raise MeasurementError(f"no half cycle after the kick at {kick:.4e} s")
        first = max(first, change[start].max())
        left = max(left, change[read].mean())
    if first <= 0:
        raise MeasurementError("the kicks did not move the amplitude")
    return left / first


def amplitude_change(reference_peaks, kicked_peaks, peak_times, times, amplitude):
    # the kicked run's amplitude against the reference's, as a share of the amplitude, at each crossing
    reference = _finite("reference peaks", reference_peaks)
    kicked = _finite("kicked peaks", kicked_peaks)
    peak_times = _finite("peak times", peak_times)
    if not (reference.size == kicked.size == peak_times.size) or reference.size < 2:
        raise MeasurementError("the peaks of the two runs do not pair up")
    if not amplitude > 0:
        raise MeasurementError(f"amplitude {amplitude} is not positive")
    return np.interp(_finite("times", times), peak_times, kicked - reference) / amplitude


def recovery_gain(times, shift, change, kicks, start):
    # K such that shift + K change stays flat while the amplitude recovers after each kick: the
    # amplitude's pull on the phase, fitted over every kick's window from start after it to start
    # before the next
    times = _finite("crossing times", times)
    shift = _finite("phase shifts", shift)
    change = _finite("amplitude changes", change)
    kicks = _finite("kick times", kicks)
    if not (times.size == shift.size == change.size):
        raise MeasurementError("crossing times, phase shifts and amplitude changes differ in length")
    ends = np.append(kicks[1:] - start, times[-1] + 1.0)
    amplitude, phase = [], []
    for kick, end in zip(kicks, ends):
        window = (times >= kick + start) & (times < end)
        if np.count_nonzero(window) < 3:
            raise MeasurementError(f"fewer than three crossings after the kick at {kick:.4e} s")
        amplitude.append(change[window] - change[window].mean())
        phase.append(shift[window] - shift[window].mean())
    amplitude, phase = np.concatenate(amplitude), np.concatenate(phase)
    spread = np.sum(amplitude ** 2)
    if not spread > 0:
        raise MeasurementError("the amplitude did not move after the kicks")
    return -float(np.sum(amplitude * phase) / spread)
