import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import dco_tune  # noqa: E402
from meas.netlist import count_devices  # noqa: E402
from meas.spice import (SimulationError, cells, control_values, corner, expanded, print_core_minutes,  # noqa: E402
                        print_cost, read_wrdata, run_cost, run_deck, workdir)
from meas.waveform import MeasurementError, crossings  # noqa: E402

RATIO = 32
LADDER_GHZ = [3.2, 4.0, 4.4, 4.8, 5.0, 5.2, 5.6, 6.0, 6.4]
LOCK_GHZ = 4.0
SETTLE_PERIODS = 1
CHECKED_PERIODS = 2

# the tank at lock: band at 128 fine units nearest 4.0 GHz, and how far its clk may read from it
TANK_UNITS = 128
TANK_TOLERANCE = 0.01
LOCK_CELLS = ["coil", "dco_core", "band_bank", "varactor_unit", "varactor_group", "dco_buffer", "bias", "divider"]

# divr's flop inside the divider: data, clock, output and the prefix of its own nets
FLOP_DATA = "r2"
FLOP_CLOCK = "clk_late"
FLOP_OUTPUT = "r1"
FLOP_PREFIX = "r1_"

LEADS = np.arange(-60e-12, 150e-12, 5e-12)
PUSHOUT = 0.1


def period_counts(clock_edges, divided_edges):
    # input edges inside each divided period, counted over (start, end]
    clock_edges = np.asarray(clock_edges, dtype=float)
    divided_edges = np.asarray(divided_edges, dtype=float)
    if divided_edges.size < 2:
        raise MeasurementError("fewer than two divided edges")
    after_end = np.searchsorted(clock_edges, divided_edges[1:], side="right")
    after_start = np.searchsorted(clock_edges, divided_edges[:-1], side="right")
    return after_end - after_start


def centred(clock_edges, divided_edges):
    # The divided edges moved to the middle of the input period in which they fall on average. An
    # output whose delay sits near a whole input period otherwise counts 7 and 9 in turn for pattern
    # jitter of a few picoseconds.
    clock_edges = np.asarray(clock_edges, dtype=float)
    divided_edges = np.asarray(divided_edges, dtype=float)
    if clock_edges.size < 2 or divided_edges.size < 1:
        raise MeasurementError("too few edges to place the divided edges")
    period = float(np.median(np.diff(clock_edges)))
    angle = 2 * np.pi * (divided_edges - clock_edges[0]) / period
    phase = np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi) * period / (2 * np.pi)
    return divided_edges + (period / 2 - phase)


def divides_exactly(clock_edges, divided_edges, ratio, periods):
    # the last periods divided periods each hold exactly ratio input periods
    if len(clock_edges) < ratio * periods:
        raise MeasurementError(f"only {len(clock_edges)} input edges for {periods} periods of {ratio}")
    if len(divided_edges) < periods + 1:
        return False
    counts = period_counts(clock_edges, centred(clock_edges, divided_edges))[-periods:]
    return bool(np.all(counts == ratio))


def highest_passing(ladder):
    # highest rung below which every rung passes
    rungs = sorted(ladder)
    if not rungs or not rungs[0][1]:
        raise MeasurementError("the lowest rung of the ladder does not divide")
    best = rungs[0][0]
    for value, passed in rungs:
        if not passed:
            break
        best = value
    return best


def transition_time(time, value, vdd, edge):
    # mean 20 to 80% time of every complete edge
    low, high = 0.2 * vdd, 0.8 * vdd
    if edge == "rise":
        starts, ends = crossings(time, value, low, "rise"), crossings(time, value, high, "rise")
    else:
        starts, ends = crossings(time, value, high, "fall"), crossings(time, value, low, "fall")
    durations = []
    for k, start in enumerate(starts):
        later = ends[ends > start]
        limit = starts[k + 1] if k + 1 < len(starts) else np.inf
        if later.size and later[0] < limit:
            durations.append(later[0] - start)
    if not durations:
        raise MeasurementError(f"no complete {edge} edge")
    return float(np.mean(durations))


