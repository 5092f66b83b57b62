import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

FATAL = re.compile(
    r"^\s*(error|fatal)|simulation interrupted|timestep too small|"
    r"could not find a valid modelname|unknown subckt|no such (vector|file)|"
    r"output scheduled with impossible delay|requested output in the past|simulated event is in the past",
    re.IGNORECASE | re.MULTILINE,
)

INCLUDE = re.compile(r"^\.include[ \t]+(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)

# a tran halted by its own stop condition
STOPPED = re.compile(r"condition met: stop\s+when .*\n(.*\n)*?.*tran simulation interrupted", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ngbehavior=hsa"]
    for name in OSDI:
        path = kit / name
        if not path.exists():
            raise SimulationError(f"missing model library {path}")
        lines.append(f"osdi '{path}'")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name="run", timeout=1800, stop_when=False):
    # one ngspice process, one thread, in its own folder; stop_when lets the deck halt its own tran
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    # the log is written as ngspice runs, so a long run can be followed
    try:
        with open(log, "w") as stream:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from exc
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {result.returncode}, see {log}")
    output = STOPPED.sub("", text) if stop_when else text
    match = FATAL.search(output)
    if match:
        raise SimulationError(f"{name}: '{match.group(0).strip()}' in {log}")
    return text


def run_deck(deck, folder, name, cell_names=None, files=None, timeout=1800, stop_when=False):
    # a deck of benches/ run in the folder, with the corner, the cells and the driver's own files beside it
    source = ROOT / "benches" / deck
    if not source.exists():
        raise SimulationError(f"missing deck {source}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = source.read_text()
    beside = {"corner.sp": header(), "cells.sp": cells(cell_names)}
    beside.update(files or {})
    if f"{name}.sp" in beside:
        raise SimulationError(f"{name}.sp would be both the deck and a file that it includes")
    # a fragment that the deck includes from benches/ goes beside it too
    for included in INCLUDE.findall(text):
        if included not in beside and (ROOT / "benches" / included).exists():
            beside[included] = (ROOT / "benches" / included).read_text()
    for file_name, content in beside.items():
        (folder / file_name).write_text(content)
    return run(text, folder, name, timeout, stop_when)


def expanded(folder, name):
    # a deck that run_deck ran, with the files beside it in place of their includes
    folder = Path(folder)
    path = folder / f"{name}.sp"
    if not path.exists():
        raise SimulationError(f"missing deck {path}")

    def inline(match):
        included = folder / match.group(1)
        return included.read_text() if included.exists() else match.group(0)

    return INCLUDE.sub(inline, path.read_text())


def parameters(values):
    return "".join(f".param {name}={value}\n" for name, value in values.items())


def control_values(values):
    # A run's times go to the deck as quoted control variables ($name), which ngspice reads as the
    # literal text. A .param in braces comes back from numparam up to an ulp away, enough to move a
    # measure whose window starts on a breakpoint.
    lines = "".join(f'set {name} = "{value}"\n' for name, value in values.items())
    return ".control\n" + lines + ".endc\n"


def run_cost(log, cycles):
    # cost of one ngspice run from its rusage accounting; cycles: dco cycles or reference periods run
    found = {}
    for name, pattern in (("cpu_s", r"Total analysis time \(seconds\) = ([0-9.]+)"),
                          ("points", r"Accepted timepoints = (\d+)"),
                          ("iterations", r"Total iterations = (\d+)")):
        match = re.search(pattern, log)
        if not match:
            raise SimulationError(f"ngspice printed no {name}")
        found[name] = float(match.group(1))
    if found["points"] <= 0 or cycles <= 0:
        raise SimulationError(f"{found['points']:.0f} points over {cycles} cycles")
    found["points_per"] = found["points"] / cycles
    found["iterations_per_point"] = found["iterations"] / found["points"]
    found["ms_per_point"] = 1e3 * found["cpu_s"] / found["points"]
    return found


def print_cost(name, cost, devices, unit):
    print(f"{name}_devices = {devices}")
    print(f"{name}_points_per_{unit} = {cost['points_per']:.1f}")
    print(f"{name}_iterations_per_point = {cost['iterations_per_point']:.2f}")
    print(f"{name}_ms_per_point = {cost['ms_per_point']:.1f}")
    print(f"{name}_cpu_minutes = {cost['cpu_s'] / 60:.2f}", flush=True)


def print_core_minutes():
    # CPU of this bench and every process it has waited for, ngspice and the builds among them
    used = sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    print(f"core_minutes = {used / 60:.2f}", flush=True)


def header(corner_file=None):
    # the corner's model lines from signoff, or the typical corner by hand
    path = corner_file or os.environ.get("SIGNOFF_HEADER")
    if path:
        return Path(path).read_text()
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return "\n".join([
        f".lib {kit}/cornerMOSlv.lib mos_tt",
        f".lib {kit}/cornerMOShv.lib mos_tt",
        f".lib {kit}/cornerRES.lib res_typ",
        f".lib {kit}/cornerCAP.lib cap_typ",
        f".lib {kit}/cornerHBT.lib hbt_typ",
        f".lib {kit}/cornerDIO.lib dio_tt",
        ".temp 27",
        ".param vdd=1.2",
        ".param coil_q=11",
    ]) + "\n"


def cells(names=None):
    # the leaf cells: signoff's netlist, else the project's own files
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return Path(path).read_text()
    return "".join((ROOT / "circuits" / f"{n}.sp").read_text() + "\n" for n in names or [])


def read_wrdata(path, columns, events=False):
    # ngspice wrdata writes a time column before every vector. With event-driven devices (d_cosim and
    # its bridges) ngspice writes a row for each event iteration at one time, the values after each;
    # events=True keeps the last row at each time, the solution that the run goes on from. A time
    # that goes back is kept, for the reader's own check to refuse.
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"missing waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise SimulationError(f"unreadable waveform file {path}: {exc}") from exc
    if data.shape[1] != 2 * len(columns) or data.shape[0] < 2:
        raise SimulationError(f"{path}: {data.shape} does not hold {len(columns)} vectors")
    if events:
        data = data[np.append(data[1:, 0] != data[:-1, 0], True)]
    out = {"time": data[:, 0]}
    for k, name in enumerate(columns):
        out[name] = data[:, 2 * k + 1]
    return out


def measured(log, name):
    # a .meas result from the log; a failed measure is an error, never an old value
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not match:
        raise SimulationError(f"measure {name} did not run")
    return float(match.group(1))


def corner():
    return {
        "name": os.environ.get("SIGNOFF_CORNER", "tt"),
        "vdd": float(os.environ.get("SIGNOFF_VDD", "1.2")),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "27")),
        "coil_q": float(os.environ.get("SIGNOFF_COIL_Q", "11")),
    }


def workdir(default):
    return Path(os.environ.get("SIGNOFF_DIR", default))
