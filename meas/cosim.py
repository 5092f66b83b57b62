import re
import shutil
import subprocess
from pathlib import Path

from meas.spice import ROOT, SimulationError

PORT = re.compile(r"VL_DATA\((\d*),(\w+),(\d+),(\d+)\)")

# ngspice 45's shim builds the Verilator context in a unique_ptr local to Cosim_setup, so the
# context is deleted while the model still uses it, and $fopen or a later allocation corrupts
# the heap. The build uses a copy of the shim that keeps the context for the life of the model.
SHIM_CONTEXT = "const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};"
SHIM_MODEL = "Vlng *topp{new Vlng{contextp.get()}};"


def kept_context(text):
    if text.count(SHIM_CONTEXT) != 1 or text.count(SHIM_MODEL) != 1:
        raise SimulationError("verilator_shim.cpp does not build its context as expected; the fix does not apply")
    text = text.replace(SHIM_CONTEXT, "VerilatedContext *contextp{new VerilatedContext};")
    return text.replace(SHIM_MODEL, "Vlng *topp{new Vlng{contextp}};")


def shim_sources(folder):
    # vlnggen takes the shim from ./src before its own, with the headers beside it
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice not found")
    installed = Path(ngspice).resolve().parent.parent / "share" / "ngspice" / "scripts" / "src"
    if not (installed / "verilator_shim.cpp").exists():
        raise SimulationError(f"no verilator_shim.cpp under {installed}")
    local = Path(folder) / "src"
    if local.exists():
        shutil.rmtree(local)
    shutil.copytree(installed, local)
    shim = local / "verilator_shim.cpp"
    shim.write_text(kept_context(shim.read_text()))


def build(top, folder, parameters=None, timing=False, sources=None):
    # verilate the wrapper and the logic into top.so for d_cosim
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = ROOT / "benches" / "cosim" / f"{top}.v"
    logic = sorted((ROOT / "rtl").glob("*.sv")) if sources is None else sources
    files = [str(wrapper)] + [str(p) for p in logic]
    (folder / f"{top}.so").unlink(missing_ok=True)
    shim_sources(folder)
    # every flop starts at 0, so --x-initial-edge gives the first asynchronous reset its edge
    options = ["--top-module", top, "-Wno-fatal", "-Wno-lint", "-Wno-style", "--x-initial-edge"]
    if timing:
        options.append("--timing")
    for name, value in (parameters or {}).items():
        options.append(f"-G{name}={value}")
    result = subprocess.run(
        ["ngspice", "vlnggen", "--", *options, *files],
        cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    (folder / f"vlnggen_{top}.log").write_text(result.stdout)
    library = folder / f"{top}.so"
    # the compile runs in the object folder and names the shim relative to it
    objects = folder / f"{top}_obj_dir"
    used = {(objects / name).resolve() for name in re.findall(r"\S*verilator_shim\.cpp", result.stdout)}
    if result.returncode != 0 or not library.exists() or used != {(folder / "src" / "verilator_shim.cpp").resolve()}:
        raise SimulationError(f"vlnggen built no {library.name}; see {folder / f'vlnggen_{top}.log'}")
    return library


def ports(folder, top, direction):
    # the shim's bit order: ports as listed in its header, each from msb to lsb
    header = Path(folder) / f"{top}_obj_dir" / f"{direction}s.h"
    if not header.exists():
        raise SimulationError(f"missing {header}")
    found = PORT.findall(header.read_text())
    if not found:
        raise SimulationError(f"no ports in {header}")
    bits = []
    for size, name, msb, lsb in found:
        if size not in ("8", "16"):
            raise SimulationError(f"port {name} has {size or 'unknown'} bits; the shim passes 8 or 16")
        bits += [(name, k) for k in range(int(msb), int(lsb) - 1, -1)]
    return bits
