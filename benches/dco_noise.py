import csv
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import dco_tune  # noqa: E402
import isf as isf_bench  # noqa: E402
from meas import isf, noise, spice, waveform  # noqa: E402
from meas.netlist import instance_model, subcircuits  # noqa: E402

CELLS = ["coil", "dco_core", "band_bank", "varactor_unit", "varactor_group", "dco_buffer", "bias"]

OFFSETS = {"100khz": 1e5, "1mhz": 1e6}
BOLTZMANN = 1.380649e-23

# .noise at one point a decade; the top point stands for the white level, which near f0 and its
# harmonics is what the rms of the isf weights
FREQUENCIES = np.array([1e5, 1e6, 1e7, 1e8, 1e9])
WHITE_FROM = 1e9

# noisy devices of the core and the isf node that each one's drain current drives
DEVICES = {"xm_left": "tank", "xm_right": "tank", "xm_tail_a": "tail", "xm_tail_b": "tail", "xm_start": "tail"}
GATE_RESISTORS = {"xr_bias_a": "xm_tail_a", "xr_bias_b": "xm_tail_b"}

# A pair device's drain current enters one side of the tank against ground, which is half of the
# differential kick that the tank's isf was read with.
SHARE = {"tank": 0.5, "tail": 1.0}

NOISY = dict(isf_bench.SPLIT, devices=list(DEVICES),
             probes=dict(isf_bench.SPLIT["probes"], outp="outp", outn="outn"))

# the tank's losses by instance path, the rest of the deck under other
TANK_GROUPS = {"xcoil": "coil", "xband": "band_bank", "xfine": "fine_bank", "cfine_rail": "fine_bank"}


def resistor_lines(cells_text):
    body = {fields[0].lower(): fields for fields in subcircuits(cells_text).get("dco_core", [])}
    found = {}
    for name in GATE_RESISTORS:
        if name not in body:
            raise waveform.MeasurementError(f"dco_core holds no {name}")
        fields = body[name]
        model = instance_model(fields)
        found[name] = {"nets": [net.lower() for net in fields[1:4]], "model": model,
                       "parameters": fields[fields.index(model) + 1:]}
    return found


def noise_run(name):
    # one .noise run written to its own file
    return (f"noise v(o_{name}) vin_{name} dec 1 {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g}\n"
            f"setplot previous\nwrdata {name}.txt onoise_spectrum\n")


def device_deck(devices, resistors, points):
    # Each copy's drain current goes through a sense source into a unit transresistance, so the
    # output's noise in V is the drain current's in A. The gate source carries the input.
    lines, runs = [], []
    for device, spec in devices.items():
        for index in range(isf_bench.BIAS_POINTS):
            name = f"{device}_{index}"
            nodes = []
            for terminal, net in zip("dgsb", spec["nets"]):
                if net not in points:
                    raise waveform.MeasurementError(f"{device}: no probe for net {net}")
                value = 0.0 if points[net] is None else points[net][index]
                node = f"{name}_{terminal}"
                source = f"{node}_source" if terminal == "d" else node
                lines.append(f"v{'in' if terminal == 'g' else terminal}_{name} {source} 0 dc {value:.6f}"
                             + (" ac 1" if terminal == "g" else ""))
                nodes.append(node)
            lines.append(f"vsense_{name} {name}_d_source {name}_d dc 0")
            lines.append(f"h_{name} o_{name} 0 vsense_{name} 1")
            lines.append(f"x{name} {' '.join(nodes)} {spec['model']} {' '.join(spec['parameters'])}")
            runs.append(noise_run(name))

    # a gate resistor's open-circuit noise, from vb_tail's side held at the gate's mean bias
    for resistor, spec in resistors.items():
        gate, _, bulk = spec["nets"]
        value = float(np.mean(points[gate]))
        lines.append(f"vin_{resistor} {resistor}_b 0 dc {value:.6f} ac 1")
        lines.append(f"x{resistor} o_{resistor} {resistor}_b 0 {spec['model']} {' '.join(spec['parameters'])}")
        runs.append(noise_run(resistor))
    return "\n".join(lines) + "\n", ".control\n" + "".join(runs) + "rusage everything\n.endc\n"


