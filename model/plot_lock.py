import argparse
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

from meas.phase import nearest  # noqa: E402
from run_model import HALF_PERIOD, ModelError, run_reset  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", default=str(ROOT / "model" / "params_tt_plan.txt"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "lock_model_tt.png"))
    arguments = parser.parse_args()

    try:
        result = run_reset(arguments.params, Path(tempfile.gettempdir()) / "perlite_lock_plot")
    except ModelError as exc:
        print(exc, file=sys.stderr)
        return 1
    log = result["log"]

    # before lock the nearest divr edge wraps within half a reference period
    time = log["time"] * 1e6
    refb = log["refb"][np.searchsorted(log["refb"], log["time"]) - 1]
    error = (nearest(refb, log["divr"]) - refb - HALF_PERIOD) * 1e12
    fine = log["fine_count"] + log["sd"]

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 4.0), dpi=100)
    upper.plot(time, fine, lw=0.8)
    upper.set_ylabel("fine units")
    lower.plot(time, error, lw=0.8)
    lower.set_ylabel("phase error (ps)")
    lower.set_xlabel("time from reset (us)")
    lower.set_ylim(-300, 300)
    if result["locked"]:
        for axis in (upper, lower):
            axis.axvline(result["lock_time_us"], color="grey", lw=0.6, ls="--")
    figure.suptitle("Model run from reset, plan parameters at typical", fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments.out)
    print(f"locked = {result['locked']}")
    if result["locked"]:
        print(f"lock_time_us = {result['lock_time_us']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
