import argparse
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.phase import PhaseError, nearest, phase_error  # noqa: E402

REFERENCE = 8e-9
HALF_PERIOD = REFERENCE / 64
RESET_RELEASE = 22e-9


class ModelError(RuntimeError):
    pass


def sources(rtl=None):
    logic = sorted(Path(rtl or ROOT / "rtl").glob("*.sv"))
    if not logic:
        raise ModelError(f"no logic sources in {rtl or ROOT / 'rtl'}")
    return [ROOT / "model" / "perlite_model.sv", ROOT / "model" / "model_run.sv", *logic]


def build(folder, band=16, fine_word=0x8000, norm=0, track=False, rtl=None):
    # one image per set of presets, built once in its folder
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} not found")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"model_b{band}_f{fine_word:04x}_n{norm}_t{int(track)}.vvp"
    files = sources(rtl)
    if image.exists() and all(image.stat().st_mtime > path.stat().st_mtime for path in files):
        return image
    presets = [
        "-P", f"model_run.BAND_PRESET={band}",
        "-P", f"model_run.FINE_PRESET={fine_word}",
        "-P", f"model_run.NORM_PRESET={norm}",
        "-P", f"model_run.TRACK_START={int(track)}",
    ]
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", "model_run", *presets, "-o", str(image), *map(str, files)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise ModelError(f"model build failed:\n{result.stderr}")
    return image


def simulate(image, params_path, log, arguments, timeout=300):
    params_path = Path(params_path)
    if not params_path.exists():
        raise ModelError(f"missing parameter file {params_path}")
    command = ["vvp", "-n", str(image), f"+params={params_path.resolve()}", f"+log={log}", *arguments]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise ModelError(f"model ran past {timeout} s") from exc
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output:
        raise ModelError(f"model run failed:\n{output[-2000:]}")
    return read_log(log), output


def read_log(path):
    path = Path(path)
    if not path.exists():
        raise ModelError(f"missing model log {path}")
    refb, divr, periods, captures, ending, registers, step = [], [], [], [], None, None, None
    widths = {"R": 2, "D": 2, "C": 11, "Q": 4, "W": 6, "E": 6, "S": 4}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        try:
            if not fields or widths.get(fields[0]) != len(fields):
                raise ValueError(line)
            if fields[0] == "R":
                refb.append(float(fields[1]) * 1e-12)
            elif fields[0] == "D":
                divr.append(float(fields[1]) * 1e-12)
            elif fields[0] == "C":
                periods.append([float(fields[1]) * 1e-12] + [int(x) for x in fields[2:11]])
            elif fields[0] == "Q":
                captures.append([float(fields[1]) * 1e-12, int(fields[2]), int(fields[3])])
            elif fields[0] == "W":
                registers = dict(zip(("band", "word", "norm", "lock"), map(int, fields[2:6])))
            elif fields[0] == "E":
                ending = [float(fields[1]) * 1e-12] + [int(x) for x in fields[2:6]]
            else:
                step = float(fields[1]) * 1e-12
        except (IndexError, ValueError) as exc:
            raise ModelError(f"{path}:{number}: unreadable line {line!r}") from exc
    if ending is None:
        raise ModelError(f"{path}: the run did not finish")
    if not periods or len(refb) < 2 or len(divr) < 2:
        raise ModelError(f"{path}: too few reference periods")
    columns = ["time", "code", "fine_count", "sd", "band", "lock", "tdc_cal", "lor", "cal_fail", "mon_err"]
    table = np.array(periods)
    log = {name: table[:, k] for k, name in enumerate(columns)}
    log["refb"] = np.array(refb)
    log["divr"] = np.array(divr)
    log["captures"] = np.array(captures).reshape(-1, 3)
    log["registers"] = registers
    log["step"] = step
    log["gate_violations"], log["freeze_violations"], log["unknown_violations"] = ending[1:4]
    return log


def per_period(log):
    # each ckr edge carries the conversion started by the refb edge before it
    index = np.searchsorted(log["refb"], log["time"]) - 1
    keep = index >= 0
    refb = log["refb"][index[keep]]
    error = phase_error(refb, nearest(refb, log["divr"]), offset=HALF_PERIOD)
    result = {
        "time_us": log["time"][keep] * 1e6,
        "code": log["code"][keep].astype(int),
        "phase_ps": error,
        "fine": log["fine_count"][keep] + log["sd"][keep],
        "band": log["band"][keep].astype(int),
        "lock": log["lock"][keep].astype(int),
        "stepped": (log["time"][keep] > log["step"]).astype(int) if log["step"] is not None else None,
    }
    return result


