import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import dco_tune  # noqa: E402
import fit  # noqa: E402
import loop  # noqa: E402
import run_model  # noqa: E402
from meas import spectrum, spice  # noqa: E402
from meas.netlist import count_devices  # noqa: E402
from meas.waveform import MeasurementError  # noqa: E402

CELLS = ["coil", "dco_core", "band_bank", "varactor_unit", "varactor_group", "dco_buffer", "bias", "decap"]
UNITS = 255
DIVISION = 32

# reference periods before the record and in it; sixteen put the sidebands sixteen bins from the carrier
SETTLE_PERIODS = 1
RECORD_PERIODS = 16
STEP = fit.LOOP_STEP

# the plotted span either side of the carrier, and points a bin
PLOT_SPAN = 200e6
PLOT_DENSITY = 4


def locked_codes(log, periods):
    # band, thermometer level and dither bit of the model's last periods, every one of them in lock
    lock = np.asarray(log["lock"], dtype=int)
    if lock.size < periods or not np.all(lock[-periods:] == 1):
        raise MeasurementError(f"the model's last {periods} periods are not all in lock")
    band = np.asarray(log["band"][-periods:], dtype=int)
    level = np.asarray(log["fine_count"][-periods:], dtype=int)
    dither = np.asarray(log["sd"][-periods:], dtype=int)
    if np.any(band != band[0]):
        raise MeasurementError(f"the band moves in lock, from {band.min()} to {band.max()}")
    if level.min() < 0 or level.max() > UNITS or not set(dither) <= {0, 1}:
        raise MeasurementError("the model's fine codes lie outside the bank")
    return int(band[0]), level, dither


def ramp(states, times, vdd, edge):
    # a logic output: its first state, then a ramp of one bridge edge at each change
    states = np.asarray(states, dtype=int)
    points = [(0.0, states[0])]
    for k in range(1, states.size):
        if states[k] != states[k - 1]:
            points += [(times[k], states[k - 1]), (times[k] + edge, states[k])]
    if len(points) == 1:
        return f"dc {states[0] * vdd:.4g}"
    return "pwl(" + " ".join(f"{at:.6e} {state * vdd:.4g}" for at, state in points) + ")"


def code_sources(band, level, dither, reference, vdd):
    # Each logic output as the loop deck's bridges leave it, a 40 ps ramp behind 100 ohm into the wire's
    # 10 fF. A PWL source makes the ramp without event-driven devices, which would hold trtol at 1.
    times = np.arange(level.size) * reference + loop.LOGIC_DELAY
    low, high = int(level.min()), int(level.max())
    lines = []

    def driven(node, wave):
        lines.extend([f"v{node} {node}_drive 0 {wave}",
                      f"rdrive_{node} {node}_drive {node} {fit.BRIDGE_OHMS}",
                      f"cwire_{node} {node} 0 {loop.LOGIC_WIRE * 1e15:.0f}f"])

    for bit in range(5):
        driven(f"band{bit}", f"dc {vdd if (band >> bit) & 1 else 0:.4g}")
    for unit in range(low, high):
        driven(f"fine{unit}", ramp(level > unit, times, vdd, fit.BRIDGE_EDGE))
    driven("sd", ramp(dither, times, vdd, fit.BRIDGE_EDGE))

    # the static units are groups inside the bank, so their own control nodes only need a level
    lines.append(f"vfine_static fine_static 0 dc {vdd:.4g}")
    lines += [f"rfine{unit} {'fine_static' if unit < low else '0'} fine{unit} 1k"
              for unit in range(UNITS) if not low <= unit < high]
    return "\n".join(lines) + "\n"


def bench_reference(start, values, band, warm_level, mean_code):
    # Thirty-two periods of the oscillator at the record's mean code, from the warm run and the fitted
    # gain. Timed from it, the code edges meet the tank at one phase period after period, as in lock,
    # while the transistor tank runs some hundred ppm from the fitted model.
    frequency = start["frequency"] - values["k_fine"][band] * (mean_code - warm_level)
    if not frequency > 0:
        raise MeasurementError(f"no oscillator frequency at mean code {mean_code:.2f}")
    return DIVISION / frequency


def spur_run(folder, band, level, dither, start, reference, vdd):
    low, high = int(level.min()), int(level.max())
    record = SETTLE_PERIODS * reference
    stop = (SETTLE_PERIODS + RECORD_PERIODS) * reference
    timing = spice.control_values({"step": f"{STEP:.6e}", "stop": f"{stop:.6e}", "record": f"{record:.6e}"})
    files = {"levels.sp": dco_tune.levels(low, range(low, high)),
             "start.sp": f".ic {dco_tune.start_conditions(start)}\n" + timing,
             "codes.sp": code_sources(band, level, dither, reference, vdd)}
    folder = Path(folder)
    log = spice.run_deck("spur.sp", folder, "spur", CELLS, files)
    devices = count_devices(spice.expanded(folder, "spur"), None)
    return log, devices, record, stop


def record_of(folder, record, stop, reference):
    # the differential output over the record, which must span its whole reference periods
    time, value = spectrum.read_differential(Path(folder) / "spur.txt")
    if abs(time[0] - record) > STEP or abs(time[-1] - stop) > STEP:
        raise MeasurementError(f"the record runs from {time[0]:.4e} to {time[-1]:.4e} s, "
                               f"not over {RECORD_PERIODS} periods of {reference:.6e} s")
    return time, value


