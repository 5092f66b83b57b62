import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "isf_tail.png"


def read_table(path):
    # the isf bench's table: core, node, phase_rad, isf, alpha, effective
    curves = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["core", "node", "phase_rad", "isf", "alpha", "effective"]:
            raise ValueError(f"{path} is not an isf table")
        for row in reader:
            value = row["isf"] if row["node"] == "tank" else row["effective"]
            curves.setdefault((row["core"], row["node"]), []).append((float(row["phase_rad"]), float(value)))
    for key in (("split", "tail"), ("plain", "tail"), ("split", "tank")):
        if len(curves.get(key, [])) < 13:
            raise ValueError(f"{path} holds too few {key[0]} {key[1]} points")
    return {key: np.array(sorted(points)) for key, points in curves.items()}


def wrapped(points):
    # the last point a cycle early and the first a cycle late, so that the line spans the whole cycle
    return np.vstack([points[-1:] - [2 * np.pi, 0.0], points, points[:1] + [2 * np.pi, 0.0]])


def main():
    parser = argparse.ArgumentParser(description="effective tail isf of both cores and the tank isf, from one run")
    parser.add_argument("run", help="the isf bench's folder at the corner, which holds isf.csv")
    parser.add_argument("--label", default="tt")
    args = parser.parse_args()
    curves = read_table(Path(args.run) / "isf.csv")

    figure, axes = plt.subplots(figsize=(7, 3.8), dpi=90)
    styles = {("split", "tail"): ("o-", "gated split tail, effective"),
              ("plain", "tail"): ("s-", "plain tail at equal current, effective"),
              ("split", "tank"): ("--", "tank, differential kick")}
    for key, (style, label) in styles.items():
        points = wrapped(curves[key])
        axes.plot(points[:, 0], points[:, 1], style, markersize=4, label=label)
    axes.axhline(0.0, color="grey", linewidth=0.6)
    axes.set_xlim(0, 2 * np.pi)
    axes.set_xticks(np.arange(5) * np.pi / 2, ["0", "pi/2", "pi", "3pi/2", "2pi"])
    axes.set_xlabel("phase x of the tank voltage V0 cos(x)")
    axes.set_ylabel("isf")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"DCO impulse sensitivity at {args.label}, schematic, band 16, fine 128")
    figure.tight_layout()
    figure.savefig(OUTPUT)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, KeyError) as exc:
        print(f"plot_isf: {exc}", file=sys.stderr)
        sys.exit(1)
