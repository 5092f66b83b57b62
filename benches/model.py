import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import run_model  # noqa: E402
from meas import spice  # noqa: E402


def main():
    folder = spice.workdir(ROOT / "build" / "model")
    folder.mkdir(parents=True, exist_ok=True)

    started = time.time()
    # one process: signoff starts this bench beside the loop bench, whose settling run sets CI's length
    tuning, delays, tdc, start, costs = fit.fit_blocks(folder / "fit", workers=1)
    fit.print_costs(costs)
    values = fit.write_params(folder / "params.txt", tuning, delays, tdc)
    fit.print_warm(values, start)
    print(f"f_top_ghz = {values['f_band'][0] / 1e9:.4f}")
    print(f"f_band31_ghz = {values['f_band'][31] / 1e9:.4f}")
    print(f"k_fine_band16_khz = {values['k_fine'][16] / 1e3:.1f}")
    print(f"tdc_step_ps = {tdc['step'] * 1e12:.2f}")
    print(f"fit_residual_ppm = {values['residual'] * 1e6:.1f}")
    print(f"fit_minutes = {(time.time() - started) / 60:.2f}")

    result = run_model.run_reset(folder / "params.txt", folder / "model")
    print(f"locked = {result['locked']}")
    if not result["locked"]:
        # a figure that fails its row, not a failed simulation, so the exit status stays 0
        print(f"the model did not lock from reset, ending in band {result['band']}", file=sys.stderr)
        return 0
    print(f"band = {result['band']}")
    print(f"fine_word = {result['fine_word']}")
    print(f"norm = {result['norm']}")
    print(f"lock_time_us = {result['lock_time_us']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    finally:
        spice.print_core_minutes()
