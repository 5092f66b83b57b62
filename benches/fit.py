import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dco_tune  # noqa: E402
from meas import spice  # noqa: E402
from meas.netlist import VARACTOR_CELLS, count_devices, varactor_rfmode  # noqa: E402
from meas.waveform import MeasurementError, crossings  # noqa: E402

LEAVES = ["coil", "dco_core", "band_bank", "varactor_unit", "varactor_group", "dco_buffer", "divider", "ref_path", "tdc",
          "bias", "out_gate", "decap"]
REFERENCE = 8e-9
REFERENCE_START = 2.2e-9
LOOP_STEP = 4e-12

# tuning points for the fit, and the reset codes for the divider's delays
POINTS = [(0, 0), (16, 0), (16, 255), (31, 0)]
RESET_CODES = (16, 128)
# the oscillator starts from its operating point and a kick; at slow it runs steadily only after 5 ns
TIMING_SETTLED = 6e-9
TIMING_STOP = 22e-9
# cycles of each tuning point inside its window
TUNING_MEASURE = 8

# source stepping from the nodesets finds the operating point at tt and slow; at fast, with the output gate's
# clock drivers at mid-rail, it fails, and a supply ramp over 1 ns in a transient with 5 ps steps takes over
OPERATING_POINT = "optran 0 0 1 5p 1n 1n"
# At ss and -40 C source stepping fails too, and the 1 ns ramp pulls the bias block's kick node to -0.3 V,
# from which the beta multiplier needs about 100 ns to start. The fit deck's transient operating point runs
# that long, at 50 ps steps, which it takes only where source stepping fails.
FIT_OPERATING_POINT = "optran 0 0 1 50p 100n 1n"

# the loop's bridges: edge, drive resistor, and the 50 ohm reference source behind it
BRIDGE_EDGE = 40e-12
BRIDGE_OHMS = 100
REFERENCE_OHMS = 50
# the supply pad and its bond wire
PAD_OHMS = 0.5


def bias_nodesets(prefix, vdd):
    # the beta multiplier's running state at tt, the pmos gate taken from the supply; at ss and -40 C the
    # operating point found the zero-current state from the values of the multiplier before its cascodes
    return (f".nodeset v({prefix}xbias.vbn)=0.35 v({prefix}xbias.vbp)={vdd - 0.51:.3f} v({prefix}xbias.vcas)=0.49 "
            f"v({prefix}xbias.cas_gate)=0.45 v({prefix}vb_tail)=0.37")


def bus(prefix, width, value):
    return [(f"{prefix}{k}", (value >> k) & 1) for k in range(width - 1, -1, -1)]


def fine_nodes():
    return " ".join(f"fine{k}" for k in range(254, -1, -1))


def code_sources(band, units, vdd):
    # band bits and the fine bank held at one code through 1 k
    lines = []
    for bit in range(5):
        lines.append(f"vband{bit} band{bit}_src 0 {vdd if (band >> bit) & 1 else 0:.4g}")
        lines.append(f"rband{bit} band{bit}_src band{bit} 1k")
    lines.append(f"vfine fine_src 0 {vdd:.4g}")
    lines.append("rfine fine_src fine_on 10")
    lines += [f"rfine{k} {'fine_on' if k < units else '0'} fine{k} 1k" for k in range(255)]
    lines.append("rsd sd 0 1k")
    return "\n".join(lines)


def timing_deck(vdd, folder):
    band_nodes = "band4 band3 band2 band1 band0"
    return f"""perlite fit run: dco tuning points and divider delays
{spice.header()}
{spice.cells(["coil", "dco_core", "band_bank", "varactor_unit", "varactor_group", "dco_buffer", "divider", "bias",
              "out_gate", "decap"])}
{dco_tune.levels(RESET_CODES[1])}
vsupply supply_source 0 {{vdd}}
rsupply supply_source supply {PAD_OHMS}
xdecap supply 0 decap
xbias vb_tail iref por supply 0 bias
xdco outp outn {band_nodes} {fine_nodes()} sd vb_tail supply 0 dco
xbuffer outp outn clk clkb supply 0 dco_buffer
xbuffer_out outp outn clk_out clkb_out supply 0 dco_buffer
xdivider clk clkb div8 div32 divr divr2 supply 0 divider
cload_div8 div8 0 15f
cload_div32 div32 0 10f
cload_divr divr 0 20f
cload_divr2 divr2 0 20f
cwire_clk clk 0 5f
cwire_clkb clkb 0 5f
* the output gate, open, on its own buffer
cwire_clk_out clk_out 0 5f
cwire_clkb_out clkb_out 0 5f
vgate gate_en 0 {{vdd}}
vreset rst_n 0 {{vdd}}
vpor por 0 0
xgate clk_out clkb_out gate_en rst_n por clk_p clk_n supply 0 out_gate
cload_p clk_p 0 200f
cload_n clk_n 0 200f
{code_sources(*RESET_CODES, vdd)}
ikick outn outp pulse(0 2m 0.1n 20p 20p 60p 1)
* the gate's clocks held apart at the operating point: at mid-rail its divide-by-4 pair is a ring
.ic v(clk_out)=0 v(clkb_out)={vdd:.4g}
* the operating point at fast finds the bias block's zero-current state without a nodeset, and gmin
* stepping fails on this deck where source stepping with rshunt, a teraohm from every node, succeeds
{bias_nodesets("", vdd)}
.options method=trap klu gminsteps=0 noopiter rshunt=1e12
.control
set num_threads=1
{FIT_OPERATING_POINT}
save v(clk) v(div8) v(div32) v(divr) i(vsupply)
tran 1p {TIMING_STOP:.6e} 0 {LOOP_STEP * 1e12:.3g}p
wrdata {folder}/fit.txt v(clk) v(div8) v(div32) v(divr) i(vsupply)
rusage everything
.endc
.end
"""


