import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.netlist import count_devices
from meas.spice import (SimulationError, control_values, corner, expanded, measured, print_core_minutes, print_cost,
                        read_wrdata, run_cost, run_deck, workdir)
from meas.waveform import MeasurementError, crossings

CODES = 40
PERIOD = 8e-9
HIGH = 4e-9
EDGE = 50e-12
FIRST = 2e-9
DCO_PERIOD = 250e-12
HOLD = 0.5e-9
COLUMNS = ["refb", "divr", "divr2", "code", "midway"]

# start-to-stop delays of the sweep, past saturation for a 21 ps step
# They are set at the sources. The drivers shift them by a few picoseconds, so the transfer
# reads each delay back between the edges at the pins.
SWEEP = np.arange(-35e-12, 900e-12, 35e-12)

# Each corner of the limits runs the 35 ps points that reach its two saturated ends and no further.
# The first transition lies just below zero delay at every corner, and the last near 330 ps at fast,
# 440 to 510 ps at typical under mismatch and 650 ps at slow. The typical corner runs only the mismatch samples, which
# judge the step alone, so it also leaves out the middle of the range, where every code is linear. A
# sample or corner whose end falls outside its points has no saturated code at that end and fails.
# Any other corner, such as a crossing, runs the whole sweep.
SWEEP_PS = np.round(SWEEP * 1e12)
# read at the pins, neighbouring points lie 35 ps apart within a few picoseconds
WIDEST_PS = 45.0
CORNER_SWEEPS = {
    "fast": SWEEP[SWEEP_PS <= 420],
    "slow": SWEEP[SWEEP_PS <= 770],
    "tt": SWEEP[(SWEEP_PS <= 35) | ((SWEEP_PS >= 315) & (SWEEP_PS <= 595))],
}


# The 35 ps points place each end of the linear range only to within 35 ps, and the step to 0.9 ps. A
# second run splits the bracket of source delays around each end into seven, which places the ends to
# within 5 ps and the step to 0.13 ps. Its points, read back at the pins, lie 5 ps apart within a
# picosecond or two.
FINE_POINTS = 6
FINE_WIDEST_PS = 8.0


def corner_sweep(name):
    return CORNER_SWEEPS.get(name, SWEEP)


def fine_sweep(delay, code, codes=CODES, points=FINE_POINTS):
    """Delays that split the bracket around each end of the linear range.

    delay and code are a first sweep's source delays and codes. The first
    end lies between the last point with code 0 and the point after it, the
    last end between the first point at codes and the point before it; each
    bracket gets points evenly spaced strictly inside it.
    """
    delay = np.asarray(delay, dtype=float)
    code = np.asarray(code, dtype=float)
    if delay.ndim != 1 or delay.shape != code.shape or delay.size < 3:
        raise MeasurementError("delay and code must be equal 1-d arrays of three points or more")
    if not np.all(np.isfinite(delay)) or not np.all(np.isfinite(code)):
        raise MeasurementError("non-finite delay or code")
    order = np.argsort(delay)
    delay, code = delay[order], code[order]
    if np.any(np.diff(delay) <= 0):
        raise MeasurementError("repeated delay in the sweep")
    low = np.nonzero(code == 0)[0]
    high = np.nonzero(code == codes)[0]
    if low.size == 0 or high.size == 0:
        raise MeasurementError("the sweep does not reach both ends of the code range")
    last_low, first_high = low[-1], high[0]
    if first_high <= last_low + 1:
        raise MeasurementError("no linear range between the saturated ends")
    split = np.arange(1, points + 1) / (points + 1)
    return np.concatenate([below + (above - below) * split
                           for below, above in ((delay[last_low], delay[last_low + 1]),
                                                (delay[first_high - 1], delay[first_high]))])


def transfer(delay_ps, code, codes=CODES, widest_ps=None):
    """Mean step and linear span from a swept thermometer code.

    The span runs from the first code transition (0 to 1) to the last
    (codes - 1 to codes), each placed midway between the two sweep points
    either side of it, so it holds codes - 1 steps. With widest_ps, the two
    points either side of each end must lie at most that far apart.
    """
    delay = np.asarray(delay_ps, dtype=float)
    code = np.asarray(code, dtype=float)
    if delay.ndim != 1 or delay.shape != code.shape or delay.size < 3:
        raise MeasurementError("delay and code must be equal 1-d arrays of three points or more")
    if not np.all(np.isfinite(delay)) or not np.all(np.isfinite(code)):
        raise MeasurementError("non-finite delay or code")
    if np.any(code != np.round(code)) or code.min() < 0 or code.max() > codes:
        raise MeasurementError(f"codes must be whole numbers from 0 to {codes}")
    order = np.argsort(delay)
    delay, code = delay[order], code[order]
    if np.any(np.diff(delay) <= 0):
        raise MeasurementError("repeated delay in the sweep")

    low = np.nonzero(code == 0)[0]
    high = np.nonzero(code == codes)[0]
    if low.size == 0 or high.size == 0:
        raise MeasurementError("the sweep does not reach both ends of the code range")
    last_low, first_high = low[-1], high[0]
    if first_high <= last_low + 1:
        raise MeasurementError("no linear range between the saturated ends")
    if widest_ps is not None:
        for name, below in (("first", last_low), ("last", first_high - 1)):
            if delay[below + 1] - delay[below] > widest_ps:
                raise MeasurementError(f"the {name} transition lies in a gap of the sweep, "
                                       f"{delay[below]:.0f} to {delay[below + 1]:.0f} ps")
    begin = 0.5 * (delay[last_low] + delay[last_low + 1])
    end = 0.5 * (delay[first_high - 1] + delay[first_high])
    span = end - begin
    return span / (codes - 1), span


