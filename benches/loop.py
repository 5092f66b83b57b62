import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import dco_tune  # noqa: E402
import fit  # noqa: E402
import logic_power  # noqa: E402
import run_model  # noqa: E402
from meas import cosim, spice  # noqa: E402
from meas.lock import cycles_per_reference, locked, model_error_pct, periods_per_reference, settling_periods  # noqa: E402
from meas.netlist import count_devices  # noqa: E402
from meas.phase import PhaseError, nearest, phase_error  # noqa: E402
from meas.waveform import MeasurementError  # noqa: E402

REFERENCE = 8e-9
DCO_PERIOD = REFERENCE / 32
STEP = 100e-12

# the logic's clock to output, which d_cosim adds to every output
LOGIC_DELAY = 400e-12
# adc_bridge delay into the logic
BRIDGE_DELAY = 1e-12
# Each logic output in the ten-period run carries an estimated 10 fF of wire to its block. Behind the
# bridge's 100 ohm alone, sd's node held about 1 fF, and at fast trapezoidal integration rang on it
# from step to step until the step fell under 1e-23 s at 52 ns.
LOGIC_WIRE = 10e-15

# settling run: servo periods (three to the target code, five halving about its edge), tracked periods
# before the step, stop rule and cap
SERVO_PERIODS = 8
SETTLE_STEP_AFTER = 4
HOLD_PERIODS = 32
CODE_WINDOW = 3
SETTLE_CAP = 320
SETTLE_MARGIN = 8
CODE_MARGIN = 100e-12

# ten-period run, started in lock
TRANSISTOR_FIRST = 2e-9
TRANSISTOR_STEP_AFTER = 2
TRANSISTOR_PERIODS = 10
# fine units kept single either side of the preset level; the rest are one group of each state
WINDOW_UNITS = 32
# periods after the step in which the proportional path moves the fine level, and the share of the
# model's move that the transistor run must make
KICK_PERIODS = 5
KICK_SHARE = 0.5
# the twin and the stepped run are one run until the step
TWIN_TOLERANCE = 0.1e-12

def q_nodes():
    return " ".join(f"q{k}" for k in range(39, -1, -1))


def logic_sources():
    cosim_folder = ROOT / "benches" / "cosim"
    return sorted((ROOT / "rtl").glob("*.sv")) + [cosim_folder / "bench_logic.v", cosim_folder / "reference_source.v"]


def bridges(folder, top, inputs, outputs, vdd, delay, inverted=(), wire=None):
    # d_cosim with its bits in the order of the shim's header; inverted bits leave the logic inverted;
    # wire is a capacitance from each driven output to ground
    in_bits = cosim.ports(folder, top, "input")
    out_bits = cosim.ports(folder, top, "output")
    digital_in = [f"d_{name}_{k}" for name, k in in_bits]
    digital_out = [f"d_{name}_{k}" for name, k in out_bits]
    lines = [
        f".model to_logic adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g}"
        f" rise_delay={BRIDGE_DELAY * 1e12:.0f}p fall_delay={BRIDGE_DELAY * 1e12:.0f}p",
        f".model from_logic dac_bridge out_low=0 out_high={vdd:.4g} t_rise={fit.BRIDGE_EDGE * 1e12:.0f}p"
        f" t_fall={fit.BRIDGE_EDGE * 1e12:.0f}p input_load=1f",
        f".model from_logic_inverted dac_bridge out_low={vdd:.4g} out_high=0 t_rise={fit.BRIDGE_EDGE * 1e12:.0f}p"
        f" t_fall={fit.BRIDGE_EDGE * 1e12:.0f}p input_load=1f",
        f".model logic_model d_cosim simulation=\"./{top}.so\" delay={delay * 1e12:.0f}p",
        f"alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] logic_model",
    ]

    # one bridge a bit: ngspice 45 crashed on a dac_bridge of 270 bits
    for digital, bit in zip(digital_in, in_bits):
        lines.append(f"ain_{digital} [{inputs.get(bit, '0')}] [{digital}] to_logic")
    for digital, bit in zip(digital_out, out_bits):
        if bit in outputs:
            node = outputs[bit]
            model = "from_logic_inverted" if bit in inverted else "from_logic"
            lines.append(f"aout_{digital} [{digital}] [{node}_drive] {model}")
            lines.append(f"rdrive_{node} {node}_drive {node} {fit.BRIDGE_OHMS}")
            if wire:
                lines.append(f"cwire_{node} {node} 0 {wire * 1e15:.0f}f")
    return "\n".join(lines)