def reference_deck(vdd, folder):
    # the receiver and retimer from the loop's reference source and a 500 MHz div8 with the chip's edges
    edge = f"{BRIDGE_EDGE * 1e12:.0f}p"
    return f"""perlite fit run: reference path delays
{spice.header()}
{spice.cells(["ref_path"])}
vdd vdd 0 {{vdd}}
vref ref_src 0 pulse(0 {{vdd}} {REFERENCE_START * 1e9:.3f}n {edge} {edge} 3.96n 8n)
rref ref_src ref_in {BRIDGE_OHMS + REFERENCE_OHMS}
* div8 through a copy of the divider's output stage and the chip's wire
vdiv div8_src 0 pulse(0 {{vdd}} 0.2n 50p 50p 0.95n 2n)
xdiv8_1_p div8_b div8_src vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xdiv8_1_n div8_b div8_src 0 0 sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xdiv8_2_p div8 div8_b vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
xdiv8_2_n div8 div8_b 0 0 sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
cwire_div8 div8 0 10f
xref ref_in div8 refb ref_sync ckr vdd 0 ref_path
cload_refb refb 0 20f
.options method=trap klu
.control
set num_threads=1
save v(ref_in) v(refb) v(div8) v(ckr)
tran 1p 34n 0 20p
wrdata {folder}/reference.txt v(ref_in) v(refb) v(div8) v(ckr)
rusage everything
.endc
.end
"""


def dco_fit(frequencies):
    # f = f0 / sqrt(1 + band * b + units * u), from the four tuning points
    # A bank that tunes the wrong way is fitted with its own sign and left to the model, whose lock row
    # then fails, because a refusal here would read as a broken bench rather than a broken circuit.
    f0, f16, f16_full, f31 = (frequencies[key] for key in POINTS)
    if not all(np.isfinite(value) and value > 0 for value in (f0, f16, f16_full, f31)):
        raise MeasurementError(f"unusable tuning points: {f0:.4g} {f16:.4g} {f16_full:.4g} {f31:.4g} Hz")
    band_ratio = ((f0 / f31) ** 2 - 1.0) / 31.0
    unit_ratio = ((f0 / f16_full) ** 2 - (f0 / f16) ** 2) / 255.0
    corners = [1.0 + band * band_ratio + units * unit_ratio for band in (0, 31) for units in (0, 255)]
    if min(corners) <= 0:
        raise MeasurementError(f"no tank fits the points: {band_ratio:.3g} a band, {unit_ratio:.3g} a unit")
    residual = f0 / np.sqrt(1.0 + 16 * band_ratio) / f16 - 1.0
    return f0, band_ratio, unit_ratio, residual


def fitted_frequency(values, band, units):
    return values["f0"] / np.sqrt(1.0 + band * values["band_ratio"] + units * values["unit_ratio"])


def print_warm(values, start):
    # the warm run's steady state, and the fit against its frequency at the reset codes
    check = start["frequency"] / fitted_frequency(values, *RESET_CODES) - 1.0
    print(f"warm_vb_tail_v = {start['vb_tail']:.4f}")
    print(f"warm_common_v = {start['common']:.4f}")
    print(f"warm_frequency_ghz = {start['frequency'] / 1e9:.5f}")
    print(f"fit_check_ppm = {check * 1e6:.0f}")
    print(f"varactor_rfmode = {varactor_rfmode(spice.cells(list(VARACTOR_CELLS)))}", flush=True)


def band_table(f0, band_ratio, unit_ratio):
    bands = np.arange(32)
    top = f0 / np.sqrt(1.0 + bands * band_ratio)
    bottom = f0 / np.sqrt(1.0 + bands * band_ratio + 255 * unit_ratio)
    return top, (top - bottom) / 255.0


