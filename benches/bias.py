import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.spice import (SimulationError, control_values, parameters, print_core_minutes, read_wrdata, run_deck,
                        workdir)
from meas.waveform import MeasurementError, crossings

# the dco_start limit, since por must also outlast the oscillator's start-up
POR_MARGIN = 200e-9
CELLS = ["bias", "dco_core", "coil"]
COLUMNS = ["vdd", "iref", "vb_tail", "por", "ibias", "icore"]
# a tenth of the 26 uA that the beta multiplier is sized for; its zero-current state leaks nanoamps
STARTED = 2.6e-6

# Supply ramps. The 1 ms ramp moves 1.2 mV a microsecond, so 100 ns steps follow it, and its final values
# are read over 4 us after the ramp, where the steps are still 100 ns at most.
RAMPS = {
    "10us": {"ramp": 10e-6, "after": 6e-6, "step": 2e-9, "maxstep": 5e-9, "window": 0.5e-6},
    "1ms": {"ramp": 1e-3, "after": 8e-6, "step": 20e-9, "maxstep": 100e-9, "window": 4e-6},
}
START_RAMP = "10us"


def settled(time, value, window=0.5e-6):
    # mean over the last window, which must be quiet
    tail = value[time >= time[-1] - window]
    if tail.size < 10:
        raise MeasurementError("too few samples to judge the final value")
    mean = float(np.mean(tail))
    if np.ptp(tail) > 0.02 * abs(mean) + 1e-9:
        raise MeasurementError(f"not settled: {np.ptp(tail):.3g} of swing on {mean:.3g}")
    return mean


def reach_time(time, current, final):
    # the last entry into the band above 90% of the final current
    if final <= 0:
        raise MeasurementError("no bias current at the end of the run")
    edges = crossings(time, current, 0.9 * final, "rise")
    if edges.size == 0:
        if current[0] >= 0.9 * final:
            return time[0]
        raise MeasurementError("bias current never reaches 90% of its final value")
    return edges[-1]


def start_delay(time, current, begin, window=0.5e-6):
    # from begin to the last entry above 90% of the final current, and that entry's time; a bias still
    # in its zero-current state has no entry and reads as the whole run after begin, a lower bound
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.size < 2 or time.shape != current.shape:
        raise MeasurementError("no current waveform to judge the start")
    tail = current[time >= time[-1] - window]
    if tail.size >= 10 and np.all(np.isfinite(tail)) and np.max(np.abs(tail)) < STARTED:
        return float(time[-1]) - begin, None
    reached = reach_time(time, current, settled(time, current, window))
    return max(0.0, reached - begin), reached


def por_release(time, por, supply):
    # por must follow the supply up during the ramp and then fall exactly once
    level = por - 0.5 * supply
    up = supply > 0.3
    if not np.any(level[up] > 0):
        raise MeasurementError("por never high during the ramp")
    falls = crossings(time[up], level[up], 0.0, "fall")
    rises = crossings(time[up], level[up], 0.0, "rise")
    if falls.size != 1 or np.any(rises > falls[0]):
        raise MeasurementError(f"por falls {falls.size} times and rises {rises.size} times")
    if por[-1] > 0.1 * supply[-1]:
        raise MeasurementError("por still up at the end")
    return falls[0]


def por_margin(time, current, final, por, supply):
    # from iref's 90% time to por's fall, positive when por falls later
    return por_release(time, por, supply) - reach_time(time, current, final)


def por_state(time, current, final, por, supply):
    # time, supply and bias current when por falls, the current also as a share of its final value
    if np.shape(current) != np.shape(time) or not np.all(np.isfinite(current)):
        raise MeasurementError("no finite current waveform beside por")
    moment = por_release(time, por, supply)
    level = float(np.interp(moment, time, current))
    return {"time": moment, "vdd": float(np.interp(moment, time, supply)), "current": level,
            "share": level / final}


