import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from dco_tune import window_mean  # noqa: E402
from meas.pulses import pulse_widths, shortest_pulse
from meas.spice import SimulationError, cells, corner, header, print_core_minutes, read_wrdata, run, workdir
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

# maximum steps: the phase sweeps keep 2 ps, since a runt pulse at slow and -40 C
# moves by 5% of a period at 5 ps; in the ramps the shortest pulse is the steady
# duty, which moves by under 0.3% of a period at 10 ps
SWEEP_STEP = 2e-12
RAMP_STEP = 10e-12

# clk and clkb come from a dco_buffer like the one that drives the gate in the chip, fed by the tank
# as two sine sources at 4.0 GHz. The buffer is ac-coupled, so only the swing matters: the tank's
# differential peak from the dco_start bench at band 16 and 128 fine units (hand runs of 2026-12-23,
# and make crossings on 2f58a04 for the crossings, schematic), by corner and temperature. The buffer's
# supply current passes a source of its own, so that igate stays the gate's own current; the wires to
# the gate are estimated at 5 fF a side.
TANK_SWING = {("tt", 27.0): 0.957, ("slow", 125.0): 0.873, ("slow", -40.0): 0.749, ("fast", -40.0): 0.982,
              ("slow_cold", -40.0): 0.7485, ("fast_hot_low", 125.0): 1.096, ("slow_passives_bcs", 125.0): 0.982,
              ("fast_passives_wcs", -40.0): 0.7494}
TANK_COMMON = 0.6


def tank_swing(name, temp):
    try:
        return TANK_SWING[(name, float(temp))]
    except KeyError:
        raise MeasurementError(f"no tank swing recorded for corner {name} at {temp} C") from None


def clocks(swing):
    # swing is the differential peak; a zero swing holds the buffer at its self-bias
    half = 0.5 * swing
    return f"""
vbuffer_supply vdd vdd_buffer 0
vtank_p outp 0 sin({TANK_COMMON} {half:.4g} 4e9)
vtank_n outn 0 sin({TANK_COMMON} {-half:.4g} 4e9)
xbuffer outp outn clk clkb vdd_buffer 0 dco_buffer
cwire_clk clk 0 5f
cwire_clkb clkb 0 5f
"""


GATE = """
vgate_supply vdd vdd_gate 0
xgate clk clkb gate_en rst_n por clk_p clk_n vdd_gate 0 out_gate
cload_p clk_p 0 200f
cload_n clk_n 0 200f
"""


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


def deck(title, sources, stop, supply="vsupply vdd 0 {vdd}", extra="", start="", step=SWEEP_STEP, clocks="",
         probes=""):
    return "\n".join([
        title,
        header(),
        cells(["out_gate", "bias", "dco_buffer"]),
        supply,
        clocks,
        GATE,
        sources,
        extra,
        ".options method=trap",
        ".control",
        f"tran 1p {stop:.6e} 0 {step:.0e} {start}",
        f"wrdata waves.txt v(clk_p) v(clk_n) v(vdd) i(vgate_supply) v(por) {probes}",
        ".endc",
        ".end",
    ])


def enable_case(vdd, clock):
    # gate_en toggles every 10 periods plus 17/64 of a period, so rises and falls
    # each land on 32 phases of clk
    count = 64
    start = 4e-9
    interval = 10 * PERIOD + PERIOD * 17 / 64
    events = [(start + k * interval, vdd if k % 2 == 0 else 0.0) for k in range(count)]
    sources = pwl("gate_en", "gate_en", events, 0.0)
    sources += pwl("por", "por", [(1e-9, 0.0)], vdd)
    sources += f"vrst_n rst_n 0 {vdd}\n"
    stop = start + count * interval + 4e-9
    return deck("out_gate enable at every phase", sources, stop, clocks=clock), count // 2, (1.5e-9, stop)


def reset_case(vdd, clock):
    # rst_n low for 8 periods, stepping its phase against clk each time
    count = int(round(PERIOD / RESET_STEP))
    start = 6e-9
    interval = 16 * PERIOD + RESET_STEP
    events = []
    for k in range(count):
        events += [(start + k * interval, 0.0), (start + k * interval + 8 * PERIOD, vdd)]
    sources = pwl("rst_n", "rst_n", events, vdd)
    sources += pwl("por", "por", [(1e-9, 0.0)], vdd)
    sources += pwl("gate_en", "gate_en", [(1.5e-9, vdd)], 0.0)
    stop = start + count * interval + 3e-9
    return deck("out_gate reset swept over a clk period", sources, stop, clocks=clock), count, (1.5e-9, stop)