def delay_after(edges, clock, most=1e-9):
    # median delay from the latest clock edge before each edge
    index = np.searchsorted(clock, edges) - 1
    keep = index >= 0
    delays = edges[keep] - clock[index[keep]]
    delays = delays[delays < most]
    if delays.size == 0:
        raise MeasurementError("no edge follows a clock edge")
    return float(np.median(delays))


def measure_timing(folder):
    # the divider's delays and the supply current at the reset codes
    folder = Path(folder)
    vdd = spice.corner()["vdd"]
    half = vdd / 2.0
    deck = timing_deck(vdd, folder)
    log = spice.run(deck, folder, "fit")
    wave = spice.read_wrdata(folder / "fit.txt", ["clk", "div8", "div32", "divr", "idd"])
    time = wave["time"]
    running = crossings(time, wave["clk"], half)
    cost = dict(spice.run_cost(log, running.size), devices=count_devices(deck, None))
    running = running[running > TIMING_SETTLED]
    delays = {name: delay_after(edges_after(time, wave[name], half, TIMING_SETTLED), running)
              for name in ("div8", "div32", "divr")}
    return delays, cost


def measure_warm(folder):
    # the tail bias and tank common mode of the running oscillator at the reset codes
    return dco_tune.measure_warm(folder, *RESET_CODES, LOOP_STEP)


def measure_tuning(folder, start):
    # the tuning points at the loop's own time step, from a running oscillator's tail bias
    points = [dict(dco_tune.point(band, units, 1.0 / (LOOP_STEP * dco_tune.plan_frequency(band, units))),
                   settle_cycles=dco_tune.WARM_SETTLE_CYCLES, measure_cycles=TUNING_MEASURE)
              for band, units in POINTS]
    return dict(zip(POINTS, dco_tune.measure(points, folder, "tuning", start)))


def measure_steady_tuning(folder):
    start = measure_warm(Path(folder) / "warm")
    return measure_tuning(Path(folder) / "points", start), start


def measure_reference(folder):
    # receiver delay from ref_in, and from the start of the source's edge, both to refb
    folder = Path(folder)
    vdd = spice.corner()["vdd"]
    half = vdd / 2.0
    deck = reference_deck(vdd, folder)
    log = spice.run(deck, folder, "reference")
    wave = spice.read_wrdata(folder / "reference.txt", ["ref_in", "refb", "div8", "ckr"])
    time = wave["time"]
    ref_in = crossings(time, wave["ref_in"], half)
    refb = crossings(time, wave["refb"], half)
    if ref_in.size < 3 or refb.size != ref_in.size:
        raise MeasurementError(f"{ref_in.size} reference edges against {refb.size} refb edges")
    starts = REFERENCE_START + REFERENCE * np.arange(refb.size)
    cost = dict(spice.run_cost(log, refb.size), devices=count_devices(deck, None))
    return {
        "ref": float(np.median(refb - ref_in)),
        "source": float(np.median(refb - starts)),
        "sync": delay_after(crossings(time, wave["ckr"], half), crossings(time, wave["div8"], half, "fall"), 2e-9),
    }, cost


def fit_blocks(folder, workers=2):
    # The tdc run takes as long as the other three together, so two processes finish as soon as four
    # and leave the other cores to the benches beside this one.
    folder = Path(folder)
    with ProcessPoolExecutor(max_workers=workers) as pool:
        tdc = pool.submit(measure_tdc, folder / "tdc")
        tuning = pool.submit(measure_steady_tuning, folder / "tuning")
        timing = pool.submit(measure_timing, folder / "fit")
        reference = pool.submit(measure_reference, folder / "reference")
        (divider, timing_cost), (receiver, reference_cost) = timing.result(), reference.result()
        points, start = tuning.result()
        converter, tdc_cost = tdc.result()
        costs = {"fit_timing": (timing_cost, "dco_cycle"), "fit_reference": (reference_cost, "reference_period"),
                 "fit_tdc": (tdc_cost, "reference_period")}
        return points, dict(divider, **receiver), converter, start, costs


def print_costs(costs):
    for name, (cost, unit) in costs.items():
        spice.print_cost(name, cost, cost["devices"], unit)


def edges_after(time, value, level, start):
    found = crossings(time, value, level)
    return found[found > start]