def timing_margins(data_edges, clock_edges):
    # setup to the next clock edge and hold from the one before, for each data edge
    clock_edges = np.asarray(clock_edges, dtype=float)
    setup, hold = [], []
    for edge in data_edges:
        k = np.searchsorted(clock_edges, edge)
        if 0 < k < clock_edges.size:
            setup.append(clock_edges[k] - edge)
            hold.append(edge - clock_edges[k - 1])
    if not setup:
        raise MeasurementError("no data edge lies between two clock edges")
    return np.array(setup), np.array(hold)


def setup_requirement(leads, delays, captured):
    # smallest lead from which every longer lead captures within the push-out of the longest lead
    order = np.argsort(leads)
    leads, delays = np.asarray(leads, dtype=float)[order], np.asarray(delays, dtype=float)[order]
    captured = np.asarray(captured, dtype=bool)[order]
    if not captured[-1]:
        raise MeasurementError("the longest lead does not capture")
    good = captured & (delays <= delays[-1] * (1 + PUSHOUT))
    k = leads.size - 1
    while k > 0 and good[k - 1]:
        k -= 1
    if k == 0:
        raise MeasurementError("every lead captures, the scan is too narrow")
    return float(leads[k])


def hold_requirement(leads, kept):
    # smallest lag from which every longer lag keeps the old output
    order = np.argsort(leads)
    leads, kept = np.asarray(leads, dtype=float)[order], np.asarray(kept, dtype=bool)[order]
    if not kept[0]:
        raise MeasurementError("the longest lag disturbs the output")
    k = 0
    while k < leads.size - 1 and kept[k + 1]:
        k += 1
    if k == leads.size - 1:
        raise MeasurementError("no lead disturbs the output, the scan is too narrow")
    return float(-leads[k])


def mean_over(time, value, start, end):
    # time average over [start, end] by the trapezoid rule
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if not time[0] <= start < end <= time[-1]:
        raise MeasurementError("averaging window lies outside the waveform")
    inside = (time > start) & (time < end)
    t = np.concatenate([[start], time[inside], [end]])
    v = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(end, time, value)]])
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (end - start))


def flop_lines(netlist, prefix, output):
    # the flop's own devices and the gates that it drives, from the divider's netlist
    body, inside, lines = [], False, []
    for raw in netlist.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and body:
            body[-1] += " " + line[1:]
            continue
        body.append(line)
    for line in body:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "divider"
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if not inside or words[0][0].lower() != "x":
            continue
        first_parameter = next((k for k, word in enumerate(words) if "=" in word), len(words))
        nodes = words[1:first_parameter - 1]
        if any(node.startswith(prefix) for node in nodes) or (len(nodes) == 4 and nodes[1] == output):
            lines.append(line)
    if len(lines) < 9:
        raise MeasurementError(f"found {len(lines)} devices of the flop on {prefix}, expected 9 or more")
    return lines


def clock_sources(frequency, edges):
    # edges: 20 to 80% rise and fall of the buffer's clk, which the sources reproduce at the clk pin
    period = 1 / frequency
    rise, fall = edges["rise"] / 0.6, edges["fall"] / 0.6
    high = period / 2 - (rise + fall) / 2
    stop = RATIO * (SETTLE_PERIODS + CHECKED_PERIODS + 1) * period
    return (f"vclk clk_source 0 pulse(0 {{vdd}} 0 {rise:.4g} {fall:.4g} {high:.4g} {period:.4g})\n"
            f"vclkb clkb_source 0 pulse({{vdd}} 0 0 {fall:.4g} {rise:.4g} {high:.4g} {period:.4g})\n"
            + control_values({"step": f"{period / 25:.4g}", "stop": f"{stop:.4g}"}))


