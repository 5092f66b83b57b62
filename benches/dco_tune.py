import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import spice, waveform  # noqa: E402
from meas.netlist import count_devices, group_fine_bank  # noqa: E402

CELLS = ["coil", "dco_core", "band_bank", "varactor_unit", "varactor_group", "dco_buffer", "bias"]
ROOT = Path(__file__).resolve().parent.parent

BANDS = 32
FINE_UNITS = 255

# frequency plan, used only to place the time step before a point is measured
COIL = 1.0e-9
COIL_LOSS_FREQUENCY = 4e9
TANK_TOP = 1.32e-12
BAND_STEP = 16.6e-15
FINE_STEP = 0.224e-15

SETTLE_CYCLES = 3
MEASURE_CYCLES = 4
MIN_SWING = 0.1
MAX_DRIFT = 1e-3
CHECKED_BANDS = [0, 16, BANDS - 1]

# the point run again with every unit of the fine bank single, and how far the groups may read from it
WHOLE_CODES = (16, 128)
GROUP_AGREEMENT = 50e-6

# the warm run: its length, the window of its steady values, and the most the tail bias may move
# between the last two windows; started from its values a point reads within 0.01% of its frequency
# 30 ns later after 2 ns, and the fine range about 1% low (ss, 1.14 V, -40 C)
WARM_STOP = 64e-9
WARM_WINDOW = 8e-9
WARM_DRIFT = 0.5e-3
WARM_STEP = 4e-12
WARM_CODES = (16, 128)
WARM_SETTLE_CYCLES = 8


def plan_frequency(band, fine):
    capacitance = TANK_TOP + band * BAND_STEP + fine * FINE_STEP
    return 1.0 / (2 * np.pi * np.sqrt(COIL * capacitance))


def point(band, fine, steps_per_cycle, guess=None):
    # guess: expected frequency in Hz; the step is one steps_per_cycle-th of its period
    if not (0 <= band < BANDS and 0 <= fine <= FINE_UNITS):
        raise ValueError(f"no such code: band {band}, fine {fine}")
    frequency = guess or plan_frequency(band, fine)
    return {"band": band, "fine": fine, "steps": steps_per_cycle, "step": 1.0 / (steps_per_cycle * frequency)}


def coil_q(header=None):
    # the coil's quality factor from the corner's header, which every deck includes
    number = r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"
    found = re.findall(rf"^\.param\s+coil_q\s*=\s*{number}\s*$", header or spice.header(), re.IGNORECASE | re.MULTILINE)
    if len(found) != 1 or float(found[0]) <= 0:
        raise waveform.MeasurementError(f"the corner's header sets coil_q {len(found)} times or not above 0")
    return float(found[0])


def start_kick(swing, frequency, quality):
    # The .ic's difference across the coil leaves a dc coil current of difference / r, where r is the
    # coil's series loss, set at 4 GHz in coil.sp. A difference that makes it the running tank's peak
    # coil current, swing / (2 pi f L), starts the tank at its running energy. A fixed 0.1 V started it
    # with up to twice that energy, and points taken 2 ns later read 300 to 400 ppm low (ss, -40 C).
    if not (swing > 0 and frequency > 0 and quality > 0):
        raise waveform.MeasurementError(f"no start from swing {swing}, {frequency} Hz, coil_q {quality}")
    loss = 2 * np.pi * COIL_LOSS_FREQUENCY * COIL / quality
    return swing * loss / (2 * np.pi * frequency * COIL)


def start_conditions(start=None):
    # start: the tail bias, tank common mode, swing and frequency of a running oscillator at this corner
    if start is None:
        return "v(outp)=0.63 v(outn)=0.53"
    common = start["common"]
    half = start_kick(start["swing"], start["frequency"], coil_q()) / 2
    return f"v(outp)={common + half:.4f} v(outn)={common - half:.4f} v(vb_tail)={start['vb_tail']:.4f}"


def levels(level=None, keep=()):
    # the fine bank and the dco level; given a level, the static units are one group of each state
    bank = (ROOT / "circuits" / "fine_bank.sp").read_text()
    if level is not None:
        bank = group_fine_bank(bank, level, keep)
    return bank + "\n" + (ROOT / "circuits" / "dco.sp").read_text() + "\n"


def start_file(band, fine, start=None):
    return spice.parameters({"band": band, "fine": fine}) + f".ic {start_conditions(start)}\n"


def run_point(item, folder, name, start=None, whole=False):
    # one tuning point in its own folder; whole keeps every unit of the fine bank single
    step = item["step"]
    settle = item.get("settle_cycles", SETTLE_CYCLES) * item["steps"] * step
    stop = settle + item.get("measure_cycles", MEASURE_CYCLES) * item["steps"] * step
    timing = spice.control_values({"step": f"{step:.6e}", "stop": f"{stop:.6e}", "settle": f"{settle:.6e}"})
    files = {"levels.sp": levels(None if whole else item["fine"]),
             "start.sp": start_file(item["band"], item["fine"], start) + timing}
    folder = Path(folder) / name
    log = spice.run_deck("dco_tune.sp", folder, name, CELLS, files)
    return log, folder