def device_noise(folder, devices, resistors, points):
    # drain current densities in A^2/Hz, one row a bias point, and the resistors' voltage densities
    circuit, runs = device_deck(devices, resistors, points)
    folder = Path(folder) / "devices"
    spice.run_deck("dco_noise_devices.sp", folder, "devices", [], {"points.sp": circuit, "runs.sp": runs})
    found = {device: np.array([noise.read_spectrum(folder / f"{device}_{index}.txt", FREQUENCIES)
                               for index in range(isf_bench.BIAS_POINTS)]) for device in devices}
    found.update({resistor: noise.read_spectrum(folder / f"{resistor}.txt", FREQUENCIES) for resistor in resistors})
    return found


def tank_levels(ct):
    # the dco level with its core taken out and the coil's centre tap held at the run's mean
    text, count = re.subn(r"^xcore\s+outp\s+outn\s+ct\s+vb_tail\s+supply\s+vss\s+dco_core\s*$",
                          f"vct_hold ct vss dc {ct:.5f}", dco_tune.levels(isf_bench.FINE),
                          flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise waveform.MeasurementError(f"the dco level holds {count} core instances")
    return text


def tank_noise(folder, ct, frequency):
    # the tank's losses as a differential noise current at f0, by group, in A^2/Hz
    files = {"levels.sp": tank_levels(ct),
             "start.sp": spice.parameters({"band": isf_bench.BAND, "fine": isf_bench.FINE})
             + spice.control_values({"f0": f"{frequency:.6e}"})}
    folder = Path(folder) / "tank"
    spice.run_deck("dco_noise_tank.sp", folder, "tank", CELLS, files)
    found = noise.read_contributions(folder / "tank_noise.raw")
    totals, total = noise.device_totals(found)
    impedance = found["onoise_spectrum"] / found["inoise_spectrum"]
    groups = {}
    for name, value in totals.items():
        group = next((label for key, label in TANK_GROUPS.items() if key in name.lower()), "tank_other")
        groups[group] = groups.get(group, 0.0) + value / impedance ** 2
    return groups, total / impedance ** 2, impedance


def source_levels(grid, isfs, densities, resistor_noise, gm, tank, q_max):
    # L in 1/Hz of every source at each offset, as white and low-frequency parts
    levels = {}
    for device, node in DEVICES.items():
        gamma = SHARE[node] * isfs[node]
        white_density, low = noise.spectrum(FREQUENCIES, densities[device], WHITE_FROM)
        levels[device] = {key: noise.cyclostationary(grid, gamma, white_density, low[offset], q_max, offset)
                          for key, offset in OFFSETS.items()}

    # a gate resistor's noise reaches the tail only at low frequency, where the gate network passes it
    for resistor, device in GATE_RESISTORS.items():
        levels[resistor] = {}
        for key, offset in OFFSETS.items():
            density = gm[device] ** 2 * resistor_noise[resistor][list(FREQUENCIES).index(offset)]
            levels[resistor][key] = noise.cyclostationary(grid, isfs["tail"], np.zeros(grid.size), density,
                                                          q_max, offset)

    # the tank's losses are stationary
    tank_rms = isf.rms(grid, isfs["tank"])
    for group, density in tank.items():
        levels[group] = {key: {"white": noise.white(tank_rms, density, q_max, offset), "low": 0.0, "c0": 0.0}
                         for key, offset in OFFSETS.items()}
    return levels


def cpu_seconds():
    return sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


def measure(folder):
    folder = Path(folder)
    cells_text = spice.cells(CELLS)
    inductance = isf_bench.coil_inductance(cells_text)

    # one set of kicked runs: the unkicked run, the kicks on the tank and on the tail
    split = isf_bench.split_core(folder, cells_text, inductance)
    reference = split["reference"]
    grid, points = isf_bench.bias_points(split["wave"], reference["whole"], NOISY)
    devices = isf_bench.device_lines(cells_text, NOISY)
    bias = isf_bench.lookup(folder, "bias", devices, points)
    gm = {device: bias[(device, "gm")] for device in devices}
    core_current = sum(bias[(device, "ids")] for device in ("xm_tail_a", "xm_tail_b", "xm_start"))
    if np.any(core_current <= 0):
        raise waveform.MeasurementError("the tail carries no current at some point of the cycle")
    power = float(np.mean(points["vdd"]) * np.mean(core_current))

    # the isf of each node on the bias points' grid
    isfs = {node: isf.periodic_interpolate(values["phases"], values["isf"], grid)
            for node, values in split["nodes"].items()}

    noise_started = cpu_seconds()
    resistors = resistor_lines(cells_text)
    densities = device_noise(folder, devices, resistors, points)
    tank, tank_total, impedance = tank_noise(folder, float(np.mean(points["ct"])), reference["frequency"])
    levels = source_levels(grid, isfs, densities, {r: densities[r] for r in resistors}, gm, tank,
                           reference["q_max"])

    totals = {key: sum(level[key]["white"] + level[key]["low"] for level in levels.values()) for key in OFFSETS}
    return {"split": split, "grid": grid, "isfs": isfs, "levels": levels, "totals": totals, "power": power,
            "frequency": reference["frequency"], "q_max": reference["q_max"], "tank_total": tank_total,
            "impedance": impedance, "densities": densities, "noise_minutes": (cpu_seconds() - noise_started) / 60,
            "devices": len(devices) * isf_bench.BIAS_POINTS + len(resistors)}


def write_levels(path, result):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["source", "offset_hz", "white_dbc", "low_dbc", "total_dbc"])
        for source, level in result["levels"].items():
            for key, offset in OFFSETS.items():
                part = level[key]
                row = [part["white"], part["low"], part["white"] + part["low"]]
                writer.writerow([source, f"{offset:g}"] + [f"{10 * np.log10(v):.3f}" if v > 0 else "" for v in row])


