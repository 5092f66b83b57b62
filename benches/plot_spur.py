import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMIT = -40.0
REFERENCE_MHZ = 125.0


def main():
    parser = argparse.ArgumentParser(description="spectrum of the spur bench's record about its carrier")
    parser.add_argument("run", help="the spur bench's folder at the corner: it holds spectrum.txt")
    parser.add_argument("--label", default="slow")
    parser.add_argument("--out", default=str(ROOT / "doc" / "spur_slow.png"))
    arguments = parser.parse_args()

    try:
        table = np.loadtxt(Path(arguments.run) / "spectrum.txt", ndmin=2)
    except (OSError, ValueError) as exc:
        print(f"plot_spur: {exc}", file=sys.stderr)
        return 1
    if table.shape[1] != 2 or table.shape[0] < 10 or not np.all(np.isfinite(table)):
        print("plot_spur: the spectrum needs two finite columns, offset and level", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(7, 3.4))
    axis.plot(table[:, 0], table[:, 1], color="C0", lw=1)
    axis.axhline(LIMIT, color="C3", lw=0.8, ls="--", label="limit at the reference offsets, -40 dBc")
    for side in (-1, 1):
        axis.axvline(side * REFERENCE_MHZ, color="0.5", lw=0.6, ls=":")
    axis.set_xlim(table[0, 0], table[-1, 0])
    axis.set_ylim(-110, 5)
    axis.set_xlabel("offset from the carrier (MHz)")
    axis.set_ylabel("level (dBc)")
    axis.set_title(f"DCO output at {arguments.label}, driven by the locked code sequence (Blackman-Harris)")
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=80)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
