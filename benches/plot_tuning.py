import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

import dco_tune  # noqa: E402
from meas import spice  # noqa: E402

FINE_BANDS = [0, 16, 31]
FINE_CODES = [0, 128, 255]
BAND_CODES = [0, 8, 16, 24, 31]
OUTPUT = dco_tune.ROOT / "doc" / "tuning_tt.png"


def main():
    folder = spice.workdir("/tmp/plot_tuning")
    start = dco_tune.measure_warm(folder / "warm", *dco_tune.WARM_CODES, dco_tune.WARM_STEP)
    coarse, scale = dco_tune.calibrate(folder, start)

    codes = [(band, fine) for band in FINE_BANDS for fine in FINE_CODES]
    codes += [(band, fine) for fine in (0, 255) for band in BAND_CODES]
    codes = list(dict.fromkeys(codes))
    points = [dict(dco_tune.point(band, fine, 200, scale * dco_tune.plan_frequency(band, fine)),
                   settle_cycles=dco_tune.WARM_SETTLE_CYCLES) for band, fine in codes]
    frequencies = dict(zip(codes, dco_tune.measure(points, folder / "tune", "tune", start)))
    for (band, fine), value in frequencies.items():
        print(f"band{band}_fine{fine}_ghz = {value / 1e9:.5f}")

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.6), dpi=90, sharey=True)
    for band in FINE_BANDS:
        left.plot(FINE_CODES, [frequencies[(band, fine)] / 1e9 for fine in FINE_CODES], "o-", label=f"band {band}")
    left.set_xlabel("fine code")
    left.set_ylabel("frequency (GHz)")
    left.legend()
    left.grid(True, alpha=0.3)
    for fine in (0, 255):
        right.plot(BAND_CODES, [frequencies[(band, fine)] / 1e9 for band in BAND_CODES], "s-", label=f"fine {fine}")
    right.set_xlabel("band code")
    right.legend()
    right.grid(True, alpha=0.3)
    figure.suptitle("DCO tuning, schematic simulation at tt, 200 time steps a cycle")
    figure.tight_layout()
    figure.savefig(OUTPUT)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError, KeyError) as exc:
        print(f"plot_tuning: {exc}", file=sys.stderr)
        sys.exit(1)