def ladder_rung(frequency, edges, vdd, folder):
    run_deck("divider_rung.sp", folder, "rung", ["divider"], {"clock.sp": clock_sources(frequency, edges)})
    wave = read_wrdata(Path(folder) / "out.txt", ["clk", "div8", "div32"])
    clock = crossings(wave["time"], wave["clk"], vdd / 2)
    div8 = crossings(wave["time"], wave["div8"], vdd / 2)
    div32 = crossings(wave["time"], wave["div32"], vdd / 2)
    settled = wave["time"] > wave["time"][-1] / 2
    measured = {polarity: transition_time(wave["time"][settled], wave["clk"][settled], vdd, polarity)
                for polarity in ("rise", "fall")}
    return (divides_exactly(clock, div32, RATIO, CHECKED_PERIODS)
            and divides_exactly(clock, div8, 8, 4 * CHECKED_PERIODS)), measured


def tank_band(start):
    # band nearest 4.0 GHz, from the warm run's frequency and the plan's band step
    scale = start["frequency"] / dco_tune.plan_frequency(*dco_tune.WARM_CODES)
    target = LOCK_GHZ * 1e9
    return min(range(dco_tune.BANDS),
               key=lambda band: abs(scale * dco_tune.plan_frequency(band, TANK_UNITS) - target))


def next_band(band, frequency):
    # one band towards 4.0 GHz: a higher band holds more capacitance and runs slower
    step = -1 if frequency < LOCK_GHZ * 1e9 else 1
    if not 0 <= band + step < dco_tune.BANDS:
        raise MeasurementError(f"band {band} runs clk at {frequency / 1e9:.4f} GHz with no band beyond it")
    return band + step


def lock_deck(vdd, folder, band, start):
    # the tank at one band, run until div32 has settled; clk's rate over the checked periods
    files = {"levels.sp": dco_tune.levels(TANK_UNITS), "start.sp": dco_tune.start_file(band, TANK_UNITS, start)}
    log = run_deck("divider_lock.sp", folder, "lock", LOCK_CELLS, files)
    wave = read_wrdata(folder / "out.txt", ["clk", "clkb", "div32", "divr", "divr2", "idd", "data", "clock"])
    settled = crossings(wave["time"], wave["div32"], vdd / 2)
    if settled.size < CHECKED_PERIODS + 1:
        raise MeasurementError("div32 does not run at lock")
    start_time, end = settled[-CHECKED_PERIODS - 1], settled[-1]
    clk_all = crossings(wave["time"], wave["clk"], vdd / 2, "rise")
    clk = clk_all[(clk_all > start_time) & (clk_all < end)]
    frequency = (clk.size - 1) / (clk[-1] - clk[0])
    return log, wave, settled, clk_all, frequency


def lock_run(vdd, folder, tries=3):
    folder = Path(folder)
    start = dco_tune.measure_warm(folder / "warm", *dco_tune.WARM_CODES, dco_tune.WARM_STEP)
    # the run's length in divider_lock.sp
    stop = RATIO * (SETTLE_PERIODS + CHECKED_PERIODS + 1) / (LOCK_GHZ * 1e9)

    # the plan's band step only guesses the drawn bank's, so the band is searched as band search does
    band = tank_band(start)
    for attempt in range(tries):
        run_folder = folder / ("lock" if attempt == 0 else f"lock{attempt}")
        log, wave, settled, clk_all, frequency = lock_deck(vdd, run_folder, band, start)
        if abs(frequency / (LOCK_GHZ * 1e9) - 1) <= TANK_TOLERANCE:
            break
        if attempt + 1 < tries:
            band = next_band(band, frequency)
    else:
        raise MeasurementError(f"band {band} runs clk at {frequency / 1e9:.4f} GHz, not near {LOCK_GHZ} GHz")

    time = wave["time"]
    start_time, end = settled[-CHECKED_PERIODS - 1], settled[-1]
    settled_window = (time > start_time) & (time < end)

    clock = crossings(time, wave["clock"], vdd / 2)
    edges = {}
    for polarity in ("rise", "fall"):
        data = crossings(time, wave["data"], vdd / 2, polarity)
        edges[polarity] = data[(data > start_time) & (data < end)]
        if edges[polarity].size == 0:
            raise MeasurementError(f"no {polarity} of the retiming data after settling")

    late = clock[(clock > start_time) & (clock < end)]
    clock_delay = float(np.mean([edge - clk_all[clk_all < edge][-1] for edge in late]))

    divr_all = crossings(time, wave["divr"], vdd / 2)
    counts = period_counts(clk_all, centred(clk_all, divr_all[divr_all > start_time]))
    divr2 = crossings(time, wave["divr2"], vdd / 2)
    divr = divr_all[(divr_all > start_time) & (divr_all < end)]
    lags = [divr2[divr2 > edge][0] - edge for edge in divr if np.any(divr2 > edge)]
    if not lags:
        raise MeasurementError("no divr2 edge follows divr")
    return {
        "band": band,
        "frequency": frequency,
        "divr_counts": counts,
        "clock": clock,
        "data": edges,
        "slew": {name: {polarity: transition_time(time[settled_window], wave[name][settled_window], vdd, polarity)
                        for polarity in ("rise", "fall")} for name in ("clk", "clkb", "clock", "data", "divr", "divr2")},
        "idd": -mean_over(time, wave["idd"], start_time, end),
        "divr2_lag": float(np.mean(lags)),
        "clock_delay": clock_delay,
        "cost": run_cost(log, stop * LOCK_GHZ * 1e9),
        "devices": count_devices(expanded(run_folder, "lock"), None),
    }


