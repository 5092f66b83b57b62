import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import flow  # noqa: E402
from meas.spice import print_core_minutes, workdir  # noqa: E402
from meas.waveform import MeasurementError  # noqa: E402

KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
STAGE = Path("ihp-sg13g2") / "perlite_logic" / "base"


class FlowError(RuntimeError):
    pass


def run_flow(work):
    started = time.monotonic()
    log = work.parent / "flow.log"
    with open(log, "w") as output:
        result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"flow/run.sh exited {result.returncode}:\n" + "\n".join(tail))
    return (time.monotonic() - started) / 60.0


def final_files(work):
    results = work / "results" / STAGE
    files = {"odb": results / "6_final.odb", "spef": results / "6_final.spef",
             "metrics": work / "logs" / STAGE / "5_2_route.json",
             "drc": work / "reports" / STAGE / "5_route_drc.rpt"}
    missing = [str(path) for path in files.values() if not path.exists()]
    if missing:
        raise FlowError(f"the flow left no {', '.join(missing)}")
    return files


def corner_timing(files, corner, folder):
    # one openroad a corner, with that corner's Liberty alone, on the final database and its extraction
    if shutil.which("openroad") is None:
        raise FlowError("openroad not found")
    liberty = KIT_LIB / CORNERS[corner]
    if not liberty.exists():
        raise FlowError(f"missing {liberty}")
    environment = dict(os.environ, FLOW_LIBERTY=str(liberty), FLOW_ODB=str(files["odb"]),
                       FLOW_SPEF=str(files["spef"]), FLOW_SDC=str(ROOT / "flow" / "constraint.sdc"))
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
               str(ROOT / "benches" / "flow_timing.tcl")]
    result = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=1800)
    text = result.stdout + result.stderr
    (folder / f"timing_{corner}.log").write_text(text)
    if result.returncode != 0:
        raise FlowError(f"timing at {corner} exited {result.returncode}:\n{text[-2000:]}")
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--read", help="read a finished flow's work folder instead of running the flow")
    parser.add_argument("--out", help="folder for the run and its timing logs")
    arguments = parser.parse_args()
    folder = Path(arguments.out) if arguments.out else workdir(Path(tempfile.gettempdir()) / "perlite_flow")
    folder.mkdir(parents=True, exist_ok=True)

    try:
        if arguments.read:
            work = Path(arguments.read).resolve()
        else:
            work = folder / "work"
            print(f"flow_wall_minutes = {run_flow(work):.1f}", flush=True)
        files = final_files(work)
        violations = flow.route_violations(files["metrics"].read_text(), files["drc"].read_text())
        timing, design = {}, None
        for corner in CORNERS:
            text = corner_timing(files, corner, folder)
            timing[corner] = flow.worst_slack(text)
            design = design or flow.read_design(text)
    except (FlowError, MeasurementError, OSError, subprocess.SubprocessError) as exc:
        print(f"flow: {exc}", file=sys.stderr)
        return 1

    print(f"cells = {design['cells']}")
    print(f"flops = {design['flops']}")
    print(f"die_area_um2 = {design['die_area_um2']:.0f}")
    print(f"utilisation_pct = {100.0 * design['cell_area_um2'] / design['core_area_um2']:.1f}")
    for corner, result in timing.items():
        print(f"worst setup at {corner}: group {result['setup_group']}, {result['setup_endpoint']}")
        print(f"worst hold at {corner}: group {result['hold_group']}, {result['hold_endpoint']}")
    kinds = {}
    for entry in violations:
        kind = f"{entry['type']} on {entry['layer']}"
        kinds[kind] = kinds.get(kind, 0) + 1
    for kind, count in sorted(kinds.items()):
        print(f"route violations: {count} {kind}")
    print(f"route_violations = {len(violations)}")
    for corner, result in timing.items():
        print(f"setup_slack_{corner}_ns = {result['setup_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {result['hold_ns']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    finally:
        print_core_minutes()
