import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OFFSETS = (1e5, 1e6)
SHOWN = 4

# devices that come in matched pairs are drawn as one source
GROUPS = {"xm_left": "pair", "xm_right": "pair", "xm_tail_a": "tail halves", "xm_tail_b": "tail halves",
          "xm_start": "start-up tail", "xr_bias_a": "tail gate resistors", "xr_bias_b": "tail gate resistors",
          "coil": "coil", "band_bank": "band and fine banks", "fine_bank": "band and fine banks",
          "tank_other": "rest of the tank deck"}


def read_levels(path):
    # the dco_noise bench's table: each source's white and low-frequency parts at both offsets, in 1/Hz
    sources = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["source", "offset_hz", "white_dbc", "low_dbc", "total_dbc"]:
            raise ValueError(f"{path} is not a dco_noise table")
        for row in reader:
            parts = [10 ** (float(row[key]) / 10) if row[key] else 0.0 for key in ("white_dbc", "low_dbc")]
            if row["source"] not in GROUPS:
                raise ValueError(f"{path}: unknown source {row['source']}")
            levels = sources.setdefault(GROUPS[row["source"]], {})
            offset = float(row["offset_hz"])
            levels[offset] = [a + b for a, b in zip(levels.get(offset, [0.0, 0.0]), parts)]
    if not sources or any(sorted(levels) != list(OFFSETS) for levels in sources.values()):
        raise ValueError(f"{path} does not hold every source at {OFFSETS} Hz")
    return sources


def curve(levels, offsets):
    # the white part falls as 1/f^2; the low-frequency part follows the power law through its two points
    white = levels[OFFSETS[1]][0] * (OFFSETS[1] / offsets) ** 2
    near, far = levels[OFFSETS[0]][1], levels[OFFSETS[1]][1]
    if near > 0 and far > 0:
        slope = np.log10(near / far) / np.log10(OFFSETS[1] / OFFSETS[0])
        low = far * (OFFSETS[1] / offsets) ** slope
    else:
        low = np.zeros_like(offsets)
    return white + low


def main():
    parser = argparse.ArgumentParser(description="the DCO's phase noise by source against offset, from one run")
    parser.add_argument("run", help="the dco_noise bench's folder at the corner, which holds levels.csv")
    parser.add_argument("--label", default="slow")
    args = parser.parse_args()
    sources = read_levels(Path(args.run) / "levels.csv")

    offsets = np.logspace(4, 7, 61)
    curves = {name: curve(levels, offsets) for name, levels in sources.items()}
    total = sum(curves.values())
    largest = sorted(curves, key=lambda name: -curves[name][offsets.searchsorted(1e6)])[:SHOWN]

    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=90)
    for name in largest:
        axes.semilogx(offsets, 10 * np.log10(curves[name]), label=name)
    axes.semilogx(offsets, 10 * np.log10(total), "k", linewidth=2, label="total")
    marks = [10 * np.log10(sum(sum(levels[offset]) for levels in sources.values())) for offset in OFFSETS]
    axes.semilogx(OFFSETS, marks, "ko")
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"DCO phase noise by source at {args.label}, estimate (computed at the dots)")
    figure.tight_layout()
    output = ROOT / "doc" / f"phase_noise_{args.label}.png"
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