def report(result):
    for source, level in result["levels"].items():
        for key in OFFSETS:
            value = level[key]["white"] + level[key]["low"]
            print(f"l_{key}_{source}_dbc = {noise.dbc(value):.2f}")
    for key in OFFSETS:
        print(f"l_{key}_dbc = {noise.dbc(result['totals'][key]):.2f}")
    for node, values in result["isfs"].items():
        print(f"{node}_isf_rms = {isf.rms(result['grid'], values):.5f}")
    print(f"tank_parallel_ohm = {4 * BOLTZMANN * (spice.corner()['temp'] + 273.15) / result['tank_total']:.1f}")
    print(f"f0_ghz = {result['frequency'] / 1e9:.5f}")
    print(f"q_max_pc = {result['q_max'] * 1e12:.4f}")
    print(f"p_dco_mw = {result['power'] * 1e3:.4f}")
    for key, offset in OFFSETS.items():
        value = noise.fom(noise.dbc(result["totals"][key]), result["frequency"], offset, result["power"])
        print(f"fom_{key}_db = {value:.2f}")
    cost = result["split"]["cost"]
    spice.print_cost("split_run", cost, cost["devices"], "dco_cycle")
    print(f"noise_devices = {result['devices']}")
    print(f"noise_cpu_minutes = {result['noise_minutes']:.2f}", flush=True)


def dco_phase_noise(corner):
    # the DCO's phase noise at this run's own corner, from its own runs
    if corner != spice.corner()["name"]:
        raise waveform.MeasurementError(f"the DCO's noise is asked for at {corner} in a run at {spice.corner()['name']}")
    folder = spice.workdir(Path("/tmp/dco_noise")) / "dco_noise"
    result = measure(folder)
    report(result)
    return {f"l_{key}_dbc": noise.dbc(result["totals"][key]) for key in OFFSETS}


def main():
    folder = spice.workdir("/tmp/dco_noise")
    result = measure(folder)
    write_levels(Path(folder) / "levels.csv", result)
    report(result)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.MeasurementError, OSError, KeyError) as exc:
        print(f"dco_noise: {exc}", file=sys.stderr)
        sys.exit(1)
    finally:
        spice.print_core_minutes()