def check_margin(margin, case):
    if margin < 0:
        raise MeasurementError(f"{case}: por falls {-margin * 1e9:.0f} ns before iref reaches 90%")
    if margin < POR_MARGIN:
        raise MeasurementError(f"{case}: por falls only {margin * 1e9:.0f} ns after iref reaches 90%, "
                               f"under {POR_MARGIN * 1e9:.0f} ns")


def run_ramp(folder, name, timing):
    ramp = timing["ramp"]
    files = {"timing.sp": parameters({"ramp": f"{ramp:.6e}"}) + control_values({
        "step": f"{timing['step']:.6e}", "stop": f"{ramp + timing['after']:.6e}",
        "maxstep": f"{timing['maxstep']:.6e}"})}
    run_deck("bias_ramp.sp", folder / name, "ramp", CELLS, files)
    return read_wrdata(folder / name / "ramp.txt", COLUMNS)


def ramp_figures(name, wave, timing):
    # figures of one ramp, printed before any of them is judged
    time, iref, supply, por = wave["time"], wave["iref"], wave["vdd"], wave["por"]
    final = settled(time, iref, timing["window"])
    reached = reach_time(time, iref, final)
    state = por_state(time, iref, final, por, supply)
    margin = state["time"] - reached
    print(f"ramp_{name}_iref90_vdd_v = {float(np.interp(reached, time, supply)):.3f}")
    print(f"ramp_{name}_por_vdd_v = {state['vdd']:.3f}")
    print(f"ramp_{name}_por_iref_ua = {state['current'] * 1e6:.2f}")
    print(f"ramp_{name}_por_iref_pct = {state['share'] * 100:.1f}")
    print(f"ramp_{name}_por_after_ramp_ns = {(state['time'] - timing['ramp']) * 1e9:.1f}")
    print(f"ramp_{name}_por_margin_ns = {margin * 1e9:.1f}", flush=True)
    return margin


def main():
    folder = workdir("/tmp/bias_bench")
    folder.mkdir(parents=True, exist_ok=True)

    waves = {name: run_ramp(folder, name, timing) for name, timing in RAMPS.items()}
    wave = waves[START_RAMP]
    time, iref = wave["time"], wave["iref"]
    start, reached = start_delay(time, iref, RAMPS[START_RAMP]["ramp"])

    run_deck("bias_restart.sp", folder / "restart", "restart", CELLS)
    again = read_wrdata(folder / "restart" / "restart.txt", COLUMNS)
    restart, restarted = start_delay(again["time"], again["iref"], 0.0)

    # start_ns is zero when the current is already within 10% at the end of the ramp
    print(f"start_ns = {start * 1e9:.1f}")
    print(f"restart_ns = {restart * 1e9:.1f}", flush=True)

    # a bias left in its zero-current state fails its row on these figures, and has no others
    for case, moment in (("ramp", reached), ("restart", restarted)):
        if moment is None:
            print(f"bias: the {case} run's iref stays under {STARTED * 1e6:.1f} uA", file=sys.stderr)
    if reached is None:
        return

    final = settled(time, iref)
    vdd = wave["vdd"][-1]
    print(f"ibias_ua = {final * 1e6:.2f}")
    print(f"vb_tail_v = {settled(time, wave['vb_tail']):.4f}")
    print(f"tail_ma = {settled(time, wave['icore']) * 1e3:.3f}")
    print(f"power_mw = {settled(time, wave['ibias']) * vdd * 1e3:.4f}", flush=True)
    margins = {f"ramp_{name}": ramp_figures(name, waves[name], RAMPS[name]) for name in RAMPS}
    if restarted is not None:
        final_again = settled(again["time"], again["iref"])
        margins["restart"] = por_margin(again["time"], again["iref"], final_again, again["por"], again["vdd"])
        print(f"restart_por_ns = {por_release(again['time'], again['por'], again['vdd']) * 1e9:.1f}")
        print(f"restart_por_margin_ns = {margins['restart'] * 1e9:.1f}", flush=True)
        if abs(final_again - final) > 0.05 * final:
            raise MeasurementError(f"restart settles at {final_again:.3g} A against {final:.3g} A")
    for case, margin in margins.items():
        check_margin(margin, case)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"bias: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print_core_minutes()
