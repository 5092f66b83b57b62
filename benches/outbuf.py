import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from dco_tune import window_mean  # noqa: E402
from meas.pulses import gaps, pulse_widths, runts, shortest_pulse
from meas.spice import (SimulationError, control_values, corner, parameters, print_core_minutes, read_wrdata, run_deck,
                        workdir)
from meas.synchroniser import resolution_tau, sample_margins, sampling_bracket, settle_slack
from meas.waveform import MeasurementError, crossings

PERIOD = 250e-12
EDGE = 50e-12
COLUMNS = ["clk_p", "clk_n", "vdd", "igate", "por"]
# the phase runs also keep the gate's clocks and the nodes of each stage
NODES = ["ck", "dck", "c4", "qa", "nb", "qb", "enable_b", "m1", "f1_q", "m2", "f2_q", "f2_qb", "sync3", "en_p", "en_n"]

# The first synchroniser flop samples at each rise of c4, the gate's divide-by-4 of clk, so its sampling
# edge comes round once in four clk periods. Each phase sweep steps gate_en or rst_n across that 1 ns in
# 50 ps, then across the bracket that holds the edge in 5 ps, then across the smaller bracket in 1 ps.
# The first flop's master holds its sample while c4 is high.
SAMPLE = 4 * PERIOD
SAMPLING = "c4"
HOLD = 2 * PERIOD
COARSE = 20
# each sweep reaches a whole bracket past either end of the one before, since the balance point moves
# from one run to the next with the simulator's time steps and c4's phase: at slow by 1.3 ps between the
# first sweep and the second, past the reach of 16 points 0.5 ps apart
SWEEPS = [(5e-12, 14), (1e-12, 16)]
# an event holds its input low for 8 periods, then high for 8, two sampling periods each, so that a
# sample taken cleanly inside each level lies between two edges placed on the sampling edge; every event
# sees the same sampling phase but for its own step. The gate answers each edge 9.1 to 15.1 periods
# after it starts at its source (outbuf runs on 17bf141).
EVENT = 16 * PERIOD
LOW = 8 * PERIOD
ANSWER = 4 * PERIOD
# the stretch without edges that marks the gate shut
SHUT = 1.5 * PERIOD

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
# the stopped run ends once por has fallen, and by this time at most, at 1 ns steps at most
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
    for time, target in sorted(events):
        if target != level:
            points += [(time, level), (time + EDGE, target)]
            level = target
    if len(points) == 1:
        return f"v{name} {name}_source 0 {start}\nr{name} {name}_source {node} 500\n"
    text = " ".join(f"{t:.6e} {v}" for t, v in points)
    return f"v{name} {name}_source 0 pwl({text})\nr{name} {name}_source {node} 500\n"


CELLS = ["out_gate", "bias", "dco_buffer"]


def case_file(values, sources="", times=None):
    # the case's parameters, sources and run times, written beside its deck as case.sp
    return parameters(values) + sources + control_values(times or {})


def run_case(deck, folder, name, values, sources, stop, step, halt=None):
    # halt: extra control values for a deck that stops its own run
    times = {"stop": f"{stop:.6e}", "maxstep": f"{step:.0e}"}
    files = {"case.sp": case_file(values, sources, dict(times, **(halt or {})))}
    run_deck(deck, Path(folder) / name, name, CELLS, files, stop_when=halt is not None)
    return Path(folder) / name / "waves.txt"


# the first event's input falls after the power window, in which the gate is open and steady
FIRST = WARM + 9e-9
POWER = (WARM + 6e-9, WARM + 8e-9)


def event_case(vdd, plan):
    # plan: (input, fall phase, rise phase) for each event. Event k's input falls at FIRST + k EVENT plus
    # its fall phase and rises LOW later plus its rise phase; gate_en rises after the warm-up and rst_n
    # stays high but for their own events.
    toggles = {"rst_n": [], "gate_en": [(WARM + 1.5e-9, vdd)]}
    for k, (name, fall, rise) in enumerate(plan):
        begin = FIRST + k * EVENT
        toggles[name] += [(begin + fall, 0.0), (begin + LOW + rise, vdd)]
    sources = pwl("rst_n", "rst_n", toggles["rst_n"], vdd)
    sources += pwl("gate_en", "gate_en", toggles["gate_en"], 0.0)
    sources += pwl("por", "por", [(1e-9, 0.0)], vdd)
    stop = FIRST + len(plan) * EVENT + 4e-9
    return sources, stop, len(plan), (1.5e-9, stop)