def conversions(time, code, midway, starts, window, hold=HOLD):
    """Code and settling time of each conversion.

    code counts the bits above vdd/2 and midway those between 20% and 80%
    of vdd. The code is taken hold seconds after the next start, before the
    next capture; q has settled once no bit is midway and the count equals
    that code.
    """
    time = np.asarray(time, dtype=float)
    code = np.asarray(code, dtype=float)
    midway = np.asarray(midway, dtype=float)
    if time.ndim != 1 or time.shape != code.shape or time.shape != midway.shape:
        raise MeasurementError("time, code and midway must be equal 1-d arrays")
    if not (np.all(np.isfinite(code)) and np.all(np.isfinite(midway))):
        raise MeasurementError("non-finite code or midway count")
    results = []
    for start in starts:
        stop = start + window + hold
        inside = (time >= start) & (time <= stop)
        if stop > time[-1] or np.count_nonzero(inside) < 2:
            raise MeasurementError(f"conversion at {start:.4g} s runs past the waveform")
        last = np.nonzero(time <= stop)[0][-1]
        if midway[last] > 0:
            raise MeasurementError(f"q not settled {window + hold:.3g} s after the start at {start:.4g} s")
        final = code[last]
        unsettled = inside & ((midway > 0) | (code != final))
        settle = time[unsettled].max() if np.any(unsettled) else start
        results.append((int(final), settle - start))
    return results


def transition_times(time, value, vdd, edge="rise"):
    """20-80% time of each rising or falling edge, paired through its vdd/2 crossing."""
    if not vdd > 0:
        raise MeasurementError(f"supply {vdd} V is not positive")
    middle = crossings(time, value, 0.5 * vdd, edge)
    if middle.size == 0:
        raise MeasurementError(f"no {edge} edge in the waveform")
    first, last = (0.2 * vdd, 0.8 * vdd) if edge == "rise" else (0.8 * vdd, 0.2 * vdd)
    begins = crossings(time, value, first, edge)
    ends = crossings(time, value, last, edge)
    bounds = np.concatenate(([-np.inf], middle, [np.inf]))
    times = []
    for n, at in enumerate(middle):
        begin = begins[(begins <= at) & (begins > bounds[n])]
        end = ends[(ends >= at) & (ends < bounds[n + 2])]
        if begin.size == 0 or end.size == 0:
            raise MeasurementError(f"the {edge} edge at {at:.4g} s does not swing from 20% to 80% of vdd")
        times.append(end[0] - begin[-1])
    return np.array(times)


def latest_capture(results):
    if not results:
        raise MeasurementError("no conversion to judge")
    return max(settle for _, settle in results)


def schedule(sweep=SWEEP, checks=True):
    # conversion plan: (mode, start-to-stop delay, name); the fine run has no saturation or calibration checks
    plan = [("00", 100e-12, "warm")]
    if checks:
        plan += [("00", -3.5e-9, "early"), ("00", 3.5e-9, "late")]
    plan += [("00", float(d), "sweep") for d in sweep]
    if checks:
        plan += [("01", 100e-12, "zero"), ("10", 100e-12, "period")]
    return plan


def pulse_train(rises):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + EDGE, 1.0), (rise + HIGH, 1.0), (rise + HIGH + EDGE, 0.0)]
    return " ".join(f"{t:.6e} {{{v}*vdd}}" for t, v in points)


def select_train(plan, bit):
    points = [(0.0, int(plan[0][0][bit]))]
    for n, (mode, _, _) in enumerate(plan[1:], start=1):
        change = FIRST + n * PERIOD - 2e-9
        level = int(mode[bit])
        if level != points[-1][1]:
            points += [(change, points[-1][1]), (change + EDGE, level)]
    return " ".join(f"{t:.6e} {{{v}*vdd}}" for t, v in points)


