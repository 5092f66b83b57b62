import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from dco_tune import window_mean  # noqa: E402
from meas.pulses import pulse_widths, shortest_pulse
from meas.spice import (SimulationError, control_values, corner, parameters, print_core_minutes, read_wrdata, run_deck,
                        workdir)
from meas.waveform import MeasurementError, crossings

PERIOD = 250e-12
EDGE = 50e-12
COLUMNS = ["clk_p", "clk_n", "vdd", "igate", "por"]

# rst_n sweep step: 10 ps keeps the bench under 8 minutes a corner on one core;
# OUTBUF_RESET_STEP_PS=2 gives the 2 ps sweep, about five times longer
RESET_STEP = float(os.environ.get("OUTBUF_RESET_STEP_PS", "10")) * 1e-12

# The ramp cases run the clock through the supply ramp and the first part of por's hold, by then
# por has cleared the gate whatever state its latches powered up in. Nothing moves in the gate
# while por holds it, so the rest of the hold, 1.4 to 3.4 us, runs with the clock stopped, and a
# clocked release run restarts the bias block just before por's fall with rst_n and gate_en after it.
RAMP_TIME = 50e-9
RAMP_HOLD = 60e-9
QUIET = 40e-9
RELEASE_LEAD = 10e-9
# The restarted bias block lets por fall later than the lead, 22.3 ns in at slow and -40 C (schematic),
# so rst_n rises at 60 ns, past that fall, and gate_en 10 ns after rst_n.
RELEASE_RESET = 60e-9
ENABLE_AFTER = 10e-9
# the stopped run ends by this time, past por's latest fall, at 1 ns steps at most
WAIT_STOP = 8e-6
WAIT_STEP = 1e-9

# The buffer is ac-coupled through 50 kohm and 120 fF, a 6 ns time constant, and the tank's sines start
# at full swing at t=0, so the buffer's duty settles over the first 8 ns: clk's high phase read 130 ps
# from 3 to 5 ns against 124.5 ps from 15 ns on at slow and -40 C (hand run of the enable case,
# 2026-12-24, schematic), and a gate that opened in that time gave first pulses of 97 ps low. The chip's
# gate opens only after lock, microseconds after the tank starts, so each phase case holds its controls
# for this long before its first event. Each case is judged from 1.5 ns, the warm-up included.
WARM = 12e-9

# maximum steps: the phase sweeps keep 2 ps, since a runt pulse at slow and -40 C
# moves by 5% of a period at 5 ps; in the ramps the shortest pulse is the steady
# duty, which moves by under 0.3% of a period at 10 ps
SWEEP_STEP = 2e-12
RAMP_STEP = 10e-12

# clk and clkb come from a dco_buffer like the one that drives the gate in the chip, fed by the tank
# as two sine sources at 4.0 GHz. The buffer is ac-coupled, so only the swing matters: the tank's
# differential peak from the dco_start bench at band 16 and 128 fine units (hand runs of 2026-12-24 with
# the rebuilt bias block, at the three corners, slow at -40 C and the four crossings; schematic), by
# corner and temperature. The buffer's
# supply current passes a source of its own, so that igate stays the gate's own current; the wires to
# the gate are estimated at 5 fF a side.
TANK_SWING = {("tt", 27.0): 0.9952, ("slow", 125.0): 1.0299, ("slow", -40.0): 0.6999, ("fast", -40.0): 0.9620,
              ("slow_cold", -40.0): 0.6999, ("fast_hot_low", 125.0): 1.3091, ("slow_passives_bcs", 125.0): 1.1652,
              ("fast_passives_wcs", -40.0): 0.7528}
TANK_COMMON = 0.6


def tank_swing(name, temp):
    try:
        return TANK_SWING[(name, float(temp))]
    except KeyError:
        raise MeasurementError(f"no tank swing recorded for corner {name} at {temp} C") from None


def pwl(name, node, events, start):
    # events are (time, level); each change gets a 50 ps edge through 500 ohm
    points = [(0.0, start)]
    level = start
    for time, target in events:
        if target != level:
            points += [(time, level), (time + EDGE, target)]
            level = target
    text = " ".join(f"{t:.6e} {v}" for t, v in points)
    return f"v{name} {name}_source 0 pwl({text})\nr{name} {name}_source {node} 500\n"


CELLS = ["out_gate", "bias", "dco_buffer"]


def case_file(values, sources="", times=None):
    # the case's parameters, sources and run times, written beside its deck as case.sp
    return parameters(values) + sources + control_values(times or {})


def run_case(deck, folder, name, values, sources, stop, step):
    files = {"case.sp": case_file(values, sources, {"stop": f"{stop:.6e}", "maxstep": f"{step:.0e}"})}
    run_deck(deck, Path(folder) / name, name, CELLS, files)
    return Path(folder) / name / "waves.txt"


