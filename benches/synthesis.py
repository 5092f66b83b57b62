import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


class SynthesisError(RuntimeError):
    pass


def liberty(corner_name):
    path = KIT / "lib" / f"sg13g2_stdcell_{corner_name}.lib"
    if not path.exists():
        raise SynthesisError(f"missing {path}")
    return path


def cell_models():
    paths = [KIT / "verilog" / "sg13g2_stdcell.v", KIT / "verilog" / "sg13g2_udp.v"]
    for path in paths:
        if not path.exists():
            raise SynthesisError(f"missing {path}")
    return paths


def synthesise(folder, library, parameters=None):
    # rtl/ onto the kit's cells, top perlite_logic, with parameters given to read_slang
    if shutil.which("yosys") is None:
        raise SynthesisError("yosys not found")
    logic = sorted((ROOT / "rtl").glob("*.sv"))
    if not logic:
        raise SynthesisError("no logic sources in rtl")
    gates = Path(folder) / "perlite_logic_gates.v"
    overrides = " ".join(f"-G {name}={value}" for name, value in (parameters or {}).items())
    script = "; ".join([
        f"read_slang {' '.join(map(str, logic))} --top perlite_logic {overrides}",
        "synth -top perlite_logic",
        f"dfflibmap -liberty {library}",
        f"abc -liberty {library}",
        "opt_clean",
        f"write_verilog -noattr {gates}",
    ])

    # abc can hang under a long TMPDIR, so it gets a short one
    environment = dict(os.environ, TMPDIR="/tmp")
    try:
        result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                                timeout=600, env=environment)
    except subprocess.TimeoutExpired as exc:
        raise SynthesisError("synthesis ran past 600 s") from exc
    (Path(folder) / "synthesis.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not gates.exists():
        raise SynthesisError(f"synthesis failed:\n{result.stderr[-2000:]}")
    return gates
