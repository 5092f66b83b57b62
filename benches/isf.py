import csv
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import dco_tune  # noqa: E402
from meas import isf, spice, waveform  # noqa: E402
from meas.netlist import count_devices, instance_model, subcircuits  # noqa: E402

CELLS = ["coil", "dco_core", "dco_core_plain", "band_bank", "varactor_unit", "varactor_group", "dco_buffer", "bias"]

BAND = 16
FINE = 128
STEPS = 200

# 20 phases a node, each kick 8 cycles and a twentieth of a cycle after the one before, so that the
# phases step once round the cycle. A kick before them gives the first the same kind of baseline as
# the rest, and a last kick repeats the first phase at half the charge.
KICKS = 20
KICK_CYCLES = 8
KICK_CHARGE = 0.005
KICK_WIDTH = 4e-12

# The tank's amplitude recovers with a time constant of 0.5 ns (split tail) to 0.7 ns (plain tail) at
# tt, so each kick's phase is read from 1.5 ns after it to the next kick. The phase still moves with
# the amplitude then, so it is read with the amplitude's pull added back, fitted from 0.3 ns after the
# kicks on. The split tail's bias moves the phase on by a fifth of the step over the next 10 ns, so the
# kicks alternate in sign, and these slow tails of neighbouring kicks largely cancel instead of adding up
# in the read windows.
SETTLE = 1.5e-9
RECOVERY_FIT = 0.3e-9
AMPLITUDE_LEFT = 0.15

LEAD = 2e-9
PLAIN_LEAD = 3e-9
PLAIN_GATE = 0.62
PLAIN_SEARCHES = 5
PLAIN_MATCH = 3e-3

# bias points a cycle for the noise modulation, whose reference is the plain tail's mean gm
BIAS_POINTS = 48

# The half-charge kick's isf may differ from the full kicks' isf at its phase by this share of the larger
# of that isf and the node's rms. A kick's isf scatters by about 3% of the rms (tt), from what the
# neighbouring kicks leave in its windows, and the half kick's by twice that.
LINEARITY = 0.2

# the sine part of the tank's isf, -1 for an ideal tank, checks the tank charge
TANK_SINE = 0.2

SPLIT = {"name": "split", "cell": "dco_core", "devices": ["xm_tail_a", "xm_tail_b", "xm_start"],
         "nodes": {"tank": ("outp", "outn"), "tail": ("xdco.ct", "0")},
         "probes": {"ct": "xdco.ct", "gate_a": "xdco.xcore.gate_a", "gate_b": "xdco.xcore.gate_b", "vdd": "supply"}}