def check_invariants(log):
    broken = {k: log[k] for k in ("gate_violations", "freeze_violations", "unknown_violations") if log[k]}
    if broken:
        raise ModelError(f"model invariants broken: {broken}")


def run_step(params_path, band, fine_word, norm, step_ps=100, periods=300, folder=None, rtl=None):
    folder = Path(folder or Path(tempfile.gettempdir()) / "perlite_model")
    image = build(folder, band, fine_word, norm, track=True, rtl=rtl)
    log_path = Path(folder) / "step.log"
    arguments = [f"+periods={periods}", f"+step_ps={step_ps}", "+step_after=16", "+align"]
    log, _ = simulate(image, params_path, log_path, arguments)
    check_invariants(log)
    if log["step"] is None:
        raise ModelError("the loop did not hold lock from its presets, so no step was applied")
    return per_period(log)


def run_reset(params_path, folder=None, periods=10000, rtl=None):
    folder = Path(folder or Path(tempfile.gettempdir()) / "perlite_model")
    image = build(folder, rtl=rtl)
    log_path = Path(folder) / "reset.log"
    log, _ = simulate(image, params_path, log_path, [f"+periods={periods}", "+stop_locked=128", "+read_codes"])
    check_invariants(log)
    lock = log["lock"].astype(int)
    if lock[-1] != 1 or log["cal_fail"][-1]:
        return {"locked": 0, "band": int(log["band"][-1]), "fine_word": None, "norm": None, "lock_time_us": None, "log": log}
    if log["registers"] is None or not log["registers"]["lock"]:
        raise ModelError("codes were not read back in lock")
    rise = np.nonzero(np.diff(lock) == 1)[0]
    start = rise[-1] + 1 if rise.size else 0

    # the read-back word must match the codes the bank saw
    units = np.mean(log["fine_count"][-64:] + log["sd"][-64:])
    if abs(log["registers"]["word"] / 256 - units) > 1 or log["registers"]["band"] != log["band"][-1]:
        raise ModelError(f"read-back codes {log['registers']} disagree with the bank ({units:.2f} units)")
    return {
        "locked": 1,
        "band": log["registers"]["band"],
        "fine_word": log["registers"]["word"],
        "norm": log["registers"]["norm"],
        "lock_time_us": (log["time"][start] - RESET_RELEASE) * 1e6,
        "log": log,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", required=True)
    parser.add_argument("--mode", choices=["reset", "step"], required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--band", type=int)
    parser.add_argument("--fine", type=lambda text: int(text, 0))
    parser.add_argument("--norm", type=int)
    parser.add_argument("--step-ps", type=float, default=100.0)
    parser.add_argument("--periods", type=int, default=300)
    arguments = parser.parse_args()
    out = Path(arguments.out)

    try:
        presets = (arguments.band, arguments.fine, arguments.norm)
        locked = run_reset(arguments.params, out) if arguments.mode == "reset" or None in presets else None
        if arguments.mode == "reset":
            print(f"locked = {locked['locked']}")
            if not locked["locked"]:
                return 1
            for name in ("band", "fine_word", "norm", "lock_time_us"):
                print(f"{name} = {locked[name]:.3f}" if name == "lock_time_us" else f"{name} = {locked[name]}")
            return 0

        band, fine_word, norm = (
            presets if locked is None else (locked["band"], locked["fine_word"], locked["norm"]))
        if None in (band, fine_word, norm):
            print("model did not lock from reset, so it has no presets", file=sys.stderr)
            return 1
        response = run_step(arguments.params, band, fine_word, norm, arguments.step_ps, arguments.periods, out)
    except (ModelError, PhaseError) as exc:
        print(exc, file=sys.stderr)
        return 1

    columns = ("time_us", "code", "phase_ps", "fine", "lock", "stepped")
    np.savetxt(out / "step.txt", np.column_stack([response[k] for k in columns]), header=" ".join(columns), fmt="%.6g")
    print(f"step_locked = {int(response['lock'][-1])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