def window_frequency(time, plus, minus, step, steps):
    # mean frequency of the differential output over the saved window
    difference = np.asarray(plus) - np.asarray(minus)
    swing = 0.5 * (difference.max() - difference.min())
    if swing < MIN_SWING:
        raise waveform.MeasurementError(f"swing {swing:.3f} V, the dco did not oscillate")
    edges = waveform.crossings(time, difference, 0.0)
    if edges.size < 3:
        raise waveform.MeasurementError(f"only {edges.size} edges in the window")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    half = edges.size // 2
    early = half / (edges[half] - edges[0])
    late = (edges.size - 1 - half) / (edges[-1] - edges[half])
    if abs(late - early) > MAX_DRIFT * frequency:
        raise waveform.MeasurementError(f"frequency still drifting, {early:.6e} to {late:.6e} Hz")
    achieved = 1.0 / (frequency * step)
    if steps is not None and abs(achieved - steps) > 0.1 * steps:
        raise waveform.MeasurementError(f"{achieved:.0f} steps a cycle where {steps} were asked")
    return frequency


def point_frequency(path, item):
    data = spice.read_wrdata(path, ["outp", "outn"])
    try:
        steps = item["steps"] if item.get("checked", True) else None
        return window_frequency(data["time"], data["outp"], data["outn"], item["step"], steps)
    except waveform.MeasurementError as exc:
        raise waveform.MeasurementError(f"{path}: {exc}") from exc


def measure_point(item, folder, name, start=None, whole=False):
    # one ngspice run a point, since the groups change with the code; its frequency and cost
    log, folder = run_point(item, folder, name, start, whole)
    frequency = point_frequency(folder / "out.txt", item)
    cycles = (item.get("settle_cycles", SETTLE_CYCLES) + item.get("measure_cycles", MEASURE_CYCLES))
    return frequency, dict(spice.run_cost(log, cycles), devices=count_devices(spice.expanded(folder, name), None))


def measure(points, folder, name="tune", start=None):
    return [measure_point(item, folder, f"{name}{index}", start)[0] for index, item in enumerate(points)]


def fine_range_steps(top, bottom, band_step):
    # fine range of one band over its step to the neighbouring band
    if band_step <= 0 or top <= bottom:
        raise waveform.MeasurementError(f"tuning not monotonic: {top}, {bottom}, step {band_step}")
    return (top - bottom) / band_step


def band_step(frequencies, band):
    # the step below a band, or above the last one
    upper = band if band + 1 < BANDS else band - 1
    return frequencies[(upper, 0)] - frequencies[(upper + 1, 0)]


def worst_fine_range(frequencies, bands):
    # frequencies[(band, fine)] in Hz
    ratios = {band: fine_range_steps(frequencies[(band, 0)], frequencies[(band, FINE_UNITS)],
                                     band_step(frequencies, band)) for band in bands}
    worst = min(ratios, key=ratios.get)
    return ratios[worst], worst


def window_mean(time, value, start, stop):
    # time-weighted mean by trapezoids, since the simulator's steps are not even
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    keep = (time >= start) & (time <= stop)
    t, v = time[keep], value[keep]
    if t.size < 2 or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(v)):
        raise waveform.MeasurementError(f"no usable samples between {start:.4g} and {stop:.4g} s")
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2.0) / (t[-1] - t[0]))


def steady_start(time, vb_tail, common, window=WARM_WINDOW, drift=WARM_DRIFT):
    # the tail bias and tank common mode over the last window, once the tail bias has stopped moving
    end = float(time[-1])
    last = window_mean(time, vb_tail, end - window, end)
    before = window_mean(time, vb_tail, end - 2 * window, end - window)
    if abs(last - before) > drift:
        raise waveform.MeasurementError(f"tail bias still moving: {before:.4f} then {last:.4f} V")
    return {"vb_tail": last, "common": window_mean(time, common, end - window, end)}


def steady_swing(time, plus, minus, window=WARM_WINDOW):
    # differential amplitude, half the peak to peak of outp - outn over the last window
    time = np.asarray(time, dtype=float)
    difference = np.asarray(plus, dtype=float) - np.asarray(minus, dtype=float)
    keep = time >= time[-1] - window
    if np.count_nonzero(keep) < 2 or not np.all(np.isfinite(difference[keep])):
        raise waveform.MeasurementError("no usable tank samples in the last window")
    return 0.5 * float(difference[keep].max() - difference[keep].min())


