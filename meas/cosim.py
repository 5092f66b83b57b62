import re
import subprocess
from pathlib import Path

from meas.spice import ROOT, SimulationError

PORT = re.compile(r"VL_DATA\((\d*),(\w+),(\d+),(\d+)\)")


def build(top, folder, parameters=None, timing=False, sources=None):
    # verilate the wrapper and the logic into top.so for d_cosim
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = ROOT / "benches" / "cosim" / f"{top}.v"
    logic = sorted((ROOT / "rtl").glob("*.sv")) if sources is None else sources
    files = [str(wrapper)] + [str(p) for p in logic]
    options = ["--top-module", top, "-Wno-fatal", "-Wno-lint", "-Wno-style"]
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
    if not library.exists():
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