PLAIN = {"name": "plain", "cell": "dco_core_plain", "devices": ["xm_tail"],
         "nodes": {"tail": ("xdco.xcore.source", "0")},
         "probes": {"source": "xdco.xcore.source", "vb_tail": "vb_tail"}}


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise waveform.MeasurementError(f"unreadable value {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def coil_inductance(cells_text):
    # the coil's two windings in series across the tank
    windings = [fields for fields in subcircuits(cells_text).get("coil", []) if fields[0][0].lower() == "l"]
    if len(windings) != 2:
        raise waveform.MeasurementError(f"the coil has {len(windings)} windings, not 2")
    return sum(spice_number(fields[3]) for fields in windings)


def plain_levels(levels_text):
    # the dco level around the plain core: the coil's centre tap on the supply, the tail's gate on vb_tail
    swaps = {r"^xcoil\s+outp\s+outn\s+ct\s+coil\s*$": "xcoil outp outn supply coil",
             r"^xcore\s+outp\s+outn\s+ct\s+vb_tail\s+supply\s+vss\s+dco_core\s*$":
             "xcore outp outn supply vb_tail supply vss dco_core_plain"}
    for pattern, line in swaps.items():
        levels_text, count = re.subn(pattern, line, levels_text, flags=re.MULTILINE | re.IGNORECASE)
        if count != 1:
            raise waveform.MeasurementError(f"the dco level holds {count} lines like {line}")
    return levels_text


def plain_codes(codes_text):
    # the code sources with the plain tail's own gate bias in place of the bias block
    lines = codes_text.splitlines()
    kept = [line for line in lines if not re.match(r"^x(bias|iref_load)\s", line, re.IGNORECASE)]
    if len(kept) != len(lines) - 2:
        raise waveform.MeasurementError("the code sources do not hold the bias block and its load once each")
    return "\n".join(kept) + "\nvplain_gate vb_tail 0 dc {plain_gate}\n"


def schedule(period, charge):
    # kick times and charges in alternating signs: the kick before, the kicks read, then the first
    # phase again at half the charge
    spacing = (KICK_CYCLES + 1.0 / KICKS) * period
    times = spacing * np.arange(KICKS + 2)
    charges = charge * np.array([(-1.0) ** (k + 1) for k in range(KICKS + 2)])
    charges[-1] *= 0.5
    return times, charges, spacing


def kick_source(name, node, back, times, charges):
    # a triangle of KICK_WIDTH a kick into node, with no charge in the reference run, which keeps the
    # same breakpoints and so the same time points
    points = ["0 0"]
    for time, charge in zip(times, charges):
        peak = 2 * charge / KICK_WIDTH
        points.append(f"{time:.9e} 0 {time + KICK_WIDTH / 2:.9e} {peak:.6e} {time + KICK_WIDTH:.9e} 0")
    return f"ikick_{name} {back} {node} pwl({' '.join(points)})\n"


def run_dco(folder, name, files, period, stop, core):
    probes = sorted(set(core["probes"].values()))
    files = dict(files)
    files["start.sp"] += spice.control_values({
        "step": f"{period / STEPS:.6e}", "stop": f"{stop:.6e}", "probes": " ".join(f"v({p})" for p in probes)})
    files["kicks.sp"] += ".save v(outp) v(outn) " + " ".join(f"v({p})" for p in probes) + "\n"
    log = spice.run_deck("isf.sp", Path(folder) / name, name, CELLS, files)
    wave = spice.read_wrdata(Path(folder) / name / "out.txt", ["outp", "outn"])
    other = spice.read_wrdata(Path(folder) / name / "probes.txt", probes)
    if not np.array_equal(other["time"], wave["time"]):
        raise waveform.MeasurementError(f"{name}: the probes and the tank were written at different times")
    wave.update({probe: other[probe] for probe in probes})
    devices = count_devices(spice.expanded(Path(folder) / name, name), None)
    return wave, dict(spice.run_cost(log, stop / period), devices=devices)


def kick_runs(folder, core, files, period, charge, lead):
    # the reference run, then one run with the kicks on each node, every run with every kick source
    times, charges, spacing = schedule(period, charge)
    times = times + lead
    stop = times[-1] + spacing
    waves, cost = {}, None
    for run in ["reference"] + list(core["nodes"]):
        sources = "".join(kick_source(node, *core["nodes"][node], times, charges if node == run else 0 * charges)
                          for node in core["nodes"])
        run_files = dict(files, **{"kicks.sp": sources})
        waves[run], run_cost = run_dco(folder, f"{core['name']}_{run}", run_files, period, stop, core)
        cost = cost or run_cost
    return waves, times, charges, spacing, cost


def device_lines(cells_text, core):
    # each tail device's nets, model and parameters as the cell netlist gives them
    body = subcircuits(cells_text).get(core["cell"])
    if body is None:
        raise waveform.MeasurementError(f"no subcircuit {core['cell']}")
    found = {fields[0].lower(): fields for fields in body}
    devices = {}
    for name in core["devices"]:
        if name not in found:
            raise waveform.MeasurementError(f"{core['cell']} holds no {name}")
        fields = found[name]
        model = instance_model(fields)
        devices[name] = {"nets": [net.lower() for net in fields[1:5]], "model": model,
                         "parameters": fields[fields.index(model) + 1:]}
    return devices


def bias_points(wave, rising, core):
    # every net of the tail devices, averaged over the run's whole cycles at BIAS_POINTS phases
    grid, points = None, {"vss": None}
    for net, probe in core["probes"].items():
        grid, points[net] = isf.cycle_average(wave["time"], wave[probe], rising, BIAS_POINTS)
    return grid, points


def lookup(folder, name, devices, points):
    # gm and drain current of each tail device at each bias point, from one operating point of lone copies
    lines = []
    for device, spec in devices.items():
        for index in range(BIAS_POINTS):
            nodes = []
            for terminal, net in zip("dgsb", spec["nets"]):
                if net not in points:
                    raise waveform.MeasurementError(f"{device}: no probe for net {net}")
                node = f"{device}_{index}_{terminal}"
                lines.append(f"v{node} {node} 0 dc {0.0 if points[net] is None else points[net][index]:.6f}")
                nodes.append(node)
            instance = f"x{device}_{index}"
            lines.append(f"{instance} {' '.join(nodes)} {spec['model']} {' '.join(spec['parameters'])}")
            lines.append(f".save @n.{instance}.n{spec['model']}[gm] @n.{instance}.n{spec['model']}[ids]")
    log = spice.run_deck("isf_devices.sp", Path(folder) / name, name, [], {"points.sp": "\n".join(lines) + "\n"})
    values = {}
    for device, spec in devices.items():
        for quantity in ("gm", "ids"):
            row = []
            for index in range(BIAS_POINTS):
                key = f"@n.x{device}_{index}.n{spec['model']}[{quantity}]"
                found = re.findall(rf"^{re.escape(key)}\s*=\s*(\S+)\s*$", log, re.MULTILINE | re.IGNORECASE)
                if len(found) != 1:
                    raise waveform.MeasurementError(f"{name}: {key} printed {len(found)} times")
                row.append(spice_number(found[0]))
            values[(device, quantity)] = np.array(row)
    return values


def tail_bias(folder, name, cells_text, core, wave, rising):
    # the tail's summed gm over the cycle and its mean current
    grid, points = bias_points(wave, rising, core)
    values = lookup(folder, name, device_lines(cells_text, core), points)
    gm = sum(values[(device, "gm")] for device in core["devices"])
    current = sum(values[(device, "ids")] for device in core["devices"])
    if np.any(current <= 0) or np.any(gm < 0):
        raise waveform.MeasurementError(f"{name}: the tail carries no current at some point of the cycle")
    return grid, gm, float(np.mean(current))


def reference_figures(wave, start, inductance):
    times, up = isf.edges(wave["time"], wave["outp"], wave["outn"])
    rising = times[up]
    frequency = 1.0 / isf.period(rising[rising >= start])
    keep = wave["time"] >= start
    amplitude = 0.5 * float(np.ptp(wave["outp"][keep] - wave["outn"][keep]))
    peaks, middles = isf.half_cycle_peaks(wave["time"], wave["outp"], wave["outn"], times)
    return {"times": times, "rising": rising, "whole": rising[rising >= start], "frequency": frequency,
            "amplitude": amplitude, "q_max": isf.tank_charge(frequency, inductance, amplitude),
            "peaks": peaks, "middles": middles}


def node_isf(reference, wave, times, charges, width):
    # the isf at each kick's phase, from the steps in phase against the reference run, read with the
    # amplitude's pull on the phase added back
    kicked, _ = isf.edges(wave["time"], wave["outp"], wave["outn"])
    shift = isf.phase_shift(reference["times"], kicked, reference["frequency"])
    count = shift.size - 1
    crossings = reference["times"][:count]
    peaks, _ = isf.half_cycle_peaks(wave["time"], wave["outp"], wave["outn"], kicked[:count + 1])
    change = isf.amplitude_change(reference["peaks"][:count], peaks, reference["middles"][:count], crossings,
                                  reference["amplitude"])
    centres = times + KICK_WIDTH / 2
    gain = isf.recovery_gain(crossings, shift[:count], change, centres, RECOVERY_FIT)
    steps = isf.kick_shifts(crossings, shift[:count] + gain * change, centres, SETTLE, width,
                            0.5 / reference["frequency"])
    left = isf.amplitude_left(reference["peaks"][:count], peaks, reference["middles"][:count], centres, SETTLE, width)
    return {"phases": isf.cycle_phase(reference["rising"], centres), "isf": isf.isf(steps, charges, reference["q_max"]),
            "gain": gain, "left": left}


def half_charge_error(phases, gamma):
    # the last kick falls near the first phase at half the charge, so its isf must match the full
    # kicks' isf there: the difference as a share of the larger of that isf and the node's rms
    full = isf.periodic_interpolate(phases[:-1], gamma[:-1], phases[-1:])[0]
    error = abs(gamma[-1] - full) / max(abs(full), isf.rms(phases[:-1], gamma[:-1]))
    if error > LINEARITY:
        raise waveform.MeasurementError(f"half the charge gave {0.5 * gamma[-1] / full:.3f} of the shift")
    return error


def kicked_core(folder, core, files, period, charge, lead, inductance):
    waves, times, charges, spacing, cost = kick_runs(folder, core, files, period, charge, lead)
    width = spacing - SETTLE
    reference = reference_figures(waves["reference"], times[0] - width, inductance)
    result = {"reference": reference, "wave": waves["reference"], "cost": cost, "nodes": {}}
    for node in core["nodes"]:
        found = node_isf(reference, waves[node], times, charges, width)
        phases, gamma = found["phases"][1:], found["isf"][1:]
        found.update(phases=phases[:-1], isf=gamma[:-1], half=half_charge_error(phases, gamma))
        result["nodes"][node] = found
    return result


def split_core(folder, cells_text, inductance):
    start = dco_tune.measure_warm(folder / "warm", BAND, FINE, dco_tune.WARM_STEP)

    # the warm run's frequency at this bench's time step, from the trapezoidal rule's error
    warm_steps = 1.0 / (start["frequency"] * dco_tune.WARM_STEP)
    frequency = start["frequency"] * (1 - (2 * np.pi / STEPS) ** 2 / 12) / (1 - (2 * np.pi / warm_steps) ** 2 / 12)
    charge = KICK_CHARGE * isf.tank_charge(frequency, inductance, start["swing"])
    files = {"levels.sp": dco_tune.levels(FINE), "start.sp": dco_tune.start_file(BAND, FINE, start)}
    result = kicked_core(folder, SPLIT, files, 1.0 / frequency, charge, LEAD, inductance)
    result["start"] = start
    return result


def plain_start(gate, start):
    # the tank's common mode sits at the supply, on which the plain core's coil has its centre tap
    half = dco_tune.start_kick(start["swing"], start["frequency"], dco_tune.coil_q()) / 2
    vdd = spice.corner()["vdd"]
    return (spice.parameters({"band": BAND, "fine": FINE, "plain_gate": f"{gate:.5f}"})
            + f".ic v(outp)={vdd + half:.4f} v(outn)={vdd - half:.4f}\n")


def plain_core(folder, cells_text, inductance, target, start):
    # the plain tail's gate bias set so that its mean current matches the split tail's, by Newton steps
    # on short runs, then the kicks at that bias
    levels_text = plain_levels(dco_tune.levels(FINE))
    codes = plain_codes((dco_tune.ROOT / "benches" / "dco_at_code.sp").read_text())
    period = 1.0 / start["frequency"]
    gate = PLAIN_GATE
    for attempt in range(PLAIN_SEARCHES):
        files = {"levels.sp": levels_text, "start.sp": plain_start(gate, start), "dco_at_code.sp": codes,
                 "kicks.sp": ""}
        stop = PLAIN_LEAD + 2 * KICK_CYCLES * period
        wave, _ = run_dco(folder, f"plain_search{attempt}", files, period, stop, PLAIN)
        search = reference_figures(wave, PLAIN_LEAD, inductance)
        _, gm, current = tail_bias(folder, f"plain_bias{attempt}", cells_text, PLAIN, wave, search["whole"])
        period = 1.0 / search["frequency"]
        if abs(current / target - 1) <= PLAIN_MATCH:
            break
        gate += (target - current) / float(np.mean(gm))
    else:
        raise waveform.MeasurementError(f"the plain tail's current is {current * 1e3:.3f} mA against "
                                        f"{target * 1e3:.3f} mA after {PLAIN_SEARCHES} runs")
    charge = KICK_CHARGE * search["q_max"]
    files = {"levels.sp": levels_text, "start.sp": plain_start(gate, start), "dco_at_code.sp": codes}
    result = kicked_core(folder, PLAIN, files, period, charge, PLAIN_LEAD, inductance)
    result["gate"] = gate
    return result


def write_table(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["core", "node", "phase_rad", "isf", "alpha", "effective"])
        writer.writerows(rows)


def main():
    folder = spice.workdir("/tmp/isf")
    cells_text = spice.cells(CELLS)
    inductance = coil_inductance(cells_text)

    split = split_core(folder, cells_text, inductance)
    grid, split_gm, split_current = tail_bias(folder, "split_bias", cells_text, SPLIT, split["wave"],
                                              split["reference"]["whole"])
    print(f"split_tail_ma = {split_current * 1e3:.4f}", flush=True)

    plain = plain_core(folder, cells_text, inductance, split_current, split["start"])
    plain_grid, plain_gm, plain_current = tail_bias(folder, "plain_bias", cells_text, PLAIN, plain["wave"],
                                                    plain["reference"]["whole"])
    print(f"plain_tail_ma = {plain_current * 1e3:.4f}")
    print(f"plain_gate_v = {plain['gate']:.4f}")
    if abs(plain_current / split_current - 1) > 2 * PLAIN_MATCH:
        raise waveform.MeasurementError("the plain tail's current moved away from the split tail's in its kick runs")

    # alpha against the plain tail's mean gm, the same reference for both cores
    gm_ref = float(np.mean(plain_gm))
    rows, figures = [], {}
    for name, result, gm, points in (("split", split, split_gm, grid), ("plain", plain, plain_gm, plain_grid)):
        tail = result["nodes"]["tail"]
        alpha = isf.periodic_interpolate(points, isf.noise_modulation(gm, gm_ref), tail["phases"])
        effective = tail["isf"] * alpha
        coefficients, _ = isf.fourier(tail["phases"], effective)
        figures[name] = isf.rms(tail["phases"], effective)
        rows += [[name, "tail", *values] for values in zip(tail["phases"], tail["isf"], alpha, effective)]
        for node, values in result["nodes"].items():
            print(f"{name}_{node}_half_charge_error = {values['half']:.4f}")
            print(f"{name}_{node}_recovery_gain = {values['gain']:.4f}")
            print(f"{name}_{node}_amplitude_left = {values['left']:.4f}")
            if values["left"] > AMPLITUDE_LEFT:
                raise waveform.MeasurementError(f"{name} {node}: {values['left']:.2f} of the amplitude disturbance "
                                                "is left when the phase is read")
        reference = result["reference"]
        print(f"{name}_ghz = {reference['frequency'] / 1e9:.5f}")
        print(f"{name}_swing_v = {reference['amplitude']:.4f}")
        print(f"{name}_q_max_pc = {reference['q_max'] * 1e12:.4f}")
        print(f"{name}_tail_isf_rms = {isf.rms(tail['phases'], tail['isf']):.5f}")
        print(f"{name}_tail_gm_ms = {float(np.mean(gm)) * 1e3:.3f}")
        print(f"{name}_alpha_rms = {float(np.sqrt(np.mean(gm / gm_ref))):.5f}")
        for order, value in enumerate(coefficients):
            print(f"{name}_c{order} = {value:.5f}")
        print(f"{name}_effective_rms = {figures[name]:.5f}")

    # the tank's isf, whose sine part checks the tank charge
    tank = split["nodes"]["tank"]
    coefficients, angles = isf.fourier(tank["phases"], tank["isf"])
    sine = -coefficients[1] * np.sin(angles[1])
    print(f"tank_isf_rms = {isf.rms(tank['phases'], tank['isf']):.5f}")
    print(f"tank_sine = {sine:.4f}")
    print(f"tank_cosine = {coefficients[1] * np.cos(angles[1]):.4f}")
    rows += [["split", "tank", x, value, "", ""] for x, value in zip(tank["phases"], tank["isf"])]
    write_table(Path(folder) / "isf.csv", rows)
    if abs(sine + 1) > TANK_SINE:
        raise waveform.MeasurementError(f"the tank's isf has a sine part of {sine:.3f}, not near -1")

    spice.print_cost("split_run", split["cost"], split["cost"]["devices"], "dco_cycle")
    spice.print_cost("plain_run", plain["cost"], plain["cost"]["devices"], "dco_cycle")
    print(f"tail_rms_ratio = {figures['split'] / figures['plain']:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.MeasurementError, OSError, KeyError) as exc:
        print(f"isf: {exc}", file=sys.stderr)
        sys.exit(1)
    finally:
        spice.print_core_minutes()
