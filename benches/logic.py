import argparse
import random
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import synthesis  # noqa: E402
from meas.spice import print_core_minutes, workdir  # noqa: E402


class BenchError(RuntimeError):
    pass


def cases():
    rng = random.Random(7)
    phase = lambda: f"+phase_ps={rng.uniform(0, 8000):.1f}"  # noqa: E731
    listed = []

    # tank offset over one band step, random window phase
    for offset in range(-10, 12):
        listed.append((f"offset_{offset:+d}mhz", ["+case=lock", f"+offset_mhz={offset}", phase()]))

    # start phases
    for k in range(16):
        listed.append((f"phase_{k:02d}", ["+case=lock", f"+phase_ps={k * 500}", "+offset_mhz=0"]))

    # no band reaches the target
    for offset in (-600, 600):
        listed.append((f"unreachable_{offset:+d}mhz", ["+case=unreachable", f"+offset_mhz={offset}", phase()]))

    # reference stopped and returned at a random phase
    seed = 100
    for level in (1, 0):
        for stop_us in (0.3, 3, 30):
            seed += 1
            listed.append((f"refstop_{'high' if level else 'low'}_{stop_us}us",
                           ["+case=refstop", f"+level={level}", f"+stop_us={stop_us}", f"+seed={seed}", phase()]))

    # output enable toggled by register and a reset while locked
    listed.append(("enable_toggle", ["+case=enable", "+seed=201", phase()]))
    listed.append(("reset_while_locked", ["+case=reset", "+seed=202", phase()]))

    # dco stops while locked
    listed.append(("dco_stop", ["+case=dcostop", phase()]))

    # dropouts in each calibration step
    for at_us in (0.2, 1.0, 2.5, 4.5, 7.0):
        seed += 1
        listed.append((f"dropout_search_{at_us}us",
                       ["+case=calstep", "+trigger=time", f"+at_us={at_us}", f"+seed={seed}", phase()]))
    for trigger in ("acquisition", "normalisation"):
        seed += 1
        listed.append((f"dropout_{trigger}", ["+case=calstep", f"+trigger={trigger}", f"+seed={seed}", phase()]))

    # return half a period out of phase with the fine word near each end
    for target in (25, 230):
        for shift in (3900, 4100):
            listed.append((f"fine_end_{target}_{shift}ps",
                           ["+case=endfine", f"+target={target}", f"+shift_ps={shift}", phase()]))

    # loss of reference over divided-clock rates past every corner
    for ghz in (3.3, 3.5, 3.7, 3.9, 4.1, 4.3, 4.5, 4.8):
        seed += 1
        listed.append((f"lor_{ghz}ghz", ["+case=lor", f"+force_ghz={ghz}", f"+seed={seed}", phase()]))

    # frequency monitor
    for error in (0.55, -0.55, 1.0, -1.0, 5.0, -5.0, 0.0, 0.1, -0.1, 0.2, -0.2):
        listed.append((f"monitor_{error:+.2f}pct", ["+case=monitor", f"+error_pct={error}", phase()]))
    return listed


def build(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    logic = sorted((ROOT / "rtl").glob("*.sv"))
    if not logic:
        raise BenchError("no logic sources in rtl")
    image = folder / "logic_bench.vvp"
    sources = [ROOT / "tb" / "logic_bench.sv", ROOT / "model" / "perlite_model.sv", *logic]
    result = subprocess.run(["iverilog", "-g2012", "-s", "logic_bench", "-o", str(image), *map(str, sources)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise BenchError(f"logic bench build failed:\n{result.stderr}")
    return image


def reset_unknown(folder):
    # unknown outputs after reset, on the logic as written and on its gates
    logic = sorted((ROOT / "rtl").glob("*.sv"))
    models = synthesis.cell_models()
    gates = synthesis.synthesise(folder, synthesis.liberty("typ_1p20V_25C"))

    # each form reset by rst_n, and by por with rst_n tied high
    counts = {}
    for form, sources in (("rtl", logic), ("gates", [gates, *models])):
        image = folder / f"reset_{form}.vvp"
        result = subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(image),
                                 str(ROOT / "tb" / "reset_test.sv"), *map(str, sources)],
                                capture_output=True, text=True)
        if result.returncode != 0 or not image.exists():
            raise BenchError(f"reset test build on {form} failed:\n{result.stderr[-2000:]}")
        counts[form] = 0
        for source, arguments in (("rst_n", []), ("por", ["+by_por"])):
            result = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, timeout=600)
            (folder / f"reset_{form}_{source}.log").write_text(result.stdout + result.stderr)
            match = re.search(r"^reset_unknown (\d+)$", result.stdout, re.MULTILINE)
            if result.returncode != 0 or not match:
                raise BenchError(f"reset test on {form} by {source} did not finish")
            counts[form] += int(match.group(1))
            for line in result.stdout.splitlines():
                if line.startswith("unknown "):
                    print(f"reset {form} by {source}: {line}")
    return counts