def coarse_plan(name):
    # the input stepped across one sampling period, falls and rises alike
    return [(name, k * SAMPLE / COARSE, k * SAMPLE / COARSE) for k in range(COARSE)]


def centred(bracket, step, count):
    # count phases step apart around the bracket's middle, taken back into the first sampling period
    middle = 0.5 * (bracket[0] + bracket[1]) % SAMPLE
    if middle > SAMPLE - 0.5 * step * count:
        middle -= SAMPLE
    return [middle + (k - (count - 1) / 2) * step for k in range(count)]


def sweep_plan(brackets, step, count):
    # rst_n and gate_en events in turn, each input's falls and rises around their own brackets, each rise
    # taken to the sampling period nearest its fall so that the input stays low for about LOW
    plan = []
    falls = {name: centred(brackets[name, "fall"], step, count) for name in ("rst_n", "gate_en")}
    rises = {}
    for name in ("rst_n", "gate_en"):
        phases = centred(brackets[name, "rise"], step, count)
        turn = SAMPLE * round((falls[name][0] - phases[0]) / SAMPLE)
        rises[name] = [phase + turn for phase in phases]
    for k in range(count):
        for name in ("rst_n", "gate_en"):
            plan.append((name, falls[name][k], rises[name][k]))
    return plan


def responses(wave, plan, vdd):
    # for each event, when clk_p stops after its input falls and starts again after it rises
    found = gaps(wave["time"], wave["clk_p"], 0.5 * vdd, SHUT)
    starts = np.array([gap[0] for gap in found])
    shut, opened = [], []
    for k, (name, fall, rise) in enumerate(plan):
        falls = FIRST + k * EVENT + fall
        inside = np.nonzero((starts > falls + ANSWER) & (starts < falls + ANSWER + EVENT))[0]
        if inside.size != 1:
            raise MeasurementError(f"{name} event {k}: clk_p stops {inside.size} times after its fall")
        start, end = found[inside[0]]
        if end < falls - fall + LOW + rise:
            raise MeasurementError(f"{name} event {k}: clk_p starts again before {name} rises")
        shut.append(start - falls)
        opened.append(end - (FIRST + k * EVENT + LOW + rise))
    return np.array(shut), np.array(opened)


def brackets_of(wave, plan, vdd, names, whole):
    # each input's fall and rise bracket from the latencies of its own events
    shut, opened = responses(wave, plan, vdd)
    found = {}
    for name in names:
        mine = [k for k, event in enumerate(plan) if event[0] == name]
        for edge, column, latency in (("fall", 1, shut), ("rise", 2, opened)):
            phases = [plan[k][column] for k in mine]
            found[name, edge] = sampling_bracket(phases, latency[mine], SAMPLE, whole)
    return found


def por_case(vdd):
    # por released with the enable already high, at 8 phases across a sampling period; por is raised again
    # only once the gate is off, because its clear is asynchronous
    count = 8
    start = WARM + 2e-9
    interval = 40 * PERIOD + SAMPLE / count
    gate, por = [], []
    for k in range(count):
        begin = start + k * interval
        gate += [(begin, vdd), (begin + 20 * PERIOD, 0.0)]
        por += [(begin + 2 * PERIOD, 0.0), (begin + 38 * PERIOD, vdd)]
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


def runt_count(name, wave, window):
    # peaks of either output that turn back between 10% and 90% of the supply
    time = wave["time"]
    inside = (time >= window[0]) & (time <= window[1])
    count = sum(len(runts(time[inside], wave[output][inside], wave["vdd"][-1])) for output in ("clk_p", "clk_n"))
    print(f"{name}_runts = {count}")
    return count


# the divider and each stage after the first flop, the clock edge that opens it, and so the half period it
# must settle in
STAGES = [("qa", "dck", "rise"), ("nb", "dck", "rise"), ("m2", "c4", "fall"), ("f2_q", "c4", "rise"),
          ("f2_qb", "ck", "rise"), ("sync3", "ck", "rise"), ("en_p", "ck", "fall"), ("en_n", "ck", "rise")]