def settle_deck(folder, vdd):
    inputs = {("clocks", 7): "ckr", ("clocks", 6): "refb", ("clocks", 5): "ref_sync"}
    inputs.update({("q_top", k): f"q{32 + k}" for k in range(8)})
    inputs.update({("q_middle", k): f"q{16 + k}" for k in range(16)})
    inputs.update({("q_bottom", k): f"q{k}" for k in range(16)})
    outputs = {("dividers", 7): "div8", ("dividers", 6): "divr", ("dividers", 5): "divr2",
               ("dividers", 4): "ref_src", ("dividers", 3): "rst_n", ("dividers", 2): "done",
               ("status", 7): "tdc_cal1", ("status", 6): "tdc_cal0", ("status", 4): "lock"}
    stop = (SETTLE_CAP + 4) * REFERENCE
    return f"""perlite loop settling run: behavioural oscillator and dividers, transistor reference path and tdc
{spice.header()}
{spice.cells(["ref_path", "tdc", "decap"])}
vsupply supply_source 0 {{vdd}}
rsupply supply_source supply {fit.PAD_OHMS}
xdecap supply 0 decap
xref ref_in div8 refb ref_sync ckr supply 0 ref_path
xtdc refb divr divr2 tdc_cal1 tdc_cal0 {q_nodes()} supply 0 tdc
cload_div8 div8 0 10f
rref ref_src ref_in {fit.REFERENCE_OHMS}
{bridges(folder, "perlite_settle", inputs, outputs, vdd, LOGIC_DELAY)}
* at the default trtol of 7 the vernier edges drift by up to 20 ps a stage
.options method=trap trtol=1 klu
.control
set num_threads=1
* wrdata at 12 digits: at 7 a step under a femtosecond repeats a time
set numdgt=12
save v(refb) v(divr) v(lock) v(rst_n) v(done)
stop when v(done) > {vdd / 2:.4g}
tran 1p {stop:.6e} 0 200p
wrdata {folder}/settle.txt v(refb) v(divr) v(lock) v(rst_n)
rusage everything
.endc
.end
"""