def run_case(image, params, name, arguments, folder):
    # a case passes only when it ran to its end and reported no failure; finished tells a failed check
    # from a run that crashed, timed out or stopped early
    try:
        result = subprocess.run(["vvp", "-n", str(image), f"+params={params}", *arguments],
                                capture_output=True, text=True, timeout=900)
    except subprocess.TimeoutExpired:
        return ["ran past 900 s"], {}, False
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    reasons = [line[5:] for line in output.splitlines() if line.startswith("fail ")]
    reasons += [line.strip() for line in output.splitlines() if line.startswith(("ERROR", "FATAL"))][:2]
    finished = True
    if result.returncode != 0:
        reasons.append(f"vvp exited {result.returncode}")
        finished = False
    if not re.search(r"^done \S+ failures \d+$", output, re.MULTILINE):
        reasons.append("did not finish")
        finished = False
    measures = {}
    for match in re.finditer(r"^measure (\w+) ([-+0-9.eE]+)$", output, re.MULTILINE):
        measures[match.group(1)] = float(match.group(2))
    return reasons, measures, finished


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", default=str(ROOT / "model" / "params_tt_plan.txt"))
    parser.add_argument("--only", help="run the cases whose name holds this text")
    parser.add_argument("--reset-only", action="store_true", help="run the reset test alone")
    arguments = parser.parse_args()
    params = Path(arguments.params).resolve()
    if not params.exists():
        print(f"missing parameter file {params}", file=sys.stderr)
        return 1
    folder = workdir(Path(tempfile.gettempdir()) / "perlite_logic")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        counts = reset_unknown(folder) if not arguments.only else None
        image = build(folder) if not arguments.reset_only else None
    except (BenchError, synthesis.SynthesisError, subprocess.TimeoutExpired) as exc:
        print(exc, file=sys.stderr)
        return 1
    if counts is not None:
        print(f"reset_unknown_rtl {counts['rtl']}, reset_unknown_gates {counts['gates']}")
        print(f"reset_unknown = {counts['rtl'] + counts['gates']}")
    if arguments.reset_only:
        return 1 if sum(counts.values()) else 0

    selected = [case for case in cases() if not arguments.only or arguments.only in case[0]]
    failed, unfinished, lor, missed, false_flags, lock_times = [], [], [], 0, 0, []
    for name, case_arguments in selected:
        reasons, measures, finished = run_case(image, params, name, case_arguments, folder)
        if not finished:
            unfinished.append(name)

        # figures from each kind of case
        if name.startswith("lor_"):
            if "lor_periods" in measures:
                lor.append(measures["lor_periods"])
            else:
                reasons.append("no lor_periods")
        if name.startswith("monitor_"):
            error = abs(float(re.search(r"([-+][0-9.]+)pct", name).group(1)))
            flag = measures.get("monitor_flag")
            if flag is None:
                reasons.append("no monitor result")
            if error > 0.5 and flag != 1:
                missed += 1
                reasons.append("error not flagged")
            if error <= 0.2 and flag != 0:
                false_flags += 1
                reasons.append("flagged within 0.2%")
        if name.startswith("phase_"):
            lock_times.append(measures.get("lock_time_us"))

        print(f"case {name} {'FAIL ' + '; '.join(reasons) if reasons else 'pass'}", flush=True)
        if reasons:
            failed.append(name)

    for name in failed:
        print(f"failed {name}")
    print(f"failures = {len(failed)}")
    if lor and len(lor) == sum(name.startswith("lor_") for name, _ in selected):
        print(f"lor_periods = {max(lor):.3f}")
    if any(name.startswith("monitor_") for name, _ in selected):
        print(f"monitor_missed = {missed}")
        print(f"monitor_false = {false_flags}")
    if lock_times and None not in lock_times:
        print(f"lock_time_us = {max(lock_times):.3f}")

    # failed checks are judged on the figures above; a case that did not run to its end is a failed run
    for name in unfinished:
        print(f"unfinished {name}", file=sys.stderr)
    return 1 if unfinished else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    finally:
        print_core_minutes()