def stage_slacks(waves, vdd):
    # each stage's worst slack over the runs, from the end of the warm-up to a c4 period before the end
    worst = {}
    for wave in waves:
        late = wave["time"] >= WARM
        until = wave["time"][-1] - SAMPLE
        for node, clock, opens in STAGES:
            slack = settle_slack(wave["time"][late], wave[node][late], wave[clock][late], vdd, opens, until)
            if slack.size == 0:
                raise MeasurementError(f"{node} never moves")
            worst[node] = min(worst.get(node, np.inf), float(slack.min()))
    return worst


def straddling(plan, latencies, name):
    # the first two neighbouring events of an input whose latencies lie a sampling period apart. Within
    # half a picosecond of the balance point an outcome can turn back, so later pairs may straddle it too.
    mine = [k for k, event in enumerate(plan) if event[0] == name]
    pairs = [(a, b) for a, b in zip(mine, mine[1:]) if abs(latencies[b] - latencies[a]) > SAMPLE / 2]
    if not pairs:
        raise MeasurementError(f"{name}: no pair of events straddles the sampling edge")
    return pairs[0]


def handover_reads(wave, vdd):
    # the rises of ck at which the hand-over flop takes the second flop's output: those with qa low
    rises = crossings(wave["time"], wave["ck"], 0.5 * vdd, "rise")
    return rises[np.interp(rises - 10e-12, wave["time"], wave["qa"]) < 0.5 * vdd]


def read_after(wave, sample, vdd):
    # the second flop takes the sample at the next rise of c4, and the hand-over flop reads it after that
    reads = handover_reads(wave, vdd)
    reads = reads[reads > sample + SAMPLE]
    if reads.size == 0:
        raise MeasurementError("the hand-over flop never reads")
    return reads[0]


def handover_margin(waves, vdd):
    # the second flop's output against the hand-over flop's reads, before each move and after it
    worst = np.inf
    for wave in waves:
        late = wave["time"] >= WARM
        before, after = sample_margins(wave["time"][late], wave["f2_q"][late], handover_reads(wave, vdd), vdd)
        if before.size == 0:
            raise MeasurementError("the second flop's output never moves between two reads")
        worst = min(worst, float(before.min()), float(after.min()))
    return worst


def resolution(wave, plan, pair, edge, vdd):
    # the first flop's master from the sampling edge of the two straddling events, and the time the
    # sample spends in regenerating stages before a stage that does not regenerate reads it
    first, second = pair
    name, fall, rise = plan[first]
    moved = FIRST + first * EVENT + (fall if edge == "fall" else LOW + rise)
    time = wave["time"]
    inner = crossings(time, wave["enable_b"], 0.5 * vdd, "rise" if edge == "fall" else "fall")
    inner = inner[inner > moved]
    clock = crossings(time, wave[SAMPLING], 0.5 * vdd, "rise")
    if inner.size == 0 or not (clock > inner[0]).any():
        raise MeasurementError(f"{name} {edge}: no sampling edge after event {first}")
    sample = clock[clock > inner[0]][0]
    tau = resolution_tau(time, wave["m1"], sample - 100e-12, sample + (second - first) * EVENT - 100e-12,
                         HOLD + 50e-12, vdd)
    return tau, read_after(wave, sample, vdd) - sample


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


def phase_run(folder, name, tank, case, vdd):
    # one phase case, judged on its shortest pulse and its runts; it must gate the clock on and off as
    # often as it was told
    sources, stop, events, window = case
    # an input edge on a breakpoint can give two rows at one time, and the later one is kept
    waves = run_case("outbuf_phase.sp", folder, name, tank, sources, stop, SWEEP_STEP)
    wave = read_wrdata(waves, COLUMNS + NODES, events=True)
    for output_name in ("clk_p", "clk_n"):
        gated = bursts(wave["time"], wave[output_name], 0.5 * vdd, window)
        if gated < events - 1:
            raise MeasurementError(f"{name}: {output_name} gated {gated} times, expected {events}")
    return wave, judged(name, wave, window), runt_count(name, wave, window)


def clock_phase(wave, vdd):
    # where the sampling clock rises within its period; the sweeps rely on it staying put from run to run
    rises = crossings(wave["time"], wave[SAMPLING], 0.5 * vdd, "rise")
    rises = rises[rises > WARM]
    if rises.size < 2:
        raise MeasurementError(f"{SAMPLING} does not run")
    return float(np.median(rises % SAMPLE))


