import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import run_model  # noqa: E402
from meas import cosim, spice  # noqa: E402
from meas.lock import cycles_per_reference, locked, model_error_pct, periods_per_reference  # noqa: E402
from meas.netlist import count_devices  # noqa: E402
from meas.phase import nearest, phase_error  # noqa: E402
from meas.waveform import MeasurementError, crossings  # noqa: E402

REFERENCE = 8e-9
STEP = 100e-12
STEP_AFTER = 20
TRANSISTOR_STEP_AFTER = 2
SETTLE_PERIODS = 280
TRANSISTOR_WARMUP = 16e-9
SETTLE_WARMUP = 8e-9
TRANSISTOR_PERIODS = 10
LOGIC_POWER_MW = 3.0
LOGIC_DELAY = "400p"


def q_nodes():
    return " ".join(f"q{k}" for k in range(39, -1, -1))


def reference_parameters(lag, warmup, step_after):
    return {"WARMUP_PS": f"{warmup * 1e12:.1f}", "LAG_PS": f"{lag * 1e12:.2f}",
            "STEP_PS": f"{STEP * 1e12:.1f}", "STEP_AFTER": step_after}


def logic_sources():
    return sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches" / "cosim" / "reference_source.v"]


def bridges(folder, top, inputs, outputs, vdd):
    # d_cosim with its bits in the order of the shim's header
    in_bits = cosim.ports(folder, top, "input")
    out_bits = cosim.ports(folder, top, "output")
    digital_in = [f"d_{name}_{k}" for name, k in in_bits]
    digital_out = [f"d_{name}_{k}" for name, k in out_bits]
    lines = [
        f".model to_logic adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p",
        f".model from_logic dac_bridge out_low=0 out_high={vdd:.4g} t_rise=40p t_fall=40p input_load=1f",
        f"alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] logic_model",
    ]

    # one bridge a bit: ngspice 45 crashed on a dac_bridge of 270 bits
    for digital, bit in zip(digital_in, in_bits):
        lines.append(f"ain_{digital} [{inputs.get(bit, '0')}] [{digital}] to_logic")
    for digital, bit in zip(digital_out, out_bits):
        if bit in outputs:
            node = outputs[bit]
            lines.append(f"aout_{digital} [{digital}] [{node}_drive] from_logic")
            lines.append(f"rdrive_{node} {node}_drive {node} 100")
    return "\n".join(lines)


def settle_deck(folder, vdd, lag):
    inputs = {("clocks", 7): "ckr", ("clocks", 6): "refb", ("clocks", 5): "ref_sync"}
    inputs.update({("q_top", k): f"q{32 + k}" for k in range(8)})
    inputs.update({("q_middle", k): f"q{16 + k}" for k in range(16)})
    inputs.update({("q_bottom", k): f"q{k}" for k in range(16)})
    outputs = {("dividers", 7): "div8", ("dividers", 6): "div32", ("dividers", 5): "divr", ("dividers", 4): "divr2",
               ("dividers", 3): "ref_src", ("dividers", 2): "rst_n",
               ("status", 7): "tdc_cal1", ("status", 6): "tdc_cal0", ("status", 4): "lock"}
    stop = SETTLE_WARMUP + (SETTLE_PERIODS + 3) * REFERENCE
    return f"""perlite loop settling run: behavioural oscillator and dividers, transistor reference path and tdc
{spice.header()}
{spice.cells(["ref_path", "tdc"])}
vsupply supply 0 {{vdd}}
xref ref_in div8 refb ref_sync ckr supply 0 ref_path
xtdc refb divr divr2 tdc_cal1 tdc_cal0 {q_nodes()} supply 0 tdc
cload_div8 div8 0 10f
cload_div32 div32 0 10f
rref ref_src ref_in 50
{bridges(folder, "perlite_settle", inputs, outputs, vdd)}
.model logic_model d_cosim simulation="./perlite_settle.so" delay=1p
* at the default trtol of 7 the vernier edges drift by up to 20 ps a stage
.options method=trap trtol=1
.control
set num_threads=1
save v(refb) v(divr) v(lock) v(rst_n)
tran 1p {stop:.6e} 0 200p
wrdata {folder}/settle.txt v(refb) v(divr) v(lock) v(rst_n)
.endc
.end
"""


