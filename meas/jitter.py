import math
from dataclasses import dataclass

import numpy as np
from scipy import signal

from meas.waveform import positive

REFERENCE_HZ = 125e6
RATIO = 32
BAND = (10e3, 62.5e6)
POINTS_PER_DECADE = 400

# phase_loop.sv: the word carries 8 fractional bits, and the gains are scaled by the normalisation
WORD_STEPS = 256
GAIN_SCALE = 4096
NORM_PER_PERIOD = 16
REGISTER_MAX = 4095

# sources and the transfer that shapes each one
TRANSFERS = {"tdc": "low", "reference": "low", "dco": "high", "quantisation": "high"}


class JitterError(ValueError):
    pass


def _positive(name, value):
    return positive(name, value, JitterError)


def _register(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 < value <= REGISTER_MAX:
        raise JitterError(f"{name} {value!r} is not a 12-bit value above 0")
    return int(value)


@dataclass(frozen=True)
class Loop:
    """the phase loop around its operating point; times in s, frequencies in Hz"""
    step: float
    unit_hz: float
    kp: int = 0x160
    ki: int = 0x06C
    # ckr, whose edge loads the fine bank, follows refb by 4.9 ns at lock in the model with the plan's
    # delays; the budget moves by 0.3% between 4 and 5.5 ns
    update_delay: float = 4.9e-9
    norm: int | None = None
    proportional_latency: int = 2
    integral_latency: int = 6
    reference_hz: float = REFERENCE_HZ
    ratio: int = RATIO

    def __post_init__(self):
        for name in ("step", "unit_hz", "reference_hz"):
            _positive(name, getattr(self, name))
        _register("kp", self.kp)
        _register("ki", self.ki)
        if not (isinstance(self.ratio, int) and self.ratio > 0):
            raise JitterError(f"ratio {self.ratio!r} is not a whole number above 0")
        delay = float(self.update_delay) if isinstance(self.update_delay, (int, float)) else math.nan
        if not 0 <= delay < self.period:
            raise JitterError(f"update delay {self.update_delay!r} lies outside one reference period")
        if self.norm is not None:
            _register("norm", self.norm)
        for name in ("proportional_latency", "integral_latency"):
            latency = getattr(self, name)
            if not (isinstance(latency, int) and latency >= 1):
                raise JitterError(f"{name} {latency!r} is not a whole number of periods")

    @property
    def period(self):
        return 1.0 / self.reference_hz

    @property
    def f0(self):
        return self.ratio * self.reference_hz

    @property
    def normalisation(self):
        if self.norm is not None:
            return self.norm
        value = round(NORM_PER_PERIOD / (self.f0 * self.step))
        return _register("norm", value)


def gains(loop):
    # word steps a TDC code, as the RTL scales them
    norm = max(loop.normalisation, 32)
    kp_scaled = min(GAIN_SCALE * loop.kp // norm, 0xFFFF)
    ki_scaled = min(GAIN_SCALE * loop.ki // norm, 0xFFFF)
    return {"norm": norm, "proportional": kp_scaled / 16, "integral": ki_scaled / WORD_STEPS}


def polynomials(loop):
    """open loop as numerator and denominator in powers of 1/z, from reference time error to output time"""
    scaled = gains(loop)
    late = loop.update_delay / loop.period

    # filter: proportional path and integrator, in word steps a code, times (1 - 1/z)
    filter_part = np.zeros(max(loop.proportional_latency + 2, loop.integral_latency + 1))
    filter_part[loop.proportional_latency] += scaled["proportional"]
    filter_part[loop.proportional_latency + 1] -= scaled["proportional"]
    filter_part[loop.integral_latency] += scaled["integral"]

    # The bank changes at a ckr edge late in the period, so the period's phase holds the old word for
    # that share and the new one for the rest.
    hold = np.array([1.0 - late, late])
    gain = (1.0 / loop.step) * (loop.unit_hz / WORD_STEPS) * (loop.period / loop.f0)
    numerator = gain * np.concatenate([[0.0], np.convolve(filter_part, hold)])
    denominator = np.zeros(numerator.size)
    denominator[:3] = [1.0, -2.0, 1.0]
    return numerator, denominator


def _at(coefficients, frequencies, loop):
    inverse_z = np.exp(-2j * np.pi * np.asarray(frequencies, dtype=float) * loop.period)
    return np.polyval(np.asarray(coefficients)[::-1], inverse_z)


def check_stable(loop):
    numerator, denominator = polynomials(loop)
    poles = np.roots(numerator + denominator)
    largest = float(np.max(np.abs(poles)))
    if largest >= 1.0:
        raise JitterError(f"the loop is unstable: a pole at |z| = {largest:.4f}")
    return largest


def open_loop(loop, frequencies):
    numerator, denominator = polynomials(loop)
    return _at(numerator, frequencies, loop) / _at(denominator, frequencies, loop)


def closed_loop(loop, frequencies):
    """H from reference time to output time, and 1 - H"""
    check_stable(loop)
    numerator, denominator = polynomials(loop)
    characteristic = _at(numerator + denominator, frequencies, loop)
    return _at(numerator, frequencies, loop) / characteristic, _at(denominator, frequencies, loop) / characteristic


def error_step(loop, periods):
    # TDC error after a unit step of the reference time, one value a reference period
    check_stable(loop)
    numerator, denominator = polynomials(loop)
    return signal.lfilter(denominator, numerator + denominator, np.ones(periods))


def impulse(loop, periods):
    check_stable(loop)
    numerator, denominator = polynomials(loop)
    pulse = np.zeros(periods)
    pulse[0] = 1.0
    return signal.lfilter(numerator, numerator + denominator, pulse)


def grid(start=BAND[0], stop=BAND[1], per_decade=POINTS_PER_DECADE):
    start, stop = _positive("start", start), _positive("stop", stop)
    if stop <= start:
        raise JitterError(f"band {start:g} to {stop:g} Hz is empty")
    count = max(int(math.ceil(per_decade * math.log10(stop / start))), 2) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def integrate(frequencies, density):
    """integral of a density over frequency, trapezoidal in log f"""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != density.shape or frequencies.size < 2:
        raise JitterError("frequencies and density must be equal 1-d arrays of two points or more")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(density))):
        raise JitterError("a frequency or density is not finite")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise JitterError("frequencies must be positive and increasing")
    if np.any(density < 0):
        raise JitterError("a density is negative")
    return float(np.trapezoid(density * frequencies, np.log(frequencies)))


def rms_seconds(integrated, f0):
    # sigma_t from the integrated single-sideband phase noise in rad^2
    return math.sqrt(2.0 * integrated) / (2 * math.pi * f0)


def tdc_density(loop, frequencies):
    # quantisation of one step, white and sampled at the reference rate, as phase at the output
    frequencies = np.asarray(frequencies, dtype=float)
    level = (2 * math.pi * loop.f0) ** 2 * loop.step ** 2 / 12.0 / loop.reference_hz
    return np.full(frequencies.shape, level)


def reference_density(loop, frequencies, jitter):
    # white edge jitter of the reference path, sampled at the reference rate
    jitter = _positive("reference jitter", jitter)
    frequencies = np.asarray(frequencies, dtype=float)
    return np.full(frequencies.shape, (2 * math.pi * loop.f0) ** 2 * jitter ** 2 / loop.reference_hz)


def quantisation_frequency_density(loop, frequencies):
    # first-order sigma-delta error of one unit, held for a reference period, in Hz^2/Hz
    frequencies = np.asarray(frequencies, dtype=float)
    shaping = 4.0 * np.sin(np.pi * frequencies * loop.period) ** 2
    hold = loop.period * np.sinc(frequencies * loop.period) ** 2
    return loop.unit_hz ** 2 / 12.0 * hold * shaping


def quantisation_density(loop, frequencies):
    frequencies = np.asarray(frequencies, dtype=float)
    return quantisation_frequency_density(loop, frequencies) / frequencies ** 2


@dataclass(frozen=True)
class DcoNoise:
    """single-sideband phase noise a / f^2 + b / f^3 through L at 100 kHz and 1 MHz"""
    white: float
    flicker: float

    @classmethod
    def from_points(cls, l_100khz_dbc, l_1mhz_dbc):
        values = []
        for name, value in (("L at 100 kHz", l_100khz_dbc), ("L at 1 MHz", l_1mhz_dbc)):
            if isinstance(value, bool):
                raise JitterError(f"{name} {value!r} is not a number")
            try:
                number = float(value)
            except (TypeError, ValueError) as exc:
                raise JitterError(f"{name} {value!r} is not a number") from exc
            if not math.isfinite(number) or not -250 < number < 0:
                raise JitterError(f"{name} {value!r} dBc/Hz is not a phase noise")
            values.append(number)
        near, far = values
        fall = near - far
        if not 20.0 - 1e-6 <= fall <= 30.0 + 1e-6:
            raise JitterError(f"L falls {fall:.2f} dB a decade from 100 kHz to 1 MHz, outside the 20 to 30 dB "
                              f"of a 1/f^2 and 1/f^3 sum")

        # a / f^2 + b / f^3 through both points
        near_hz, far_hz = 1e5, 1e6
        matrix = np.array([[near_hz ** -2, near_hz ** -3], [far_hz ** -2, far_hz ** -3]])
        white, flicker = np.linalg.solve(matrix, 10.0 ** (np.array(values) / 10.0))
        return cls(float(white) if white > 0 else 0.0, float(flicker) if flicker > 0 else 0.0)

    @classmethod
    def from_fom(cls, fom_db, power_w, f0, offset=1e6):
        # a 1/f^2 oscillator of this figure of merit
        fom_db = float(fom_db)
        level = fom_db + 20 * math.log10(_positive("f0", f0) / offset) - 10 * math.log10(_positive("power", power_w) / 1e-3)
        if not -250 < level < 0:
            raise JitterError(f"L at {offset:g} Hz of {level:.2f} dBc/Hz is not a phase noise")
        # built directly, since a solve through two points 20 dB a decade apart leaves a flicker term of
        # rounding size that depends on the machine's linear algebra
        return cls(10.0 ** (level / 10.0) * offset ** 2, 0.0)

    def density(self, frequencies):
        frequencies = np.asarray(frequencies, dtype=float)
        return self.white / frequencies ** 2 + self.flicker / frequencies ** 3

    def level_dbc(self, offset):
        return 10 * math.log10(float(self.density(offset)))


def shaped(loop, frequencies, density, transfer):
    low, high = closed_loop(loop, frequencies)
    if transfer == "low":
        return density * np.abs(low) ** 2
    if transfer == "high":
        return density * np.abs(high) ** 2
    raise JitterError(f"unknown transfer {transfer!r}")


def budget(loop, dco, reference_jitter, transfers=None, frequencies=None):
    """each source's integrated phase noise and rms jitter, and their root sum of squares"""
    if not isinstance(dco, DcoNoise):
        raise JitterError("the DCO's phase noise is missing")
    transfers = transfers or TRANSFERS
    if set(transfers) != set(TRANSFERS):
        raise JitterError(f"transfers {sorted(transfers)} do not name every source")
    frequencies = grid() if frequencies is None else np.asarray(frequencies, dtype=float)
    densities = {
        "tdc": tdc_density(loop, frequencies),
        "reference": reference_density(loop, frequencies, reference_jitter),
        "dco": dco.density(frequencies),
        "quantisation": quantisation_density(loop, frequencies),
    }
    integrated = {name: integrate(frequencies, shaped(loop, frequencies, density, transfers[name]))
                  for name, density in densities.items()}
    total = sum(integrated.values())
    if total <= 0:
        raise JitterError("the sources integrate to nothing")
    result = {name: {"integrated": value, "rms_s": rms_seconds(value, loop.f0), "share": value / total}
              for name, value in integrated.items()}
    result["total"] = {"integrated": total, "rms_s": rms_seconds(total, loop.f0), "share": 1.0}
    return result


def response(loop, frequencies=None):
    """the closed loop's 3 dB point, peaking and noise bandwidth over the band, and the open loop's crossover
    and phase margin"""
    frequencies = grid(1e3, loop.reference_hz / 2, 2000) if frequencies is None else frequencies
    low, _ = closed_loop(loop, frequencies)
    gain_db = 20 * np.log10(np.abs(low))
    peak = int(np.argmax(gain_db))
    below = np.nonzero(gain_db[peak:] < -3.0)[0]
    if below.size == 0:
        raise JitterError("the closed loop does not fall 3 dB below the reference's half rate")
    index = peak + int(below[0])
    corner = np.interp(-3.0, gain_db[index - 1:index + 1][::-1], frequencies[index - 1:index + 1][::-1])

    open_gain = np.abs(open_loop(loop, frequencies))
    crossing = np.nonzero(open_gain < 1.0)[0]
    if crossing.size == 0:
        raise JitterError("the open loop does not cross unity")
    at = int(crossing[0])
    margin = 180.0 + float(np.angle(open_loop(loop, frequencies[at]), deg=True))
    band = grid()
    noise_bandwidth = integrate(band, np.abs(closed_loop(loop, band)[0]) ** 2)
    return {"bandwidth_hz": float(corner), "peaking_db": float(gain_db[peak]), "noise_bandwidth_hz": noise_bandwidth,
            "crossover_hz": float(frequencies[at]), "phase_margin_deg": margin}
