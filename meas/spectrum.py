import numpy as np

from meas import spice
from meas.waveform import MeasurementError, crossings

# Four-term Blackman-Harris: its sidelobes are 92 dB down and its main lobe reaches four bins either side,
# so a sideband read six bins from the carrier sees none of the carrier's leakage.
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
LEAST_BINS = 6
# the longest step allowed, in carrier cycles
LONGEST_STEP = 0.1
SEARCH_ROUNDS = 40


def record(time, value):
    # a waveform as ngspice writes it: one time column, steps of any size but never back or repeated
    try:
        time = np.asarray(time, dtype=float)
        value = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasurementError("the waveform holds values that are not numbers") from exc
    if time.ndim != 1 or time.shape != value.shape or time.size < 16:
        raise MeasurementError(f"time {time.shape} and value {value.shape} are not one record of 16 samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("the waveform holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, value


def window(share):
    # Blackman-Harris over share = 0 to 1 of the record
    angle = 2 * np.pi * np.asarray(share, dtype=float)
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(angle) + a2 * np.cos(2 * angle) - a3 * np.cos(3 * angle)


def line(time, value, frequency):
    # Complex amplitude of the windowed record at one frequency, integrated by trapezoids over the
    # simulator's own steps, so that the record is never resampled. A cosine of amplitude a at that
    # frequency reads a.
    span = time[-1] - time[0]
    weight = window((time - time[0]) / span)
    product = weight * value * np.exp(-2j * np.pi * frequency * (time - time[0]))
    steps = np.diff(time)
    integral = np.sum(steps * (product[1:] + product[:-1])) / 2
    area = np.sum(steps * (weight[1:] + weight[:-1])) / 2
    return 2 * integral / area


def carrier(time, value):
    # The mean frequency from the crossings of the mean level, then the peak of the windowed line within
    # half a bin of it by golden-section search.
    level = np.mean(value)
    rising = crossings(time, value, level)
    if rising.size < 3:
        raise MeasurementError(f"only {rising.size} carrier cycles in the record")
    guess = (rising.size - 1) / (rising[-1] - rising[0])
    half = 0.5 / (time[-1] - time[0])
    low, high = guess - half, guess + half
    ratio = (np.sqrt(5) - 1) / 2
    inner = [high - ratio * (high - low), low + ratio * (high - low)]
    size = [abs(line(time, value, f)) for f in inner]
    for _ in range(SEARCH_ROUNDS):
        if size[0] > size[1]:
            high, inner[1], size[1] = inner[1], inner[0], size[0]
            inner[0] = high - ratio * (high - low)
            size[0] = abs(line(time, value, inner[0]))
        else:
            low, inner[0], size[0] = inner[0], inner[1], size[1]
            inner[1] = low + ratio * (high - low)
            size[1] = abs(line(time, value, inner[1]))
    return (low + high) / 2


def sidebands(time, value, offset):
    # the carrier and the lines offset above and below it, each against the carrier in dBc
    time, value = record(time, value)
    if not offset > 0:
        raise MeasurementError(f"no sideband at an offset of {offset} Hz")
    span = time[-1] - time[0]
    if offset * span < LEAST_BINS:
        raise MeasurementError(f"a record of {span * 1e9:.2f} ns puts the sideband {offset * span:.1f} bins from "
                               f"the carrier, under the {LEAST_BINS} that the window needs")
    frequency = carrier(time, value)
    longest = np.max(np.diff(time)) * frequency
    if longest > LONGEST_STEP:
        raise MeasurementError(f"a step of {longest:.2f} carrier cycles, over {LONGEST_STEP}")
    if offset >= frequency / 2:
        raise MeasurementError(f"an offset of {offset:.4g} Hz is not a sideband of {frequency:.4g} Hz")
    amplitude = abs(line(time, value, frequency))
    if amplitude == 0:
        raise MeasurementError("no carrier in the record")

    def relative(at):
        size = abs(line(time, value, at))
        return 20 * np.log10(size / amplitude) if size > 0 else -np.inf

    lower, upper = relative(frequency - offset), relative(frequency + offset)
    return {"carrier_hz": frequency, "carrier": amplitude, "lower_dbc": lower, "upper_dbc": upper,
            "spur_dbc": max(lower, upper), "bins": offset * span}


def read_differential(path):
    # outp - outn from a wrdata file of the two
    data = spice.read_wrdata(path, ["outp", "outn"])
    return record(data["time"], data["outp"] - data["outn"])