def enable_case(vdd):
    # gate_en toggles every 10 periods plus 17/64 of a period, so rises and falls
    # each land on 32 phases of clk
    count = 64
    start = WARM + 4e-9
    interval = 10 * PERIOD + PERIOD * 17 / 64
    events = [(start + k * interval, vdd if k % 2 == 0 else 0.0) for k in range(count)]
    sources = pwl("gate_en", "gate_en", events, 0.0)
    sources += pwl("por", "por", [(1e-9, 0.0)], vdd)
    sources += f"vrst_n rst_n 0 {vdd}\n"
    stop = start + count * interval + 4e-9
    return sources, stop, count // 2, (1.5e-9, stop)


def reset_case(vdd):
    # rst_n low for 8 periods, stepping its phase against clk each time
    count = int(round(PERIOD / RESET_STEP))
    start = WARM + 6e-9
    interval = 16 * PERIOD + RESET_STEP
    events = []
    for k in range(count):
        events += [(start + k * interval, 0.0), (start + k * interval + 8 * PERIOD, vdd)]
    sources = pwl("rst_n", "rst_n", events, vdd)
    sources += pwl("por", "por", [(1e-9, 0.0)], vdd)
    sources += pwl("gate_en", "gate_en", [(WARM + 1.5e-9, vdd)], 0.0)
    stop = start + count * interval + 3e-9
    return sources, stop, count, (1.5e-9, stop)


def por_case(vdd):
    # por released with the enable already high, at 16 phases of clk; por is raised
    # again only while the gate is off, because its clear is asynchronous
    count = 16
    start = WARM + 2e-9
    interval = 20 * PERIOD + PERIOD / count
    gate, por = [], []
    for k in range(count):
        begin = start + k * interval
        gate += [(begin, vdd), (begin + 12 * PERIOD, 0.0)]
        por += [(begin + 4 * PERIOD, 0.0), (begin + 18 * PERIOD, vdd)]
    sources = pwl("gate_en", "gate_en", gate, 0.0)
    sources += pwl("por", "por", por, vdd)
    sources += f"vrst_n rst_n 0 {vdd}\n"
    stop = start + count * interval + 2e-9
    return sources, stop, count, (1.5e-9, stop)


def release_start(time, por, det, vdd, lead=RELEASE_LEAD):
    """por's first fall through vdd/2, and the delay capacitor's voltage lead seconds before it."""
    time = np.asarray(time, dtype=float)
    por = np.asarray(por, dtype=float)
    det = np.asarray(det, dtype=float)
    if det.shape != time.shape:
        raise MeasurementError("time and det must be equal 1-d arrays")
    falls = crossings(time, por, vdd / 2, "fall")
    if falls.size == 0:
        raise MeasurementError("por never falls")
    middle = falls[0]
    if middle - lead < time[0]:
        raise MeasurementError(f"por falls at {middle:.4g} s, before the release run could start")
    if np.interp(middle - lead, time, por) < 0.9 * vdd:
        raise MeasurementError(f"por is under 90% of vdd {lead:.3g} s before its fall")
    return middle, float(np.interp(middle - lead, time, det))


def release_case(vdd):
    # rst_n rises once por has fallen and gate_en 10 ns later at 0.37 of a period
    reset = RELEASE_RESET
    enable = reset + ENABLE_AFTER + PERIOD * 0.37
    stop = enable + 15e-9
    sources = pwl("rst_n", "rst_n", [(reset, vdd)], 0.0)
    sources += pwl("gate_en", "gate_en", [(enable, vdd)], 0.0)
    return sources, stop, reset, enable, (0.0, stop)


def bursts(time, value, level, window):
    # runs of output pulses separated by a gap of more than three periods
    inside = (time >= window[0]) & (time <= window[1])
    highs, lows = pulse_widths(time[inside], value[inside], level)
    return int(np.count_nonzero(lows > 3 * PERIOD))


def open_power(wave, begin, end):
    # the gate's supply power over a stretch of the reset case before the first reset, in which both
    # outputs must run at every clk period
    inside = (wave["time"] >= begin) & (wave["time"] <= end)
    level = 0.5 * wave["vdd"][-1]
    for output in ("clk_p", "clk_n"):
        rises = crossings(wave["time"][inside], wave[output][inside], level, "rise").size
        if rises < round((end - begin) / PERIOD) - 1:
            raise MeasurementError(f"reset: {output} rose {rises} times between {begin:.3g} and {end:.3g} s, "
                                   "so the gate was not open for the power figure")
    # time-weighted, since the steps are uneven
    return window_mean(wave["time"], wave["igate"], begin, end) * wave["vdd"][-1]