def start_inverted(presets):
    # the bits whose preset is 1, as the cosimulation wrapper inverts them
    level = presets["fine_word"] >> 8
    bits = {("fine_%02d" % (k // 16), k % 16) for k in range(level)}
    bits |= {("status", 10 + b) for b in range(5) if (presets["band"] >> b) & 1}
    bits.add(("status", 6))
    return bits


def fine_window(presets):
    # the thermometer levels that the run may reach: units from low to high - 1 are kept single
    level = presets["fine_word"] >> 8
    return max(0, level - WINDOW_UNITS), min(255, level + WINDOW_UNITS)


def transistor_deck(folder, vdd, stop, presets, start):
    fine = {("fine_%02d" % (k // 16), k % 16): f"fine{k}" for k in range(255)}
    inputs = {("clocks", 15): "ckr", ("clocks", 14): "refb", ("clocks", 13): "div8", ("clocks", 12): "div32",
              ("clocks", 11): "ref_sync", ("clocks", 10): "divr", ("clocks", 9): "0", ("clocks", 8): "supply",
              ("clocks", 7): "0", ("clocks", 6): "por"}
    inputs.update({("q_top", k): f"q{32 + k}" for k in range(8)})
    inputs.update({("q_middle", k): f"q{16 + k}" for k in range(16)})
    inputs.update({("q_bottom", k): f"q{k}" for k in range(16)})
    outputs = {("status", 14 - k): f"band{4 - k}" for k in range(5)}
    outputs.update({("status", 9): "sd", ("status", 8): "tdc_cal1", ("status", 7): "tdc_cal0",
                    ("status", 6): "gate_en", ("status", 5): "lock", ("status", 2): "done",
                    ("status", 1): "ref_src", ("status", 0): "rst_n"})
    outputs.update(fine)
    band_nodes = "band4 band3 band2 band1 band0"
    fine_nodes = " ".join(f"fine{k}" for k in range(254, -1, -1))
    units = " + ".join(f"v(fine{k})" for k in range(255))
    return f"""perlite loop transistor run: every analog block as transistors, logic in d_cosim
{spice.header()}
{spice.cells(fit.LEAVES)}
{dco_tune.levels(presets["fine_word"] >> 8, range(*fine_window(presets)))}
{(ROOT / "circuits" / "perlite.sp").read_text()}
* the supply node is not called vdd: ngspice puts the parameter's value in place of a node named
* like a parameter from the 100th node of an instance line on
vsupply supply_source 0 {{vdd}}
rsupply supply_source supply {fit.PAD_OHMS}
xtop ref_in rst_n {band_nodes} {fine_nodes} sd tdc_cal1 tdc_cal0 gate_en {q_nodes()}
+ refb ckr ref_sync div8 div32 divr por outp outn clk_p clk_n supply 0 perlite
cload_p clk_p 0 200f
cload_n clk_n 0 200f
rref ref_src ref_in {fit.REFERENCE_OHMS}
{bridges(folder, "perlite_cosim", inputs, outputs, vdd, LOGIC_DELAY, start_inverted(presets), LOGIC_WIRE)}
ikick outn outp pulse(0 2m 0.1n 20p 20p 60p 1)
* started in lock: the tail bias and the tank's common mode at the values of the fit's warm run, a
* running oscillator at this corner, since the tail bias loop takes tens of nanoseconds to reach them
.ic v(xtop.vb_tail)={start['vb_tail']:.4f} v(outp)={start['common']:.4f} v(outn)={start['common']:.4f} v(xtop.clk)=0 v(xtop.clkb)={vdd:.4g} v(xtop.clk_out)=0 v(xtop.clkb_out)={vdd:.4g}
* clk and clkb are held apart at the operating point: from the buffer's mid-rail outputs the retiming
* clock's three inversions left divr undecided, and the logic's event loop never settled at tt. The
* output gate's clocks are held apart too: at mid-rail its divide-by-4 pair is a ring with no stable
* point, and the operating point fell back to a transient one again and again
* gmin stepping fails on this deck, and source stepping from these nodesets finds the operating point in
* seconds at tt and slow; where it fails, at fast, the supply ramp set in the control section takes over
.nodeset v(ref_in)=0 v(refb)=0 v(ref_sync)=0 v(ckr)=0
{fit.bias_nodesets("xtop.", vdd)}
* rshunt, a teraohm from every node, lets source stepping through where the dynamic flops float
* Trapezoidal integration rang at fast on nodes of a femtofarad or two (sd, the bias block's kick node)
* and on the supply's branch until the step fell under 1e-23 s. Gear does not ring; it moves the
* tank's frequency by about 0.1%, which the twin shares, so the difference of the two runs keeps it out.
.options method=gear klu gminsteps=0 noopiter rshunt=1e12
.control
set num_threads=1
* wrdata at 12 digits: at 7 a step under a femtosecond repeats a time
set numdgt=12
* XSPICE devices force trtol to 1 unless xtrtol is set. The counts and the sign of the correction do
* not hang on the vernier's last code, and the fit's tuning points are taken at this trtol.
set xtrtol=10
{fit.OPERATING_POINT}
save v(xtop.clk) v(refb) v(divr) v(lock) i(vsupply) v(rst_n) v(done) v(sd) {" ".join(f"v(fine{k})" for k in range(255))}
stop when v(done) > {vdd / 2:.4g}
tran 1p {stop:.6e} 0 {fit.LOOP_STEP * 1e12:.3g}p
let units = ({units}) / {vdd:.4g}
wrdata {folder}/loop.txt v(xtop.clk) v(refb) v(divr) v(lock) units i(vsupply) v(rst_n) v(sd)
rusage everything
.endc
.end
"""


def edges(wave, name, vdd, after=0.0):
    return fit.edges_after(wave["time"], wave[name], vdd / 2, after)


def target_code(presets):
    # half a dco period in tdc steps: norm counts 1/16 step a period
    return presets["norm"] / 32.0


def source_lag(params, presets):
    # source edge ahead of the divr crossing that puts the tdc at its target code
    return params["source"] + params["tdc_offset"] + target_code(presets) * params["tdc_step"]


def code_ready(params):
    # The bench reads the tdc code this long after it emits a reference edge: the bridge out of the
    # logic, the source to refb and the tdc's capture, plus a margin. Read earlier, at slow, the code was
    # the last period's. The correction must be known before the reference falls half a period later.
    ready = LOGIC_DELAY + params["source"] + params["tdc_capture"] + CODE_MARGIN
    if ready > REFERENCE / 2 - CODE_MARGIN:
        raise MeasurementError(f"the tdc code is ready only {ready * 1e12:.0f} ps after the reference edge")
    return ready


TRACE = "perlite_trace "


def read_trace(log):
    # one row a reference period: refb time ps, dco phase in cycles, units, band, code, lock, lor, tracking, placed
    # ngspice's progress line carries no newline, so a trace line can follow it on the same line
    rows = []
    for line in log.splitlines():
        found = line.find(TRACE)
        if found < 0:
            continue
        fields = line[found:].split()[1:]
        if len(fields) != 9:
            raise MeasurementError(f"garbled trace line: {line!r}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError as exc:
            raise MeasurementError(f"garbled trace line: {line!r}") from exc
    if len(rows) < 2:
        raise MeasurementError("the settling run traced fewer than two periods")
    return np.array(rows)


def pair_edges(time, edges, logged, tolerance=0.05e-12):
    # adc_bridge passes a crossing on one bridge delay after the time point that first sees it. That is
    # the accepted point that ends the step holding the crossing, or now and then a trial point inside
    # that step which ngspice then rejects, since d_cosim cannot take an event back.
    time = np.asarray(time, dtype=float)
    edges = np.asarray(edges, dtype=float)
    logged = np.asarray(logged, dtype=float)
    if edges.size == 0 or logged.shape != edges.shape:
        raise MeasurementError(f"{logged.size} logged refb edges against {edges.size} in the waveform")
    after = np.searchsorted(time, edges)
    if np.any(after < 1) or np.any(after >= time.size):
        raise MeasurementError("a refb edge lies outside the waveform")
    seen = logged - BRIDGE_DELAY
    inside = (seen >= time[after - 1] - tolerance) & (seen <= time[after] + tolerance)
    if not np.all(inside):
        worst = int(np.argmin(inside))
        raise MeasurementError(f"refb edge {worst} of the trace, {logged[worst] * 1e12:.3f} ps, lies outside the "
                               f"step that holds the waveform's crossing at {edges[worst] * 1e12:.3f} ps")
    return logged - edges


def traced_counts(logged, phase, refb, window=HOLD_PERIODS):
    # The traced phase is taken when refb reaches the logic, up to one analog time step after its
    # crossing, so it is moved back to the crossing before whole cycles are counted. In lock the
    # reference edges can sit on a DCO edge, where a count at the edges reads 31 and 33 in turn with
    # no cycle slipped, so the cycles are counted half a cycle away from the mean place of the
    # reference edges within a DCO cycle over the last window periods.
    moved = np.asarray(phase, dtype=float) - (np.asarray(logged, dtype=float) - np.asarray(refb, dtype=float)) / DCO_PERIOD
    place = np.angle(np.mean(np.exp(2j * np.pi * moved[-(window + 1):]))) / (2 * np.pi)
    return cycles_per_reference(moved - place - 0.5)


def step_response(refb, divr, step_index):
    # phase error of each period from the step on, less its mean over the two periods before
    if step_index < 2 or step_index >= refb.size:
        raise MeasurementError(f"step at period {step_index} of {refb.size}")
    error = phase_error(refb, divr)
    return error[step_index:] - error[step_index - 2:step_index].mean()


def settle_run(folder, params, presets, values, model_settle, vdd):
    folder = Path(folder)
    band = presets["band"]
    cosim.build("perlite_settle", folder, dict(
        BAND_PRESET=band, FINE_PRESET=presets["fine_word"], NORM_PRESET=presets["norm"],
        F_BAND_HZ=f"{values['f_band'][band]:.6e}", K_FINE_HZ=f"{values['k_fine'][band]:.6e}",
        DIV8_DELAY_PS=f"{params['div8'] * 1e12:.2f}", DIV32_DELAY_PS=f"{params['div32'] * 1e12:.2f}",
        DIVR_DELAY_PS=f"{params['divr'] * 1e12:.2f}", LEAD_PS=f"{LOGIC_DELAY * 1e12:.1f}",
        LAG_PS=f"{source_lag(params, presets) * 1e12:.2f}", SERVO_PERIODS=SERVO_PERIODS,
        TARGET_CODE=f"{target_code(presets):.4f}", STEP_ESTIMATE_PS=f"{params['tdc_step'] * 1e12:.3f}",
        CAPTURE_PS=f"{code_ready(params) * 1e12:.1f}",
        STEP_PS=f"{STEP * 1e12:.1f}", STEP_AFTER=SETTLE_STEP_AFTER, SETTLE_PERIODS=model_settle,
        HOLD_PERIODS=HOLD_PERIODS, CODE_WINDOW=CODE_WINDOW, MAX_PERIODS=SETTLE_CAP,
    ), timing=True, sources=logic_sources())
    deck = settle_deck(folder, vdd)
    log = spice.run(deck, folder, "settle", timeout=5400, stop_when=True)
    return settle_measure(folder, vdd, log, presets, count_devices(deck, None))


def settle_measure(folder, vdd, log, presets, devices):
    # the settling run's figures from its log, trace and waveform
    folder = Path(folder)
    trace = read_trace(log)
    placed = trace[:, 8].astype(int)
    step_edge = SERVO_PERIODS - 1 + SETTLE_STEP_AFTER
    if placed[-1] >= SETTLE_CAP:
        raise MeasurementError(f"the settling run reached its cap of {SETTLE_CAP} periods without settling")
    if not np.any(trace[placed >= SERVO_PERIODS, 7] == 1):
        raise MeasurementError("the logic never reached tracking")

    # edge times from the waveform, one row a placed reference edge
    wave = spice.read_wrdata(folder / "settle.txt", ["refb", "divr", "lock", "rst_n"], events=True)
    refb = edges(wave, "refb", vdd, trace[0, 0] * 1e-12 - 50e-12)
    refb = refb[:placed.size]
    pair_edges(wave["time"], refb, trace[:, 0] * 1e-12)
    divr = nearest(refb, edges(wave, "divr", vdd))
    tracked = placed >= SERVO_PERIODS - 1
    response = step_response(refb[tracked], divr[tracked], SETTLE_STEP_AFTER)

    counts = traced_counts(trace[:, 0] * 1e-12, trace[:, 1], refb)
    code_error = trace[1:, 4] - target_code(presets)
    lock_end = int(trace[-1, 5])
    return {
        "response": response, "lock": lock_end, "periods": int(placed[-1]),
        "after_step": int(placed[-1] - step_edge),
        "locked": locked(lock_end, counts, code_error, window=HOLD_PERIODS, codes=CODE_WINDOW),
        "cost": spice.run_cost(log, placed[-1] + 1), "devices": devices,
    }


def transistor_run(folder, params, presets, vdd, start, values, step=STEP):
    # the ten-period run, or with step=0 its twin
    folder = Path(folder)
    cosim.build("perlite_cosim", folder, dict(
        BAND_PRESET=presets["band"], FINE_PRESET=presets["fine_word"], NORM_PRESET=presets["norm"],
        FIRST_PS=f"{TRANSISTOR_FIRST * 1e12:.0f}", LAG_PS=f"{source_lag(params, presets) * 1e12:.2f}",
        OUTPUT_DELAY_PS=f"{LOGIC_DELAY * 1e12:.1f}", TARGET_CODE=f"{target_code(presets):.4f}",
        STEP_PS=f"{step * 1e12:.1f}", STEP_AFTER=TRANSISTOR_STEP_AFTER, LAST_EDGE=TRANSISTOR_STEP_AFTER + TRANSISTOR_PERIODS + 1,
    ), timing=True, sources=logic_sources())
    # the run ends on its own once the last edge has passed; the stop leaves room for a start-up edge
    stop = TRANSISTOR_FIRST + (TRANSISTOR_STEP_AFTER + TRANSISTOR_PERIODS + 6) * REFERENCE
    deck = transistor_deck(folder, vdd, stop, presets, start)
    devices = count_devices(deck, None)
    log = spice.run(deck, folder, "loop", timeout=5400, stop_when=True)
    return transistor_measure(folder, vdd, log, devices, fine_window(presets), values, presets["band"])


def mean_power_mw(time, current, vdd, start, stop):
    # supply power from the supply source's current, which flows out of its positive node
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.ndim != 1:
        raise MeasurementError("time and current must be equal 1-d arrays")
    return -dco_tune.window_mean(time, current, start, stop) * vdd * 1e3


def read_transistor_wave(folder):
    return spice.read_wrdata(Path(folder) / "loop.txt", ["clk", "refb", "divr", "lock", "units", "idd", "rst_n", "sd"],
                            events=True)


def transistor_phase(wave, vdd, least):
    # reference edges of the ten-period run from its first on, the divr edge paired with each, and the phase error
    refb = edges(wave, "refb", vdd, TRANSISTOR_FIRST)
    if refb.size < least:
        raise MeasurementError(f"only {refb.size} reference edges in the transistor run, {least} needed")
    refb = refb[:TRANSISTOR_STEP_AFTER + TRANSISTOR_PERIODS + 1]
    divr = nearest(refb, edges(wave, "divr", vdd))
    return refb, divr, phase_error(refb, divr)


def response_from_step(error):
    # the phase error from the step on, against its mean over the two periods before it
    after = TRANSISTOR_STEP_AFTER
    return error[after:] - error[after - 2:after].mean()


def inside_window(units, window):
    # the thermometer level stays where the units are single
    units = np.asarray(units, dtype=float)
    low, high = window
    if units.size == 0 or not np.all(np.isfinite(units)):
        raise MeasurementError("no usable fine level in the transistor run")
    return bool(units.min() >= low - 0.5 and units.max() <= high + 0.5)


def start_frequency(clk, start, stop):
    # mean dco frequency from the clk rising edges between two times
    clk = np.asarray(clk, dtype=float)
    inside = clk[(clk >= start) & (clk <= stop)]
    if inside.size < 3:
        raise MeasurementError(f"only {inside.size} clk edges between {start:.4g} and {stop:.4g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def model_frequency(values, band, units):
    # the model's dco at a band and a mean count of units, sigma-delta unit included
    return values["f_band"][band] - values["k_fine"][band] * units


def transistor_measure(folder, vdd, log, devices, window, values, band):
    # the ten-period run's figures from its log and waveform
    folder = Path(folder)
    if not re.search(r"condition met: stop\s+when", log):
        raise MeasurementError("the transistor run ended before its last reference period")

    wave = read_transistor_wave(folder)
    refb, divr, error = transistor_phase(wave, vdd, TRANSISTOR_STEP_AFTER + TRANSISTOR_PERIODS + 1)
    clk = edges(wave, "clk", vdd)
    units = np.interp(refb, wave["time"], wave["units"])
    power = mean_power_mw(wave["time"], wave["idd"], vdd, refb[TRANSISTOR_STEP_AFTER], refb[-1])

    # the dco before the step, against the fitted model at the same mean code
    first, step = refb[0], refb[TRANSISTOR_STEP_AFTER]
    frequency = start_frequency(clk, first, step)
    code = dco_tune.window_mean(wave["time"], wave["units"] + wave["sd"] / vdd, first, step)
    fitted = model_frequency(values, band, code)
    return {"counts": periods_per_reference(divr, clk), "window_counts": periods_per_reference(refb, clk),
            "error": error, "units": units, "power_mw": power, "devices": devices,
            "inside": inside_window(wave["units"], window), "frequency": frequency, "fitted": fitted,
            "offset_hz": frequency - fitted,
            "cost": spice.run_cost(log, (refb[-1] - refb[0]) / DCO_PERIOD), "refb": refb}


def kick(units, after, periods=KICK_PERIODS):
    # the fine level's largest move in the periods after the step, against its mean over the two before
    units = np.asarray(units, dtype=float)
    if after < 2 or units.ndim != 1 or units.size < after + 1 + periods:
        raise MeasurementError(f"{units.size} fine levels do not span the step at {after} and {periods} periods after")
    if not np.all(np.isfinite(units)):
        raise MeasurementError("fine level holds a non-finite value")
    moves = units[after + 1:after + 1 + periods] - units[after - 2:after].mean()
    return float(moves[np.argmax(np.abs(moves))])


def kick_agrees(measured, expected, share=KICK_SHARE):
    # the transistor loop's proportional move has the model's sign and at least a share of its size
    if not (np.isfinite(measured) and np.isfinite(expected)) or expected == 0:
        raise MeasurementError(f"the model's fine level does not move after the step ({expected!r})")
    return bool(np.sign(measured) == np.sign(expected) and abs(measured) >= share * abs(expected))


def twin_difference(run, twin):
    # The twin starts from the same presets and differs only in the step, so its warm-up, supply and
    # frequency offset are the stepped run's own and cancel in the difference of the two. Before the
    # step the two runs are the same run.
    after = TRANSISTOR_STEP_AFTER
    if run["error"].shape != twin["error"].shape or run["units"].shape != twin["units"].shape:
        raise MeasurementError("the ten-period run and its twin hold different numbers of periods")
    before = np.abs(run["error"][:after] - twin["error"][:after])
    if np.any(before > TWIN_TOLERANCE * 1e12):
        raise MeasurementError(f"the twin differs from the run by {before.max():.3f} ps before the step")
    return response_from_step(run["error"]) - response_from_step(twin["error"]), run["units"] - twin["units"]


def transistor_figures(run, twin, window, expected_kick):
    # ten divr periods after the step in both runs, 32 dco periods each; against the twin, a fine level
    # that moves the way the model's does right after the step and a phase error that falls
    after = TRANSISTOR_STEP_AFTER
    counts = np.concatenate([r["counts"][after:after + TRANSISTOR_PERIODS] for r in (run, twin)])
    whole = counts.size == 2 * TRANSISTOR_PERIODS and bool(np.all(counts == 32))
    reference = run["window_counts"][after:after + TRANSISTOR_PERIODS]
    response, units = twin_difference(run, twin)
    moved = kick(units, after)
    kicked = kick_agrees(moved, expected_kick)
    corrected = response[0] > 0.5 * STEP * 1e12 and response[-1] < response[0]
    alone = response_from_step(run["error"])
    print(f"transistor_counts_ok = {int(whole)}")
    print(f"transistor_counts_min = {counts.min()}")
    print(f"transistor_counts_max = {counts.max()}")
    print(f"transistor_window_counts_min = {reference.min()}")
    print(f"transistor_window_counts_max = {reference.max()}")
    print(f"transistor_step_ps = {response[0]:.1f}")
    print(f"transistor_error_end_ps = {response[-1]:.1f}")
    print(f"transistor_alone_step_ps = {alone[0]:.1f}")
    print(f"transistor_alone_error_end_ps = {alone[-1]:.1f}")
    print(f"twin_drift_ps = {twin['error'][-1] - twin['error'][after - 1]:.1f}")
    print(f"transistor_correction_ok = {int(corrected)}")
    print(f"transistor_kick_units = {moved:.1f}")
    print(f"model_kick_units = {expected_kick:.1f}")
    print(f"transistor_kick_ok = {int(kicked)}")
    print(f"transistor_units_moved = {run['units'][-1] - run['units'][after]:.1f}")
    print(f"transistor_window_low = {window[0]}")
    print(f"transistor_window_high = {window[1]}")
    print(f"transistor_window_ok = {int(run['inside'] and twin['inside'])}")
    print(f"transistor_frequency_ghz = {run['frequency'] / 1e9:.6f}")
    print(f"transistor_fitted_ghz = {run['fitted'] / 1e9:.6f}")
    print(f"transistor_offset_ppm = {1e6 * run['offset_hz'] / run['fitted']:.0f}")
    print(f"transistor_power_mw = {run['power_mw']:.2f}", flush=True)
    return whole and kicked and corrected, response


def compared(model, response):
    # the worst difference over the periods that both hold
    span = min(response.size, model.size)
    return model_error_pct(model[:span], response[:span])


def model_response(params_path, presets, periods, folder):
    # the model's response to the same step from the same presets, one value a reference period, and its
    # fine level from two periods before the step
    # the model waits for its own lock before the step, within the same number of periods
    model = run_model.run_step(params_path, presets["band"], presets["fine_word"], presets["norm"],
                               STEP * 1e12, max(periods, SETTLE_CAP), folder)
    first = int(np.argmax(model["stepped"]))
    response = (model["phase_ps"][first:] - model["phase_ps"][first - 2:first].mean())[:periods]
    return response, model["fine"][first - 2:first + periods]


def main():
    folder = spice.workdir(ROOT / "build" / "loop")
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.corner()["vdd"]

    # block fit
    started = time.time()
    tuning, delays, tdc, start, costs = fit.fit_blocks(folder / "fit")
    fit.print_costs(costs)
    values = fit.write_params(folder / "params.txt", tuning, delays, tdc)
    fit.print_warm(values, start)
    params = dict(delays, tdc_step=tdc["step"], tdc_offset=tdc["offset"], tdc_capture=tdc["capture"])
    print(f"fit_minutes = {(time.time() - started) / 60:.2f}")

    # the model's locked codes at this corner, its step response and its settling time
    presets = run_model.run_reset(folder / "params.txt", folder / "model")
    if not presets["locked"]:
        print("the model did not lock from reset at this corner", file=sys.stderr)
        return 1
    for key in ("band", "fine_word", "norm"):
        print(f"preset_{key} = {presets[key]}")
    model, model_fine = model_response(folder / "params.txt", presets, SETTLE_CAP, folder / "model")
    model_kick = kick(model_fine, 2)
    model_settle = settling_periods(model, tdc["step"] * 1e12, tail=HOLD_PERIODS)
    print(f"model_settle_periods = {model_settle}")

    # the settling run, the ten-period run and its twin without the step side by side, one ngspice each
    started = time.time()
    with ProcessPoolExecutor(max_workers=3) as pool:
        # the run stops once lock has held for HOLD_PERIODS and the model's settling time has passed
        after_step = model_settle + SETTLE_MARGIN
        settling = pool.submit(settle_run, folder / "settle", params, presets, values, after_step, vdd)
        transistors = pool.submit(transistor_run, folder / "transistor", params, presets, vdd, start, values)
        twins = pool.submit(transistor_run, folder / "twin", params, presets, vdd, start, values, 0.0)
        run, twin = transistors.result(), twins.result()
        print(f"transistor_minutes = {(time.time() - started) / 60:.2f}")
        spice.print_cost("transistor", run["cost"], run["devices"], "dco_cycle")
        spice.print_cost("twin", twin["cost"], twin["devices"], "dco_cycle")
        transistor_ok, response = transistor_figures(run, twin, fine_window(presets), model_kick)
        logic_ok = logic_power.print_power(folder / "power", folder / "params.txt", presets, run["power_mw"])

        # the ten periods against the model from the same presets, on the difference with the twin; a run
        # whose level left its single units simulated the wrong bank, so it is compared with nothing
        inside = run["inside"] and twin["inside"]
        if inside:
            transistor_error = compared(model, response)
            print(f"transistor_model_error_pct = {transistor_error:.1f}", flush=True)
            span = min(model.size, response.size)
            np.savetxt(folder / "ten_period_response.txt", np.column_stack([model[:span], response[:span]]),
                       header="model_ps transistor_ps, the ten-period run less its twin, one row a reference "
                              "period from the step on", fmt="%.3f")

        settle = settling.result()
        print(f"settle_minutes = {(time.time() - started) / 60:.2f}")
        spice.print_cost("settle", settle["cost"], settle["devices"], "reference_period")

    print(f"settle_periods = {settle['periods']}")
    print(f"settle_periods_after_step = {settle['after_step']}")
    print(f"settle_lock = {settle['lock']}")
    print(f"settle_locked = {int(settle['locked'])}")
    span = min(model.size, settle["response"].size)
    if span < model_settle:
        raise MeasurementError(f"only {span} periods after the step, the model settles in {model_settle}")
    settle_error = model_error_pct(model[:span], settle["response"][:span])
    print(f"settle_model_error_pct = {settle_error:.1f}")
    np.savetxt(folder / "step_response.txt", np.column_stack([model[:span], settle["response"][:span]]),
               header="model_ps settle_ps, one row a reference period from the step on", fmt="%.3f")
    if not inside:
        low, high = fine_window(presets)
        raise MeasurementError(f"the ten-period run's fine level left its single units, {low} to {high}")

    print(f"model_error_pct = {max(settle_error, transistor_error):.1f}")
    print(f"locked = {int(settle['locked'] and transistor_ok)}")
    return 0 if logic_ok else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasurementError, PhaseError, run_model.ModelError, OSError) as exc:
        print(f"loop: {exc}", file=sys.stderr)
        sys.exit(1)
    finally:
        spice.print_core_minutes()