def characterise(flop, slew, vdd, period, folder):
    # Copies of divr's flop, taken device for device from the divider's netlist, each see one clock
    # edge with the data edge moved by a different lead, at the slews measured at lock. Setup is the
    # shortest lead from which clock-to-q stays within 10% of its value at the longest lead. Hold is
    # the shortest lag from which the output moves no further toward the new value than in a copy
    # whose data never changes, plus 10% of the supply; that copy carries the flop's own clock glitch.
    first = 150e-12
    tested = first + period
    stop = tested + 0.5 * period
    lines = [f".subckt retime_copy {FLOP_DATA} {FLOP_CLOCK} {FLOP_OUTPUT} vdd vss", *flop, ".ends retime_copy",
             "vdd vdd 0 {vdd}"]
    vectors, cases = [], []
    clock_rise, clock_fall = slew["clock"]["rise"] / 0.6, slew["clock"]["fall"] / 0.6
    for polarity, (old, new) in (("rise", (0, 1)), ("fall", (1, 0))):
        data_edge = slew["data"][polarity] / 0.6
        for lead in [None, *LEADS]:
            k = len(cases)
            if lead is None:
                data = f"dc {{{old}*vdd}}"
            else:
                switch = tested - lead - data_edge / 2
                data = f"pwl(0 {{{old}*vdd}} {switch:.4g} {{{old}*vdd}} {switch + data_edge:.4g} {{{new}*vdd}})"
            lines += [
                f"vck{k} ck{k}s 0 pulse(0 {{vdd}} {first - clock_rise / 2:.4g} {clock_rise:.4g} {clock_fall:.4g}"
                f" {period / 2 - clock_rise:.4g} {period:.4g})",
                f"rck{k} ck{k}s ck{k} 100",
                f"vd{k} d{k}s 0 {data}",
                f"rd{k} d{k}s d{k} 100",
                f"xcopy{k} d{k} ck{k} q{k} vdd 0 retime_copy",
            ]
            vectors += [f"v(ck{k})", f"v(d{k})", f"v(q{k})"]
            cases.append((polarity, lead))
    copies = "\n".join(lines) + "\n" + control_values({"stop": f"{stop:.4g}", "vectors": " ".join(vectors)})
    run_deck("divider_flop.sp", folder, "flop", files={"copies.sp": copies})
    names = [f"{kind}{k}" for k in range(len(cases)) for kind in ("ck", "d", "q")]
    wave = read_wrdata(Path(folder) / "out.txt", names)
    time = wave["time"]
    result = {}
    for polarity in ("rise", "fall"):
        old_output = vdd if polarity == "rise" else 0.0
        sign = -1 if polarity == "rise" else 1
        leads, delays, captured, kept = [], [], [], []
        baseline = None
        for k, (case_polarity, lead) in enumerate(cases):
            if case_polarity != polarity:
                continue
            clock_edges = crossings(time, wave[f"ck{k}"], vdd / 2, "rise")
            edge = clock_edges[np.argmin(abs(clock_edges - tested))]
            after = time > edge
            toward_new = sign * (wave[f"q{k}"] - old_output)
            if lead is None:
                baseline = np.max(toward_new[after])
                continue
            data_edges = crossings(time, wave[f"d{k}"], vdd / 2, polarity)
            if data_edges.size != 1 or abs(edge - tested) > 20e-12:
                raise MeasurementError(f"copy {k} was not driven as planned")
            moved = crossings(time[after], toward_new[after], vdd / 2, "rise")
            leads.append(edge - data_edges[0])
            captured.append(moved.size > 0 and toward_new[-1] > 0.7 * vdd)
            delays.append(moved[0] - edge if moved.size else np.inf)
            kept.append(np.max(toward_new[after]) < baseline + 0.1 * vdd)
        result[polarity] = {"setup": setup_requirement(leads, delays, captured),
                            "hold": hold_requirement(leads, kept)}
    return result