def por_case(vdd, clock):
    # por released with the enable already high, at 16 phases of clk; por is raised
    # again only while the gate is off, because its clear is asynchronous
    count = 16
    start = 2e-9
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
    return deck("out_gate por release at every phase", sources, stop, clocks=clock), count, (1.5e-9, stop)


BIAS = """
xbias vb_tail iref por vdd 0 bias
xiref_load iref iref 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
"""


def ramp_supply(vdd):
    return f"vsupply vdd 0 pwl(0 0.3 {RAMP_TIME:.6e} {vdd})"


def ramp_case(vdd, state, clock):
    # supply from 0.3 V to vdd in 50 ns with the latches forced open or shut, the clock running,
    # rst_n and gate_en low and por from the bias block; it ends 60 ns after the ramp
    level = 0.3 if state else 0.0
    extra = BIAS + "\n".join([
        f".ic v(xgate.en_p)={level} v(xgate.en_n)={level} v(xgate.lp_fb)={0.3 - level} "
        f"v(xgate.ln_fb)={0.3 - level} v(xgate.f1_qb)={0.3 - level} v(xgate.sync2)={0.3 - level} "
        f"v(xgate.sync3)={0.3 - level}",
    ])
    sources = "vrst_n rst_n 0 0\nvgate_en gate_en 0 0\n"
    stop = RAMP_TIME + RAMP_HOLD
    return deck(f"out_gate supply ramp, latches at {int(state)}", sources, stop, ramp_supply(vdd), extra, "uic",
                RAMP_STEP, clock)


def wait_case(vdd):
    # the same ramp with the clock stopped, the buffer at its self-bias with no tank swing, until por
    # has fallen; the gate loads por as in the chip
    sources = "vrst_n rst_n 0 0\nvgate_en gate_en 0 0\n"
    return deck("out_gate por hold with the clock stopped", sources, WAIT_STOP, ramp_supply(vdd), BIAS, "uic",
                WAIT_STEP, clocks(0.0), "v(xbias.det)")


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


def release_case(vdd, det, clock):
    # The bias block restarted with its delay capacitor at the voltage it held 10 ns before por fell,
    # its Schmitt trigger still high, and the clock running; rst_n rises once por has fallen and
    # gate_en 10 ns later at 0.37 of a period.
    reset = RELEASE_RESET
    enable = reset + ENABLE_AFTER + PERIOD * 0.37
    stop = enable + 15e-9
    extra = BIAS + f".ic v(xbias.det)={det:.6f} v(xbias.flag)={vdd:.4g}\n"
    sources = pwl("rst_n", "rst_n", [(reset, vdd)], 0.0)
    sources += pwl("gate_en", "gate_en", [(enable, vdd)], 0.0)
    return deck("out_gate release on por's own fall", sources, stop, extra=extra, clocks=clock), reset, enable, (0.0, stop)


def bursts(time, value, level, window):
    # runs of output pulses separated by a gap of more than three periods
    inside = (time >= window[0]) & (time <= window[1])
    highs, lows = pulse_widths(time[inside], value[inside], level)
    return int(np.count_nonzero(lows > 3 * PERIOD))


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
    clock = clocks(tank_swing(where["name"], where["temp"]))
    found = []
    power = None

    for name, (text, events, window) in [("enable", enable_case(vdd, clock)), ("reset", reset_case(vdd, clock)),
                                        ("por", por_case(vdd, clock))]:
        run(text, folder / name, name)
        wave = read_wrdata(folder / name / "waves.txt", COLUMNS)
        found.append(judged(name, wave, window))
        # every case must really gate the clock on and off as often as it was told
        for output_name in ("clk_p", "clk_n"):
            gaps = bursts(wave["time"], wave[output_name], 0.5 * wave["vdd"][-1], window)
            if gaps < events - 1:
                raise MeasurementError(f"{name}: {output_name} gated {gaps} times, expected {events}")
        if name == "reset":
            # time-weighted, since the steps are uneven
            power = window_mean(wave["time"], wave["igate"], 3e-9, 5.5e-9) * wave["vdd"][-1]

    for name, state in (("ramp_open", 1), ("ramp_shut", 0)):
        run(ramp_case(vdd, state, clock), folder / name, name)
        figures = ramp_figures(name, read_wrdata(folder / name / "waves.txt", COLUMNS), vdd)
        if figures is not None:
            found.append(figures)

    run(wait_case(vdd), folder / "wait", "wait")
    wave = read_wrdata(folder / "wait" / "waves.txt", COLUMNS + ["det"])
    middle, det = release_start(wave["time"], wave["por"], wave["det"], vdd)
    print(f"por_fall_us = {middle * 1e6:.3f}")
    text, reset, enable, window = release_case(vdd, det, clock)
    run(text, folder / "release", "release")
    wave = read_wrdata(folder / "release" / "waves.txt", COLUMNS)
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
