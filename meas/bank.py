import math
import re

from meas.waveform import MeasurementError, finite

BITS = 5
CODES = 1 << BITS
FREQUENCY = 4e9

PRINTED = re.compile(r"^(g_diff|b_diff)\s*=\s*(\S+)\s*$", re.MULTILINE)


def admittance(log):
    # the deck's differential admittance at 4 GHz, conductance and susceptance in siemens
    found = {}
    for name, text in PRINTED.findall(log):
        if name in found:
            raise MeasurementError(f"{name} printed twice")
        found[name] = finite(text, name)
    missing = {"g_diff", "b_diff"} - set(found)
    if missing:
        raise MeasurementError(f"no {', '.join(sorted(missing))} in the log")
    return found["g_diff"], found["b_diff"]


def parallel_resistance(conductance):
    # a passive bank has a positive conductance, so zero or less is a broken run
    if not conductance > 0:
        raise MeasurementError(f"differential conductance {conductance} S is not positive")
    return 1.0 / conductance


def capacitance(susceptance, frequency=FREQUENCY):
    return susceptance / (2 * math.pi * frequency)


def worst(values):
    # the code with the lowest value, from a mapping of code to value
    if not values:
        raise MeasurementError("no codes measured")
    code = min(values, key=lambda key: values[key])
    return code, values[code]


def steps(capacitances):
    # each bit's weight against code 0, and the 31 steps between neighbouring codes
    missing = [code for code in range(CODES) if code not in capacitances]
    if missing:
        raise MeasurementError(f"codes {missing} not measured")
    bits = [capacitances[1 << bit] - capacitances[0] for bit in range(BITS)]
    between = [capacitances[code + 1] - capacitances[code] for code in range(CODES - 1)]
    return bits, between