def main():
    folder = workdir("/tmp/outbuf_bench")
    folder.mkdir(parents=True, exist_ok=True)
    where = corner()
    vdd = where["vdd"]
    tank = {"swing": f"{tank_swing(where['name'], where['temp']):.4g}", "common": TANK_COMMON}
    found, swept, runt_total = [], [], 0

    # each input stepped across a sampling period, then twice more across the bracket that holds the edge
    coarse, brackets = [], {}
    for name, control in (("reset", "rst_n"), ("enable", "gate_en")):
        plan = coarse_plan(control)
        wave, worst, count = phase_run(folder, name, tank, event_case(vdd, plan), vdd)
        found.append(worst)
        runt_total += count
        coarse.append(wave)
        brackets.update(brackets_of(wave, plan, vdd, [control], whole=True))
        if name == "reset":
            power = open_power(wave, *POWER)
    phase = clock_phase(coarse[0], vdd)
    for number, (step, count) in enumerate(SWEEPS):
        plan = sweep_plan(brackets, step, count)
        name = f"sweep{number + 1}"
        wave, worst, runs = phase_run(folder, name, tank, event_case(vdd, plan), vdd)
        moved = clock_phase(wave, vdd) - phase
        if abs(moved) > 2e-12:
            raise MeasurementError(f"{name}: {SAMPLING} rises {1e12 * moved:.1f} ps from where it rose in the "
                                   "reset run, so the sweep missed its bracket")
        found.append(worst)
        swept.append(worst)
        runt_total += runs
        if number < len(SWEEPS) - 1:
            brackets = brackets_of(wave, plan, vdd, ["rst_n", "gate_en"], whole=False)
    print(f"sweep_min_pulse_pct = {100 * min(swept)[0]:.2f}", flush=True)

    # the last sweep's straddling pairs give the edges and the first flop's regeneration
    shut, opened = responses(wave, plan, vdd)
    taus, spans = [], []
    for control in ("rst_n", "gate_en"):
        for edge, column, latency in (("fall", 1, shut), ("rise", 2, opened)):
            pair = straddling(plan, latency, control)
            print(f"edge_{control}_{edge}_ps = {1e12 * 0.5 * (plan[pair[0]][column] + plan[pair[1]][column]):.2f}")
            tau, span = resolution(wave, plan, pair, edge, vdd)
            taus.append(tau)
            spans.append(span)
    print(f"sync_tau_ps = {1e12 * max(taus):.1f}")
    print(f"sync_resolve_ns = {1e9 * min(spans):.3f}")

    slacks = stage_slacks(coarse, vdd)
    for node, slack in slacks.items():
        print(f"slack_{node}_ps = {1e12 * slack:.1f}")
    print(f"stage_slack_ps = {1e12 * min(slacks.values()):.1f}")
    print(f"handover_margin_ps = {1e12 * handover_margin(coarse, vdd):.1f}")

    wave, worst, count = phase_run(folder, "por", tank, por_case(vdd), vdd)
    found.append(worst)
    runt_total += count

    ramp = dict(tank, ramp=f"{RAMP_TIME:.6e}")
    for name, state in (("ramp_open", 1), ("ramp_shut", 0)):
        values = dict(ramp, level=0.3 if state else 0.0)
        waves = run_case("outbuf_ramp.sp", folder, name, values, "", RAMP_TIME + RAMP_HOLD, RAMP_STEP)
        figures = ramp_figures(name, read_wrdata(waves, COLUMNS), vdd)
        if figures is not None:
            found.append(figures)

    # por rises with the supply, so the stop looks for its fall only once the ramp is over
    halt = {"porafter": f"{RAMP_TIME:.6e}", "porlow": f"{0.3 * vdd:.4g}"}
    waves = run_case("outbuf_wait.sp", folder, "wait", ramp, "", WAIT_STOP, WAIT_STEP, halt)
    wave = read_wrdata(waves, COLUMNS + ["det"])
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
    runt_total += runt_count("release", wave, window)

    worst = min(found)
    print(f"worst pulse: {worst[1]}", file=sys.stderr)
    print(f"min_pulse_pct = {100 * worst[0]:.2f}")
    print(f"runts = {runt_total}")
    print(f"power_mw = {power * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"outbuf: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print_core_minutes()