def transistor_deck(folder, vdd, lag):
    fine = {("fine_%02d" % (k // 16), k % 16): f"fine{k}" for k in range(255)}
    inputs = {("clocks", 15): "ckr", ("clocks", 14): "refb", ("clocks", 13): "div8", ("clocks", 12): "div32",
              ("clocks", 11): "ref_sync", ("clocks", 10): "divr", ("clocks", 9): "0", ("clocks", 8): "supply",
              ("clocks", 7): "0"}
    inputs.update({("q_top", k): f"q{32 + k}" for k in range(8)})
    inputs.update({("q_middle", k): f"q{16 + k}" for k in range(16)})
    inputs.update({("q_bottom", k): f"q{k}" for k in range(16)})
    outputs = {("status", 14 - k): f"band{4 - k}" for k in range(5)}
    outputs.update({("status", 9): "sd", ("status", 8): "tdc_cal1", ("status", 7): "tdc_cal0",
                    ("status", 6): "gate_en", ("status", 5): "lock", ("status", 1): "ref_src", ("status", 0): "rst_n"})
    outputs.update(fine)
    band_nodes = "band4 band3 band2 band1 band0"
    fine_nodes = " ".join(f"fine{k}" for k in range(254, -1, -1))
    stop = TRANSISTOR_WARMUP + (TRANSISTOR_PERIODS + 3) * REFERENCE
    units = " + ".join(f"v(fine{k})" for k in range(255))
    return f"""perlite loop transistor run: every analog block as transistors, logic in d_cosim
{spice.header()}
{spice.cells(fit.LEAVES)}
{fit.levels()}
{(ROOT / "circuits" / "perlite.sp").read_text()}
* the supply node is not called vdd: ngspice puts the parameter's value in place of a node named
* like a parameter from the 100th node of an instance line on
vsupply supply 0 {{vdd}}
xtop ref_in rst_n {band_nodes} {fine_nodes} sd tdc_cal1 tdc_cal0 gate_en {q_nodes()}
+ refb ckr ref_sync div8 div32 divr outp outn clk_p clk_n supply 0 perlite
cload_p clk_p 0 200f
cload_n clk_n 0 200f
rref ref_src ref_in 50
{bridges(folder, "perlite_cosim", inputs, outputs, vdd)}
.model logic_model d_cosim simulation="./perlite_cosim.so" delay={LOGIC_DELAY}
ikick outn outp pulse(0 2m 0.1n 20p 20p 60p 1)
* at the default trtol of 7 the vernier edges drift by up to 20 ps a stage
.options method=trap trtol=1
.control
set num_threads=1
save v(xtop.clk) v(refb) v(divr) v(lock) i(vsupply) v(rst_n) {" ".join(f"v(fine{k})" for k in range(255))}
tran 1p {stop:.6e} 0 {fit.LOOP_STEP * 1e12:.3g}p
let units = ({units}) / {vdd:.4g}
wrdata {folder}/loop.txt v(xtop.clk) v(refb) v(divr) v(lock) units i(vsupply) v(rst_n)
rusage totalcputime
.endc
.end
"""


def edges(wave, name, vdd, after=0.0):
    return fit.edges_after(wave["time"], wave[name], vdd / 2, after)


def lock_point(params, presets):
    # ref_in ahead of divr so that the tdc reads half a period
    return params["ref"] + params["tdc_offset"] + presets["norm"] / 32.0 * params["tdc_step"]


def placed_periods(wave, vdd):
    # reference periods after reset release, refb edge and its divr edge
    release = crossings(wave["time"], wave["rst_n"], vdd / 2)
    if release.size != 1:
        raise MeasurementError(f"reset released {release.size} times")
    refb = edges(wave, "refb", vdd, release[0] - 0.5e-9)
    divr = nearest(refb, edges(wave, "divr", vdd))
    return refb, divr


def read_trace(log):
    # lines the behavioural oscillator prints at each refb edge: time ps, dco cycles, units, band, code, lock, lor
    rows = []
    for line in log.splitlines():
        if line.startswith("trace "):
            fields = line.split()[1:]
            if len(fields) != 7:
                raise MeasurementError(f"garbled trace line: {line!r}")
            rows.append([float(x) for x in fields])
    if not rows:
        raise MeasurementError("the settling run printed no trace")
    return np.array(rows)


def settle_run(folder, params, presets, values, vdd):
    folder = Path(folder)
    band = presets["band"]
    cosim.build("perlite_settle", folder, dict(reference_parameters(lock_point(params, presets), SETTLE_WARMUP, STEP_AFTER),
        BAND_PRESET=band, FINE_PRESET=presets["fine_word"], NORM_PRESET=presets["norm"],
        F_BAND_HZ=f"{values['f_band'][band]:.6e}", K_FINE_HZ=f"{values['k_fine'][band]:.6e}",
        DIV8_DELAY_PS=f"{params['div8'] * 1e12:.2f}", DIV32_DELAY_PS=f"{params['div32'] * 1e12:.2f}",
        DIVR_DELAY_PS=f"{params['divr'] * 1e12:.2f}",
    ), timing=True, sources=logic_sources())
    spice.run(settle_deck(folder, vdd, lock_point(params, presets)), folder, "settle", timeout=3600)

    wave = spice.read_wrdata(folder / "settle.txt", ["refb", "divr", "lock", "rst_n"])
    refb, divr = placed_periods(wave, vdd)
    error = phase_error(refb, divr)
    response = error - error[STEP_AFTER - 2:STEP_AFTER].mean()

    trace = read_trace((folder / "settle.log").read_text())
    trace = trace[trace[:, 0] * 1e-12 > refb[0] - 1e-12]
    if trace.shape[0] < SETTLE_PERIODS:
        raise MeasurementError(f"settling trace holds {trace.shape[0]} of {SETTLE_PERIODS} periods")
    counts = cycles_per_reference(trace[:, 1])
    code_error = trace[:, 4] - presets["norm"] / 32.0
    lock_end = int(wave["lock"][-1] > vdd / 2)
    return {"response": response, "counts": counts, "code_error": code_error, "lock": lock_end,
            "locked": locked(lock_end, counts, code_error)}


def transistor_run(folder, params, presets, vdd):
    folder = Path(folder)
    cosim.build("perlite_cosim", folder, dict(
        reference_parameters(lock_point(params, presets), TRANSISTOR_WARMUP, TRANSISTOR_STEP_AFTER),
        BAND_PRESET=presets["band"], FINE_PRESET=presets["fine_word"], NORM_PRESET=presets["norm"], TRACK_START=1,
    ), timing=True, sources=logic_sources())
    deck = transistor_deck(folder, vdd, lock_point(params, presets))
    devices = count_devices(deck)
    spice.run(deck, folder, "loop", timeout=7200)
    log = (folder / "loop.log").read_text()
    match = re.search(r"Total CPU time \(seconds\) = ([0-9.]+)", log)
    if not match:
        raise MeasurementError("ngspice printed no CPU time")
    points = re.search(r"No. of Data Rows : (\d+)", log)

    wave = spice.read_wrdata(folder / "loop.txt", ["clk", "refb", "divr", "lock", "units", "idd", "rst_n"])
    refb, divr = placed_periods(wave, vdd)
    counts = periods_per_reference(refb, edges(wave, "clk", vdd))
    error = phase_error(refb, divr)
    units = np.interp(refb, wave["time"], wave["units"])
    keep = wave["time"] > refb[0]
    power = -np.mean(wave["idd"][keep]) * vdd * 1e3 + LOGIC_POWER_MW
    return {"counts": counts, "error": error, "units": units, "power_mw": power, "devices": devices,
            "cpu_s": float(match.group(1)), "points": int(points.group(1)) if points else 0,
            "lock": int(wave["lock"][-1] > vdd / 2)}


def transistor_figures(run):
    # ten reference periods on transistors, started in lock: 32 dco periods each and a correction of the right sign
    print(f"devices = {run['devices']}")
    print(f"transistor_cpu_s = {run['cpu_s']:.0f}")
    if run["points"]:
        print(f"ms_per_step = {1e3 * run['cpu_s'] / run['points']:.1f}")
    after = TRANSISTOR_STEP_AFTER
    window = run["counts"][after:after + TRANSISTOR_PERIODS]
    whole = window.size == TRANSISTOR_PERIODS and bool(np.all(window == 32))
    late = run["error"][after] - run["error"][after - 1]
    corrected = late > 0 and run["units"][-1] < run["units"][after] and run["error"][-1] < run["error"][after]
    print(f"transistor_counts_ok = {int(whole)}")
    print(f"transistor_correction_ok = {int(corrected)}")
    print(f"power_mw = {run['power_mw']:.2f}", flush=True)
    run["locked"] = whole and corrected and run["lock"]


def main():
    folder = spice.workdir(ROOT / "build" / "loop")
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.corner()["vdd"]

    # block fit and the model's locked codes at this corner
    started = time.time()
    frequencies, delays = fit.measure_timing(folder / "fit")
    tdc = fit.measure_tdc(folder / "tdc")
    values = fit.write_params(folder / "params.txt", frequencies, delays, tdc)
    params = dict(delays, tdc_step=tdc["step"], tdc_offset=tdc["offset"])
    print(f"fit_minutes = {(time.time() - started) / 60:.2f}")
    presets = run_model.run_reset(folder / "params.txt", folder / "model")
    if not presets["locked"]:
        print("the model did not lock from reset at this corner", file=sys.stderr)
        return 1
    for name in ("band", "fine_word", "norm"):
        print(f"preset_{name} = {presets[name]}")

    # the settling run and the transistor run side by side, one ngspice each
    started = time.time()
    with ProcessPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settle_run, folder / "settle", params, presets, values, vdd)
        transistors = pool.submit(transistor_run, folder / "transistor", params, presets, vdd)
        for done in as_completed([settling, transistors]):
            if done is transistors:
                run = done.result()
                print(f"transistor_minutes = {(time.time() - started) / 60:.2f}", flush=True)
                transistor_figures(run)
            else:
                settle = done.result()
                print(f"settle_minutes = {(time.time() - started) / 60:.2f}", flush=True)
                print(f"settle_locked = {int(settle['locked'])}", flush=True)

    model = run_model.run_step(folder / "params.txt", presets["band"], presets["fine_word"], presets["norm"],
                               STEP * 1e12, SETTLE_PERIODS, folder / "model")
    first = int(np.argmax(model["stepped"]))
    model_response = model["phase_ps"][first:] - model["phase_ps"][first - 2:first].mean()
    settle_response = settle["response"][STEP_AFTER:]
    span = min(model_response.size, settle_response.size)
    if span < 250:
        raise MeasurementError(f"only {span} periods after the step to compare")
    print(f"model_error_pct = {model_error_pct(model_response[:span], settle_response[:span]):.1f}")
    np.savetxt(folder / "step_response.txt", np.column_stack([model_response[:span], settle_response[:span]]),
               header="model_ps settle_ps, one row a reference period from the step on", fmt="%.3f")

    print(f"locked = {int(settle['locked'] and run['locked'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
