import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import run_model  # noqa: E402
import synthesis  # noqa: E402
from meas import power  # noqa: E402
from meas.waveform import MeasurementError  # noqa: E402

# The flow's corner files. None matches the slow and fast corners' own supplies (1.14 and 1.26 V), so
# those corners take the kit's nearest, at 1.08 and 1.32 V.
LIBERTY = {"tt": ("typ_1p20V_25C", 1.20), "slow": ("slow_1p08V_125C", 1.08), "fast": ("fast_1p32V_m40C", 1.32)}

# clock periods in lock (ns)
CLOCKS = {"ckr": 8.0, "refb": 8.0, "div8": 2.0, "div32": 8.0}

# one frequency monitor window, dumped once lock has held for SETTLED periods
SETTLED = 16
WINDOW = 1024
PERIOD_CAP = 4096

SCOPE = "model_run/dut/logic_core"


class PowerError(RuntimeError):
    pass


ERRORS = (PowerError, synthesis.SynthesisError, MeasurementError, run_model.ModelError, subprocess.SubprocessError,
          OSError)


def parameter_names():
    header = (ROOT / "rtl" / "perlite_logic.sv").read_text().split(") (", 1)[0]
    return re.findall(r"parameter\s+(?:\w+\s+)?(?:\[[^\]]*\]\s*)?(\w+)\s*=", header)


def simulation_netlist(gates, folder):
    # The model sets perlite_logic's parameters, which the gates have lost, so they are declared
    # again, unused, in a copy for simulation.
    text = gates.read_text()
    header = re.search(r"^module perlite_logic\(.*?\);\n", text, re.MULTILINE | re.DOTALL)
    names = parameter_names()
    if header is None or not names:
        raise PowerError(f"no perlite_logic module or parameters to declare in {gates}")
    declared = "".join(f"  parameter {name} = 0;\n" for name in names)
    path = Path(folder) / "perlite_logic_gates_sim.v"
    path.write_text(text[:header.end()] + declared + text[header.end():])
    return path