def judged(name, wave, window):
    # shortest pulse at either output inside the window, as a share of the period
    time = wave["time"]
    level = 0.5 * wave["vdd"][-1]
    inside = (time >= window[0]) & (time <= window[1])
    outputs = {"clk_p": wave["clk_p"][inside], "clk_n": wave["clk_n"][inside]}
    share, output, kind = shortest_pulse(time[inside], outputs, level, PERIOD)
    print(f"{name}_min_pulse_pct = {100 * share:.1f}")
    return share, f"{name} {output} {kind}"


def ramp_figures(name, wave, vdd):
    # por must still hold at the end, the outputs must be quiet over the last 40 ns, and any pulse
    # during the ramp is judged like every other
    time = wave["time"]
    stop = time[-1]
    if wave["por"][-1] < 0.9 * vdd:
        raise MeasurementError(f"{name}: por is not holding the gate at the end of the ramp run")
    late = time >= stop - QUIET
    for output in ("clk_p", "clk_n"):
        moved = crossings(time[late], wave[output][late], 0.5 * vdd, "rise").size
        moved += crossings(time[late], wave[output][late], 0.5 * vdd, "fall").size
        if moved:
            raise MeasurementError(f"{name}: {output} still switches in the last {QUIET * 1e9:.0f} ns under por")
    highs = lows = 0
    for output in ("clk_p", "clk_n"):
        found = pulse_widths(time, wave[output], 0.5 * vdd)
        highs, lows = highs + found[0].size, lows + found[1].size
    print(f"{name}_pulses = {highs + lows}")
    if highs + lows == 0:
        return None
    return judged(name, wave, (0.0, stop))


def main():
    folder = workdir("/tmp/outbuf_bench")
    folder.mkdir(parents=True, exist_ok=True)
    where = corner()
    vdd = where["vdd"]
    tank = {"swing": f"{tank_swing(where['name'], where['temp']):.4g}", "common": TANK_COMMON}
    found = []
    power = None

    for name, (sources, stop, events, window) in [("enable", enable_case(vdd)), ("reset", reset_case(vdd)),
                                                  ("por", por_case(vdd))]:
        wave = read_wrdata(run_case("outbuf_phase.sp", folder, name, tank, sources, stop, SWEEP_STEP), COLUMNS)
        found.append(judged(name, wave, window))
        # every case must really gate the clock on and off as often as it was told
        for output_name in ("clk_p", "clk_n"):
            gaps = bursts(wave["time"], wave[output_name], 0.5 * wave["vdd"][-1], window)
            if gaps < events - 1:
                raise MeasurementError(f"{name}: {output_name} gated {gaps} times, expected {events}")
        if name == "reset":
            power = open_power(wave, WARM + 4e-9, WARM + 6e-9)

    ramp = dict(tank, ramp=f"{RAMP_TIME:.6e}")
    for name, state in (("ramp_open", 1), ("ramp_shut", 0)):
        values = dict(ramp, level=0.3 if state else 0.0)
        waves = run_case("outbuf_ramp.sp", folder, name, values, "", RAMP_TIME + RAMP_HOLD, RAMP_STEP)
        figures = ramp_figures(name, read_wrdata(waves, COLUMNS), vdd)
        if figures is not None:
            found.append(figures)

    wave = read_wrdata(run_case("outbuf_wait.sp", folder, "wait", ramp, "", WAIT_STOP, WAIT_STEP), COLUMNS + ["det"])
    middle, det = release_start(wave["time"], wave["por"], wave["det"], vdd)
    print(f"por_fall_us = {middle * 1e6:.3f}")
    sources, stop, reset, enable, window = release_case(vdd)
    values = dict(tank, det=f"{det:.6f}")
    wave = read_wrdata(run_case("outbuf_release.sp", folder, "release", values, sources, stop, SWEEP_STEP), COLUMNS)
    falls = crossings(wave["time"], wave["por"], 0.5 * vdd, "fall")
    if falls.size:
        print(f"release_por_fall_ns = {falls[0] * 1e9:.1f}")
    if np.interp(reset, wave["time"], wave["por"]) > 0.1 * vdd:
        raise MeasurementError("release: por still high when rst_n is released")
    for output_name in ("clk_p", "clk_n"):
        started = wave["time"] >= enable
        if pulse_widths(wave["time"][started], wave[output_name][started], 0.5 * vdd)[0].size < 20:
            raise MeasurementError(f"release: {output_name} never starts after the enable")
    found.append(judged("release", wave, window))

    worst = min(found)
    print(f"worst pulse: {worst[1]}", file=sys.stderr)
    print(f"min_pulse_pct = {100 * worst[0]:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"outbuf: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print_core_minutes()