def tail_drift(folder, record, reference):
    # tail bias over the record's first period against its last
    bias = spice.read_wrdata(Path(folder) / "bias.txt", ["vb_tail"])
    end = bias["time"][-1]
    first = dco_tune.window_mean(bias["time"], bias["vb_tail"], record, record + reference)
    last = dco_tune.window_mean(bias["time"], bias["vb_tail"], end - reference, end)
    return last - first


def write_spectrum(path, time, value, found, reference):
    # the lines about the carrier against it, a quarter bin apart, for the datasheet's plot
    bin_width = 1.0 / (time[-1] - time[0])
    offsets = np.arange(-PLOT_SPAN, PLOT_SPAN + bin_width / 2, bin_width / PLOT_DENSITY)
    size = np.array([abs(spectrum.line(time, value, found["carrier_hz"] + at)) for at in offsets])
    relative = 20 * np.log10(np.maximum(size / found["carrier"], 1e-12))
    np.savetxt(path, np.column_stack([offsets / 1e6, relative]), fmt="%.4f",
               header=f"offset_mhz dbc; carrier {found['carrier_hz']:.6e} Hz, reference {1 / reference:.6e} Hz, "
                      f"Blackman-Harris over {RECORD_PERIODS} reference periods")


def main():
    folder = spice.workdir(ROOT / "build" / "spur")
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.corner()["vdd"]

    # the model at this corner, fitted from its blocks, run from reset to lock
    tuning, delays, tdc, fit_start, costs = fit.fit_blocks(folder / "fit", workers=1)
    fit.print_costs(costs)
    values = fit.write_params(folder / "params.txt", tuning, delays, tdc)
    fit.print_warm(values, fit_start)
    presets = run_model.run_reset(folder / "params.txt", folder / "model")
    if not presets["locked"]:
        print("spur: the model did not lock from reset, so there is no locked code sequence", file=sys.stderr)
        return 1
    print(f"preset_band = {presets['band']}")
    print(f"preset_fine_word = {presets['fine_word']}")

    # the last periods in lock, the first of them before the record
    band, level, dither = locked_codes(presets["log"], SETTLE_PERIODS + RECORD_PERIODS)
    kept = slice(SETTLE_PERIODS, None)
    mean_code = float(np.mean(level[kept] + dither[kept]))
    print(f"code_band = {band}")
    print(f"code_level_low = {level.min()}")
    print(f"code_level_high = {level.max()}")
    print(f"code_mean_units = {mean_code:.3f}")
    print(f"code_level_changes = {np.count_nonzero(np.diff(level))}")
    print(f"code_dither_changes = {np.count_nonzero(np.diff(dither))}", flush=True)

    # a warm run at the record's codes, then the record from its operating point
    warm_level = int(round(mean_code))
    start = dco_tune.measure_warm(folder / "warm", band, warm_level, STEP)
    warm_log = (folder / "warm" / "warm" / "warm.log").read_text()
    warm_cost = spice.run_cost(warm_log, dco_tune.WARM_STOP * start["frequency"])
    warm_devices = count_devices(spice.expanded(folder / "warm" / "warm", "warm"), None)
    spice.print_cost("code_warm", warm_cost, warm_devices, "dco_cycle")
    print(f"code_warm_ghz = {start['frequency'] / 1e9:.6f}")
    print(f"code_warm_swing_v = {start['swing']:.4f}")
    reference = bench_reference(start, values, band, warm_level, mean_code)
    print(f"reference_ns = {reference * 1e9:.6f}", flush=True)

    log, devices, record, stop = spur_run(folder / "spur", band, level, dither, start, reference, vdd)
    time, value = record_of(folder / "spur", record, stop, reference)
    found = spectrum.sidebands(time, value, 1.0 / reference)
    spice.print_cost("spur", spice.run_cost(log, stop * found["carrier_hz"]), devices, "dco_cycle")
    print(f"tail_drift_mv = {tail_drift(folder / 'spur', record, reference) * 1e3:.2f}")
    write_spectrum(folder / "spectrum.txt", time, value, found, reference)

    print(f"record_periods = {RECORD_PERIODS}")
    print(f"carrier_ghz = {found['carrier_hz'] / 1e9:.6f}")
    print(f"carrier_amplitude_v = {found['carrier']:.4f}")
    print(f"lower_dbc = {found['lower_dbc']:.2f}")
    print(f"upper_dbc = {found['upper_dbc']:.2f}")
    print(f"ref_spur_dbc = {found['spur_dbc']:.2f}", flush=True)

    # the same record with every code held at the first period's, whose sidebands are the bench's own floor
    held_level, held_dither = np.full_like(level, level[0]), np.full_like(dither, dither[0])
    held_log, held_devices, _, _ = spur_run(folder / "held", band, held_level, held_dither, start, reference, vdd)
    floor = spectrum.sidebands(*record_of(folder / "held", record, stop, reference), 1.0 / reference)
    spice.print_cost("held", spice.run_cost(held_log, stop * floor["carrier_hz"]), held_devices, "dco_cycle")
    print(f"held_carrier_ghz = {floor['carrier_hz'] / 1e9:.6f}")
    print(f"floor_dbc = {floor['spur_dbc']:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasurementError, run_model.ModelError, OSError) as exc:
        print(f"spur: {exc}", file=sys.stderr)
        sys.exit(1)
    finally:
        spice.print_core_minutes()