def edge_sources(plan):
    # reference and stop sources, and the run's length
    ref_in = [FIRST + n * PERIOD for n in range(len(plan))]
    r1 = [r + d for r, (_, d, _) in zip(ref_in, plan)]
    r0 = [d + DCO_PERIOD for d in r1]
    stop = ref_in[-1] + PERIOD + 1e-9
    sources = "\n".join([
        f"vref ref_in 0 pwl({pulse_train(ref_in)})",
        f"vr1 r1 0 pwl({pulse_train(r1)})",
        f"vr0 r0 0 pwl({pulse_train(r0)})",
    ]) + "\n"
    return sources + control_values({"idd_from": f"{ref_in[2]:.6e}", "stop": f"{stop:.6e}"})


def select_sources(plan):
    return (f"vcal1 cal1_source 0 pwl({select_train(plan, 0)})\n"
            f"vcal0 cal0_source 0 pwl({select_train(plan, 1)})\n")


def convert(plan, folder, name):
    # one run of the deck through a conversion plan: its log, waveform, edges and conversion results
    log = run_deck("tdc.sp", folder, "tdc", ["tdc"], {"edges.sp": edge_sources(plan), "selects.sp": select_sources(plan)})
    print_cost(name, run_cost(log, len(plan)), count_devices(expanded(folder, "tdc"), None), "reference_period")
    wave = read_wrdata(folder / "tdc.txt", COLUMNS)
    time = wave["time"]
    edges = {edge: crossings(time, wave[edge], corner()["vdd"] / 2, "rise") for edge in ("refb", "divr", "divr2")}
    for edge, found in edges.items():
        if found.size != len(plan):
            raise MeasurementError(f"{found.size} {edge} edges for {len(plan)} conversions in the {name} run")
    starts = [edges["refb"][n] if mode == "00" else edges["divr"][n] for n, (mode, _, _) in enumerate(plan)]
    return log, wave, edges, conversions(time, wave["code"], wave["midway"], starts, PERIOD)


def swept(plan, edges, results):
    # each sweep point's source delay, its delay read back at the pins (ps) and its code
    sweep = [n for n, (_, _, name) in enumerate(plan) if name == "sweep"]
    source = np.array([plan[n][1] for n in sweep])
    delay = np.array([edges["divr"][n] - edges["refb"][n] for n in sweep]) * 1e12
    return source, delay, np.array([results[n][0] for n in sweep])


def main():
    folder = workdir("/tmp/tdc_bench")
    plan = schedule(corner_sweep(corner()["name"]))
    log, wave, edges, results = convert(plan, folder, "tdc")
    vdd = corner()["vdd"]
    time = wave["time"]

    kept = [n for n, (_, _, name) in enumerate(plan) if name != "warm"]
    source, coarse_delay, coarse_code = swept(plan, edges, results)
    coarse_step, coarse_span = transfer(coarse_delay, coarse_code, widest_ps=WIDEST_PS)
    fine_plan = schedule(fine_sweep(source, coarse_code), checks=False)
    _, _, fine_edges, fine_results = convert(fine_plan, folder / "fine", "tdc_fine")
    _, fine_delay, fine_code = swept(fine_plan, fine_edges, fine_results)
    delay = np.concatenate([coarse_delay, fine_delay])
    code = np.concatenate([coarse_code, fine_code])
    step, span = transfer(delay, code, widest_ps=FINE_WIDEST_PS)

    wrong = sum(results[n][0] != {"early": 0, "late": CODES}[plan[n][2]]
                for n in kept if plan[n][2] in ("early", "late"))
    backwards = int(np.count_nonzero(np.diff(code[np.argsort(delay)]) < 0))
    zero = [results[n][0] for n in kept if plan[n][2] == "zero"]
    period = [results[n][0] for n in kept if plan[n][2] == "period"]
    capture = latest_capture([results[n] for n in kept] + fine_results[1:])
    idd = -measured(log, "idd")
    if idd <= 0:
        raise MeasurementError(f"supply current {idd:.3g} A has the wrong sign")
    slopes = {f"{name}_{edge}": transition_times(time, wave[name], vdd, edge)
              for name in ("refb", "divr") for edge in ("rise", "fall")}

    print(f"step_ps = {step:.3f}")
    print(f"range_ps = {span:.2f}")
    print(f"coarse_step_ps = {coarse_step:.3f}")
    print(f"coarse_range_ps = {coarse_span:.2f}")
    print(f"zero_code = {np.mean(zero):.2f}")
    print(f"period_code = {np.mean(period):.2f}")
    print(f"capture_ns = {capture * 1e9:.3f}")
    print(f"idd_ma = {idd * 1e3:.4f}")
    print(f"saturation_errors = {wrong}")
    print(f"backward_steps = {backwards}")
    for name, times in slopes.items():
        print(f"{name}_ps = {np.mean(times) * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as exc:
        print(f"tdc: {exc}", file=sys.stderr)
        sys.exit(1)
    finally:
        print_core_minutes()
