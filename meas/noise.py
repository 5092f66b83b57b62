import math
import re
from pathlib import Path

import numpy as np

from meas import isf
from meas.waveform import MeasurementError, positive as _positive

TWO_PI = 2 * np.pi




def _density(name, values):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)) or np.any(array < 0):
        raise MeasurementError(f"{name} must be finite and not negative")
    return array


# single-sideband phase noise in 1/Hz, densities in A^2/Hz and charges in C
def white(gamma_rms, density, q_max, offset):
    # Gamma_eff,rms^2 (i_n0^2/Hz) / (2 q_max^2 (2 pi df)^2)
    gamma_rms = float(gamma_rms)
    density = float(_density("density", density))
    q_max, offset = _positive("q_max", q_max), _positive("offset", offset)
    return gamma_rms ** 2 * density / (2 * q_max ** 2 * (TWO_PI * offset) ** 2)


def baseband(c0, density, q_max, offset):
    # c0^2 (i_n^2/Hz at df) / (8 q_max^2 (2 pi df)^2); for flicker the density at df is i_n0^2 f_c / df
    density = float(_density("density", density))
    q_max, offset = _positive("q_max", q_max), _positive("offset", offset)
    return float(c0) ** 2 * density / (8 * q_max ** 2 * (TWO_PI * offset) ** 2)


def dbc(level):
    level = _positive("phase noise", level)
    return 10 * math.log10(level)


def fom(level_dbc, f0, offset, power):
    level_dbc = float(level_dbc)
    if not math.isfinite(level_dbc):
        raise MeasurementError(f"phase noise {level_dbc} is not finite")
    ratio = _positive("f0", f0) / _positive("offset", offset)
    return level_dbc - 20 * math.log10(ratio) + 10 * math.log10(_positive("power", power) / 1e-3)


def effective(gamma, density):
    # Gamma_eff = Gamma alpha with alpha = sqrt(density / i_n0^2) and i_n0^2 the cycle's mean density
    gamma = np.asarray(gamma, dtype=float)
    density = _density("densities", density)
    if gamma.shape != density.shape:
        raise MeasurementError(f"{gamma.size} isf values against {density.size} densities")
    mean = float(density.mean())
    if mean == 0:
        return np.zeros_like(gamma), 0.0
    return gamma * np.sqrt(density / mean), mean


def cyclostationary(phases, gamma, white_density, low_density, q_max, offset):
    # a source whose white and low-frequency densities follow the cycle: its white part through the
    # rms of Gamma_eff, and its low-frequency excess through c0
    white_density = _density("white densities", white_density)
    low_density = _density("low-frequency densities", low_density)
    gamma_white, white_mean = effective(gamma, white_density)
    gamma_low, low_mean = effective(gamma, low_density)
    white_part = white(isf.rms(phases, gamma_white), white_mean, q_max, offset) if white_mean > 0 else 0.0
    c0 = isf.fourier(phases, gamma_low)[0][0] if low_mean > 0 else 0.0
    return {"white": white_part, "low": baseband(c0, low_mean, q_max, offset), "c0": c0}


def spectrum(frequencies, densities, corner_frequency):
    # split densities at the bias points into white (the top frequency) and the excess at each lower one
    frequencies = np.asarray(frequencies, dtype=float)
    densities = _density("densities", densities)
    if densities.ndim != 2 or densities.shape[1] != frequencies.size:
        raise MeasurementError(f"densities of shape {densities.shape} against {frequencies.size} frequencies")
    top = int(np.argmax(frequencies))
    if not frequencies[top] >= corner_frequency:
        raise MeasurementError(f"the highest frequency {frequencies[top]:g} Hz lies below {corner_frequency:g} Hz")
    white_density = densities[:, top]
    return white_density, {float(f): np.maximum(densities[:, k] - white_density, 0.0)
                           for k, f in enumerate(frequencies) if k != top}


def read_spectrum(path, frequencies):
    # ngspice wrdata of one .noise run's onoise_spectrum: frequency and sqrt density, one row a frequency
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"missing noise output {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError(line)
            rows.append([float(fields[0]), float(fields[1])])
        except ValueError as exc:
            raise MeasurementError(f"{path}:{number}: unreadable line {line!r}") from exc
    data = np.array(rows)
    expected = np.asarray(frequencies, dtype=float)
    if data.shape != (expected.size, 2):
        raise MeasurementError(f"{path}: {len(rows)} rows against {expected.size} frequencies")
    if not np.allclose(data[:, 0], expected, rtol=1e-6):
        raise MeasurementError(f"{path}: frequencies {data[:, 0]} against {expected}")
    if not np.all(np.isfinite(data[:, 1])) or np.any(data[:, 1] < 0):
        raise MeasurementError(f"{path}: a noise density is negative or not finite")
    return data[:, 1] ** 2


def read_contributions(path):
    # an ascii raw file of one .noise point with a summary: every vector by its name, squared
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"missing noise output {path}")
    text = path.read_text(errors="replace")
    count = re.search(r"^No\. Variables:\s*(\d+)\s*$", text, re.MULTILINE)
    points = re.search(r"^No\. Points:\s*(\d+)\s*$", text, re.MULTILINE)
    if not count or not points or "Variables:\n" not in text or "\nValues:\n" not in text:
        raise MeasurementError(f"{path} is not an ascii raw file")
    if int(points.group(1)) != 1:
        raise MeasurementError(f"{path} holds {points.group(1)} points, not 1")
    head, values = text.split("Variables:\n", 1)[1].split("\nValues:\n", 1)
    names = []
    for line in head.splitlines():
        fields = line.strip().split("\t")
        if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != len(names):
            raise MeasurementError(f"{path}: unreadable variable line {line!r}")
        names.append(fields[1])
    numbers = values.split()
    if len(names) != int(count.group(1)) or len(numbers) != len(names) + 1 or numbers[0] != "0":
        raise MeasurementError(f"{path}: {len(numbers) - 1} values for {len(names)} variables")
    try:
        found = {name: float(value) for name, value in zip(names, numbers[1:])}
    except ValueError as exc:
        raise MeasurementError(f"{path}: unreadable value") from exc
    if any(not math.isfinite(value) for value in found.values()):
        raise MeasurementError(f"{path}: a value is not finite")
    return found


def device_totals(found, tolerance=0.01):
    # each device's total output noise in V^2/Hz, its sub-sources dropped, checked against the sum
    if "onoise_spectrum" not in found or "inoise_spectrum" not in found:
        raise MeasurementError("the noise output holds no onoise_spectrum or inoise_spectrum")
    names = [name[len("onoise_"):] for name in found if name.startswith("onoise_") and name != "onoise_spectrum"]
    if not names:
        raise MeasurementError("the noise output holds no device contributions")
    totals = {}
    for name in names:
        if any(name != other and name.startswith(other) and name[len(other)] in "_ " for other in names):
            continue
        totals[name] = found["onoise_" + name] ** 2
    total = found["onoise_spectrum"] ** 2
    if not total > 0 or abs(sum(totals.values()) / total - 1) > tolerance:
        raise MeasurementError(f"the devices' noise sums to {sum(totals.values()):.4e} against {total:.4e} V^2/Hz")
    return totals, total
