import argparse
import importlib
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import fit  # noqa: E402
from meas import jitter, spice  # noqa: E402
from meas.waveform import MeasurementError  # noqa: E402

PLAN_PARAMS = ROOT / "model" / "params_tt_plan.txt"
TARGET = 4.0e9
BANDS = 32
CENTRE_LEVEL = 128

# the plan's DCO (architecture, Budgets) and the reference path's edge jitter, an estimate
PLAN_FOM_DB = -172.0
PLAN_DCO_POWER = 8e-3
REFERENCE_JITTER = 0.2e-12

# dco_noise.dco_phase_noise(corner) returns L in dBc/Hz under these keys
DCO_KEYS = ("l_100khz_dbc", "l_1mhz_dbc")


class BenchError(RuntimeError):
    pass


def read_params(path):
    # the model's parameter file: bands, fine gains, the tdc step
    path = Path(path)
    if not path.exists():
        raise BenchError(f"missing parameter file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            if len(fields) != 2:
                raise ValueError(line)
            value = float(fields[1])
        except ValueError as exc:
            raise BenchError(f"{path}:{number}: unreadable line {line!r}") from exc
        if not math.isfinite(value):
            raise BenchError(f"{path}:{number}: {fields[0]} is not finite")
        values[fields[0]] = value
    try:
        return {
            "f_band": np.array([values[f"f_band_{b}"] for b in range(BANDS)]),
            "k_fine": np.array([values[f"k_fine_{b}"] for b in range(BANDS)]),
            "tdc_step": values["tdc_step"],
        }
    except KeyError as exc:
        raise BenchError(f"{path} lacks {exc.args[0]}") from exc


def lock_band(f_band, k_fine, target=TARGET):
    # band search keeps the band nearest the target at the centre fine level
    f_band, k_fine = np.asarray(f_band, dtype=float), np.asarray(k_fine, dtype=float)
    if f_band.shape != (BANDS,) or k_fine.shape != (BANDS,):
        raise BenchError(f"need {BANDS} bands and {BANDS} fine gains")
    if not (np.all(np.isfinite(f_band)) and np.all(np.isfinite(k_fine))):
        raise BenchError("a band frequency or fine gain is not finite")
    centre = f_band - CENTRE_LEVEL * k_fine
    band = int(np.argmin(np.abs(centre - target)))
    level = (f_band[band] - target) / k_fine[band] if k_fine[band] != 0 else math.nan
    if not 0 <= level <= 255:
        raise BenchError(f"no band reaches {target / 1e9:.3f} GHz: band {band} needs fine level {level:.1f}")
    if k_fine[band] <= 0:
        raise BenchError(f"band {band} tunes the wrong way ({k_fine[band]:.4g} Hz a unit)")
    return band, float(k_fine[band]), float(level)


def dco_noise_source():
    if importlib.util.find_spec("dco_noise") is None:
        raise BenchError("the dco_noise bench module (benches/dco_noise.py) is missing, so the DCO's phase noise "
                         "has no source; the budget needs dco_phase_noise(corner) from it")
    module = importlib.import_module("dco_noise")
    if not callable(getattr(module, "dco_phase_noise", None)):
        raise BenchError("benches/dco_noise.py has no function dco_phase_noise(corner)")
    return module.dco_phase_noise


def dco_from_bench(found):
    if not isinstance(found, dict):
        raise BenchError(f"dco_phase_noise returned {type(found).__name__}, not a mapping of {', '.join(DCO_KEYS)}")
    missing = [key for key in DCO_KEYS if key not in found]
    if missing:
        raise BenchError(f"dco_phase_noise gave no {', '.join(missing)}")
    return jitter.DcoNoise.from_points(*(found[key] for key in DCO_KEYS))


def fitted_loop(folder):
    # the model bench's fit at this corner
    tuning, delays, tdc, start, costs = fit.fit_blocks(folder / "fit", workers=1)
    fit.print_costs(costs)
    values = fit.write_params(folder / "params.txt", tuning, delays, tdc)
    print(f"fit_residual_ppm = {values['residual'] * 1e6:.1f}")
    return values["f_band"], values["k_fine"], tdc["step"]


def print_budget(loop, dco, band, level):
    shape = jitter.response(loop)
    result = jitter.budget(loop, dco, REFERENCE_JITTER)
    print(f"band = {band}")
    print(f"fine_level = {level:.1f}")
    print(f"unit_khz = {loop.unit_hz / 1e3:.1f}")
    print(f"tdc_step_ps = {loop.step * 1e12:.2f}")
    print(f"norm = {jitter.gains(loop)['norm']}")
    print(f"loop_bandwidth_mhz = {shape['bandwidth_hz'] / 1e6:.3f}")
    print(f"loop_peaking_db = {shape['peaking_db']:.2f}")
    print(f"loop_noise_bandwidth_mhz = {shape['noise_bandwidth_hz'] / 1e6:.3f}")
    print(f"loop_crossover_mhz = {shape['crossover_hz'] / 1e6:.3f}")
    print(f"loop_phase_margin_deg = {shape['phase_margin_deg']:.1f}")
    print(f"dco_l_100khz_dbc = {dco.level_dbc(1e5):.2f}")
    print(f"dco_l_1mhz_dbc = {dco.level_dbc(1e6):.2f}")
    floor = (2 * math.pi * loop.reference_hz * REFERENCE_JITTER) ** 2 / loop.reference_hz
    print(f"reference_floor_dbc = {10 * math.log10(floor):.1f}")
    for name in jitter.TRANSFERS:
        print(f"{name}_ps = {result[name]['rms_s'] * 1e12:.4f}")
        print(f"{name}_share_pct = {100 * result[name]['share']:.1f}")
    print(f"rj_ps = {result['total']['rms_s'] * 1e12:.4f}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", help="the loop from this model parameter file, not from the fit at the corner")
    parser.add_argument("--dco", choices=["bench", "plan"], default="bench")
    arguments = parser.parse_args(argv)

    corner = spice.corner()["name"]
    if corner != "tt":
        print(f"the jitter budget is made at tt alone, not at {corner}", file=sys.stderr)
        return 1

    try:
        # the missing module fails at once, ahead of the fit's ngspice runs
        source = dco_noise_source() if arguments.dco == "bench" else None

        folder = spice.workdir(ROOT / "build" / "jitter")
        folder.mkdir(parents=True, exist_ok=True)
        if arguments.params:
            params = read_params(arguments.params)
            f_band, k_fine, step = params["f_band"], params["k_fine"], params["tdc_step"]
        else:
            f_band, k_fine, step = fitted_loop(folder)
        band, unit, level = lock_band(f_band, k_fine)
        loop = jitter.Loop(step=step, unit_hz=unit)

        if source is None:
            dco = jitter.DcoNoise.from_fom(PLAN_FOM_DB, PLAN_DCO_POWER, loop.f0)
        else:
            dco = dco_from_bench(source(corner))
        print_budget(loop, dco, band, level)
    except (BenchError, jitter.JitterError, MeasurementError, spice.SimulationError) as exc:
        print(exc, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    finally:
        spice.print_core_minutes()