def measure_warm(folder, band, units, step):
    # a long run at one code: the tail bias loop takes tens of nanoseconds to settle from its
    # operating point, and the frequency rises by about 0.7% as it does (tt)
    frequency = plan_frequency(band, units)
    kept = 2 * WARM_WINDOW * frequency
    item = dict(point(band, units, 1.0 / (step * frequency)), settle_cycles=WARM_STOP * frequency - kept,
                measure_cycles=kept)
    _, folder = run_point(item, folder, "warm")
    wave = spice.read_wrdata(folder / "out.txt", ["outp", "outn"])
    bias = spice.read_wrdata(folder / "bias.txt", ["vb_tail"])
    if not np.array_equal(bias["time"], wave["time"]):
        raise waveform.MeasurementError("the tail bias and the tank were written at different times")
    start = steady_start(wave["time"], bias["vb_tail"], (wave["outp"] + wave["outn"]) / 2.0)
    start["frequency"] = window_frequency(wave["time"], wave["outp"], wave["outn"], item["step"], item["steps"])
    start["swing"] = steady_swing(wave["time"], wave["outp"], wave["outn"])
    return start


def calibrate(folder, start):
    # band 16 at 50 steps a cycle; it places the step of every later point at this corner
    guess = plan_frequency(16, 128)
    for attempt in range(2):
        item = point(16, 128, 50, guess)
        item = dict(item, checked=False, settle_cycles=WARM_SETTLE_CYCLES)
        frequency = measure([item], Path(folder) / f"coarse{attempt}", "coarse", start)[0]
        if abs(frequency * item["step"] * 50 - 1) <= 0.1:
            break
        guess = frequency * (1 + (2 * np.pi / 50) ** 2 / 12)
    else:
        raise waveform.MeasurementError(f"band 16 at {frequency:.4e} Hz still misses its step")
    return frequency, frequency * (1 + (2 * np.pi / 50) ** 2 / 12) / plan_frequency(16, 128)


def figures(frequencies, one_unit, coarse, fine):
    # frequencies[(band, fine)] at 200 steps a cycle, one_unit at band 0 fine 1 on the same step
    unit_step = frequencies[(0, 0)] - one_unit
    if unit_step <= 0:
        raise waveform.MeasurementError(f"one unit moved band 0 by {unit_step:.0f} Hz")
    fine_range, worst_band = worst_fine_range(frequencies, CHECKED_BANDS)
    # the band step at each checked band, the bank's own figure for the datasheet
    steps = {f"band{band}_step_mhz": band_step(frequencies, band) / 1e6 for band in CHECKED_BANDS}
    return {
        "f_low_ghz": frequencies[(BANDS - 1, FINE_UNITS)] / 1e9,
        "f_high_ghz": frequencies[(0, 0)] / 1e9,
        "fine_range_steps": fine_range,
        "fine_range_band": worst_band,
        "fine_step_khz": unit_step / 1e3,
        "band16_f50_ghz": coarse / 1e9,
        "band16_f200_ghz": frequencies[(16, 128)] / 1e9,
        "band16_f400_ghz": fine / 1e9,
        **steps,
    }


def main():
    folder = spice.workdir("/tmp/dco_tune")

    # every point starts from the running oscillator's tail bias, common mode and coil current
    start = measure_warm(folder / "warm", *WARM_CODES, WARM_STEP)
    print(f"warm_vb_tail_v = {start['vb_tail']:.4f}")
    print(f"warm_common_v = {start['common']:.4f}")
    print(f"warm_swing_v = {start['swing']:.4f}", flush=True)
    coarse, scale = calibrate(folder, start)

    codes = [(0, 0), (16, 128)]
    for band in CHECKED_BANDS:
        upper = band if band + 1 < BANDS else band - 1
        codes += [(band, 0), (band, FINE_UNITS), (upper, 0), (upper + 1, 0)]
    codes = list(dict.fromkeys(codes))
    points = [point(band, fine, 200, scale * plan_frequency(band, fine)) for band, fine in codes]
    points.append(dict(points[0], fine=1))
    points.append(point(16, 128, 400, scale * plan_frequency(16, 128)))
    points = [dict(item, settle_cycles=WARM_SETTLE_CYCLES) for item in points]
    runs = [measure_point(item, folder / "tune", f"tune{index}", start) for index, item in enumerate(points)]
    results = [frequency for frequency, _ in runs]

    frequencies = dict(zip(codes, results))
    for name, value in figures(frequencies, results[-2], coarse, results[-1]).items():
        print(f"{name} = {value:.6g}")

    # the same point with the whole bank, against its groups
    index = codes.index(WHOLE_CODES)
    group_cost = runs[index][1]
    whole, whole_cost = measure_point(points[index], folder / "whole", "whole", start, whole=True)
    spice.print_cost("group_point", group_cost, group_cost["devices"], "dco_cycle")
    spice.print_cost("whole_point", whole_cost, whole_cost["devices"], "dco_cycle")
    error = frequencies[WHOLE_CODES] / whole - 1.0
    print(f"whole_bank_ghz = {whole / 1e9:.6f}")
    print(f"group_error_ppm = {error * 1e6:.1f}")
    if abs(error) > GROUP_AGREEMENT:
        raise waveform.MeasurementError(f"the grouped bank reads {error * 1e6:.0f} ppm from the whole bank")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.MeasurementError, OSError, KeyError) as exc:
        print(f"dco_tune: {exc}", file=sys.stderr)
        sys.exit(1)
    finally:
        spice.print_core_minutes()