def activity(folder, gates, params_path, presets):
    # the model with the gates in place of the rtl, from the presets to lock and one window in lock
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise PowerError(f"{tool} not found")
    folder = Path(folder)
    netlist = simulation_netlist(gates, folder)
    image = folder / "activity.vvp"
    vcd = folder / "activity.vcd"
    overrides = []
    for name, value in (("BAND_PRESET", presets["band"]), ("FINE_PRESET", presets["fine_word"]),
                        ("NORM_PRESET", presets["norm"]), ("TRACK_START", 1)):
        overrides += ["-P", f"model_run.{name}={value}"]
    sources = [ROOT / "model" / "perlite_model.sv", ROOT / "model" / "model_run.sv", netlist,
               ROOT / "benches" / "logic_power_window.sv", *synthesis.cell_models()]
    result = subprocess.run(["iverilog", "-g2012", "-s", "model_run", "-s", "logic_power_window", *overrides,
                             "-o", str(image), *map(str, sources)], capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not image.exists():
        raise PowerError(f"activity build failed:\n{result.stderr[-2000:]}")

    vcd.unlink(missing_ok=True)
    arguments = [f"+periods={PERIOD_CAP}", f"+stop_locked={SETTLED + WINDOW}", f"+settled={SETTLED}",
                 f"+vcd={vcd}", "+align"]
    log, output = run_model.simulate(image, params_path, folder / "activity.log", arguments, timeout=600)
    run_model.check_invariants(log)
    held = log["lock"][-(SETTLED + WINDOW):]
    if held.size < SETTLED + WINDOW or not held.all() or "logic_power_window from" not in output:
        raise PowerError(f"the gates did not hold lock for {SETTLED + WINDOW} periods within {PERIOD_CAP}")
    if not vcd.exists():
        raise PowerError(f"no activity dump {vcd}")
    return vcd


def report(folder, library, gates, vcd):
    if shutil.which("sta") is None:
        raise PowerError("sta not found")
    environment = dict(os.environ, LOGIC_LIBERTY=str(library), LOGIC_NETLIST=str(gates), LOGIC_VCD=str(vcd),
                       LOGIC_SCOPE=SCOPE, LOGIC_CLOCKS=" ".join(f"{name} {period}" for name, period in CLOCKS.items()))
    command = ["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "benches" / "logic_power.tcl")]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600, env=environment)
    text = result.stdout + result.stderr
    (Path(folder) / "power.log").write_text(text)
    if result.returncode != 0:
        raise PowerError(f"sta exited {result.returncode}:\n{text[-2000:]}")
    return text


def estimate(folder, corner_name, params_path, presets):
    # synthesis at the corner's Liberty, activity from the model in lock, power from OpenSTA
    if corner_name not in LIBERTY:
        raise PowerError(f"no Liberty for corner {corner_name}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name, voltage = LIBERTY[corner_name]
    library = synthesis.liberty(name)
    parameters = {"BAND_PRESET": presets["band"], "FINE_PRESET": presets["fine_word"],
                  "NORM_PRESET": presets["norm"], "TRACK_START": 1}
    gates = synthesis.synthesise(folder, library, parameters)
    vcd = activity(folder, gates, params_path, presets)
    text = report(folder, library, gates, vcd)
    result = power.logic_power(power.read_report(text, CLOCKS), voltage)

    # the dump is tens of MB and read once
    vcd.unlink()
    return dict(result, liberty=library.stem, voltage=voltage)


def print_estimate(result):
    print(f"logic_liberty: {result['liberty']}")
    print(f"logic_cells = {result['cells']}")
    print(f"logic_window_periods = {WINDOW}")
    print(f"logic_sequential_mw = {result['sequential_mw']:.3f}")
    print(f"logic_combinational_mw = {result['combinational_mw']:.3f}")
    print(f"logic_leakage_mw = {result['leakage_mw']:.4f}")
    print(f"logic_clock_nets_mw = {result['clock_nets_mw']:.3f}")
    for name in CLOCKS:
        print(f"logic_{name}_cells = {result['domain_cells'][name]}")
        print(f"logic_{name}_mw = {result['domains_mw'][name]:.3f}")
    print(f"logic_power_mw = {result['total_mw']:.2f}")
    print("logic power: an estimate from the synthesised netlist, without a clock tree or wires, with the activity "
          f"of the model in lock over {WINDOW} reference periods. OpenSTA adds the Liberty's default clock-pin "
          "power to its state-dependent entries, so the flops' share is high.")


def print_power(folder, params_path, presets, transistor_mw, corner_name=None):
    # the loop bench's hook: the logic's estimate and the supply power in lock, False if no estimate
    corner_name = corner_name or os.environ.get("SIGNOFF_CORNER", "tt")
    try:
        result = estimate(folder, corner_name, params_path, presets)
    except ERRORS as exc:
        print(f"logic power: no estimate: {exc}", file=sys.stderr, flush=True)
        return False
    print_estimate(result)
    print(f"power_mw = {transistor_mw + result['total_mw']:.2f}", flush=True)
    return True


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(LIBERTY))
    parser.add_argument("--params", default=str(ROOT / "model" / "params_tt_plan.txt"))
    parser.add_argument("--band", type=int)
    parser.add_argument("--fine", type=lambda text: int(text, 0))
    parser.add_argument("--norm", type=int)
    parser.add_argument("--out", default=str(ROOT / "build" / "logic_power"))
    arguments = parser.parse_args()
    folder = Path(arguments.out)

    try:
        presets = {"band": arguments.band, "fine_word": arguments.fine, "norm": arguments.norm}
        if None in presets.values():
            locked = run_model.run_reset(arguments.params, folder / "model")
            if not locked["locked"]:
                print("the model did not lock from reset, so it has no presets", file=sys.stderr)
                return 1
            presets = {key: locked[key] for key in presets}
        print(f"presets: band {presets['band']}, fine word {presets['fine_word']}, norm {presets['norm']}")
        result = estimate(folder, arguments.corner, arguments.params, presets)
    except ERRORS as exc:
        print(f"logic power: {exc}", file=sys.stderr)
        return 1
    print_estimate(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