def main():
    folder = workdir(Path("/tmp") / "divider_bench")
    vdd = corner()["vdd"]

    lock = lock_run(vdd, folder / "lock")
    print(f"tank_band = {lock['band']}")
    print(f"tank_clk_ghz = {lock['frequency'] / 1e9:.4f}")
    for name in ("clk", "clkb", "clock", "divr", "divr2"):
        for polarity in ("rise", "fall"):
            print(f"{name}_{polarity}_ps = {lock['slew'][name][polarity] * 1e12:.1f}")
    print(f"retime_clock_delay_ps = {lock['clock_delay'] * 1e12:.1f}")
    print("divr_periods = " + " ".join(str(count) for count in lock["divr_counts"]))
    print_cost("lock", lock["cost"], lock["devices"], "dco_cycle")
    if np.any(lock["divr_counts"] != RATIO):
        raise MeasurementError("divr does not hold 32 clk periods in every period on the buffer's clock")

    flop = flop_lines(cells(["divider"]), FLOP_PREFIX, FLOP_OUTPUT)
    requirement = characterise(flop, lock["slew"], vdd, 1 / (LOCK_GHZ * 1e9), folder / "flop")
    setup_slack, hold_slack = np.inf, np.inf
    for polarity in ("rise", "fall"):
        setup, hold = timing_margins(lock["data"][polarity], lock["clock"])
        setup_slack = min(setup_slack, float(np.min(setup)) - requirement[polarity]["setup"])
        hold_slack = min(hold_slack, float(np.min(hold)) - requirement[polarity]["hold"])

    ladder = []
    for ghz in LADDER_GHZ:
        passed, source = ladder_rung(ghz * 1e9, lock["slew"]["clk"], vdd, folder / f"rung_{ghz:.1f}")
        ladder.append((ghz, passed))
        if ghz == LOCK_GHZ:
            for polarity in ("rise", "fall"):
                print(f"ladder_clk_{polarity}_ps = {source[polarity] * 1e12:.1f}")
        if not passed:
            break

    print(f"max_input_ghz = {highest_passing(ladder):.2f}")
    print(f"retime_slack_ps = {min(setup_slack, hold_slack) * 1e12:.1f}")
    print(f"setup_slack_ps = {setup_slack * 1e12:.1f}")
    print(f"hold_slack_ps = {hold_slack * 1e12:.1f}")
    for polarity in ("rise", "fall"):
        print(f"setup_{polarity}_ps = {requirement[polarity]['setup'] * 1e12:.1f}")
        print(f"hold_{polarity}_ps = {requirement[polarity]['hold'] * 1e12:.1f}")
    print(f"divr2_lag_ps = {lock['divr2_lag'] * 1e12:.1f}")
    print(f"idd_ma = {lock['idd'] * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print_core_minutes()