def write_params(path, frequencies, delays, tdc):
    f0, band_ratio, unit_ratio, residual = dco_fit(frequencies)
    top, gain = band_table(f0, band_ratio, unit_ratio)
    lines = [f"# fitted at corner {spice.corner()['name']} from transistor runs at a {LOOP_STEP * 1e12:.0f} ps step"]
    lines += [f"f_band_{b} {top[b]:.6e}" for b in range(32)]
    lines += [f"k_fine_{b} {gain[b]:.6e}" for b in range(32)]
    lines += [
        f"tdc_step {tdc['step']:.6e}",
        f"tdc_offset {tdc['offset']:.6e}",
        f"tdc_capture {tdc['capture']:.6e}",
        f"ref_delay {delays['ref']:.6e}",
        f"sync_delay {delays['sync']:.6e}",
        f"div8_delay {delays['div8']:.6e}",
        f"div32_delay {delays['div32']:.6e}",
        f"retime_delay {delays['divr']:.6e}",
        "gate_delay 60e-12",
    ]
    Path(path).write_text("\n".join(lines) + "\n")
    return {"f0": f0, "band_ratio": band_ratio, "unit_ratio": unit_ratio, "residual": residual,
            "f_band": top, "k_fine": gain}


TDC_DELAYS = np.arange(-90e-12, 600e-12, 35e-12)


def tdc_deck(folder, vdd):
    # one conversion every 8 ns at a stepped start-to-stop delay
    start_points, stop_points = ["0 0"], ["0 0"]
    for k, delay in enumerate(TDC_DELAYS):
        start = 4e-9 + k * REFERENCE
        for points, at in ((start_points, start), (stop_points, start + delay)):
            points += [f"{at:.6e} 0", f"{at + 50e-12:.6e} {vdd:.4g}",
                       f"{at + 4e-9:.6e} {vdd:.4g}", f"{at + 4e-9 + 50e-12:.6e} 0"]
    stop = 4e-9 + TDC_DELAYS.size * REFERENCE
    q = " ".join(f"q{k}" for k in range(39, -1, -1))
    return f"""perlite fit run: tdc transfer
{spice.header()}
{spice.cells(["tdc"])}
vdd vdd 0 {{vdd}}
vstart start_src 0 pwl({' '.join(start_points)})
vstop stop_src 0 pwl({' '.join(stop_points)})
vlate late_src 0 0
rstart start_src refb 50
rstop stop_src divr 50
rlate late_src divr2 50
vcal1 tdc_cal1 0 0
vcal0 tdc_cal0 0 0
xtdc refb divr divr2 tdc_cal1 tdc_cal0 {q} vdd 0 tdc
* at the default trtol of 7 the vernier edges drift by up to 20 ps a stage
.options method=trap trtol=1 klu
.control
set num_threads=1
save {' '.join(f'v({n})' for n in q.split())}
tran 1p {stop:.6e} 0 200p
wrdata {folder}/tdc.txt {' '.join(f'v({n})' for n in q.split())}
rusage everything
.endc
.end
"""


def tdc_codes(time, bits, vdd, starts, settle=3.5e-9):
    # ones of the thermometer code after each capture, and the last time any bit moved
    codes, capture = [], []
    high = bits > vdd / 2
    for start in starts:
        at = np.searchsorted(time, start + settle)
        codes.append(int(high[:, at].sum()))
        window = (time > start) & (time < start + REFERENCE - 0.5e-9)
        moved = np.nonzero(np.any(np.diff(high[:, window].astype(int), axis=1) != 0, axis=0))[0]
        capture.append(time[window][moved[-1] + 1] - start if moved.size else 0.0)
    return np.array(codes), max(capture)


def tdc_line(delays, codes, full=40):
    # code = (delay - offset) / step over the codes clear of both ends
    inside = (codes > 0) & (codes < full)
    if inside.sum() < 3:
        raise MeasurementError(f"only {inside.sum()} conversions inside the tdc range")
    slope, intercept = np.polyfit(delays[inside], codes[inside], 1)
    if slope <= 0:
        raise MeasurementError("tdc code does not grow with the delay")
    return 1.0 / slope, -intercept / slope


def measure_tdc(folder):
    folder = Path(folder)
    vdd = spice.corner()["vdd"]
    deck = tdc_deck(folder, vdd)
    log = spice.run(deck, folder, "tdc")
    data = np.loadtxt(folder / "tdc.txt", ndmin=2)
    if data.shape[1] != 80:
        raise MeasurementError(f"tdc waveform has {data.shape[1]} columns, not 80")
    time, bits = data[:, 0], data[:, 1::2].T
    starts = 4e-9 + np.arange(TDC_DELAYS.size) * REFERENCE
    codes, capture = tdc_codes(time, bits, vdd, starts)
    step, offset = tdc_line(TDC_DELAYS, codes)
    cost = dict(spice.run_cost(log, TDC_DELAYS.size), devices=count_devices(deck, None))
    return {"step": step, "offset": offset - 0.5 * step, "capture": capture, "codes": codes}, cost
