import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from meas import spice  # noqa: E402
from meas.waveform import MeasurementError  # noqa: E402


def transistor_response(folder, vdd):
    # phase error of a ten-period run, from the step on, as the loop bench takes it
    wave = loop.read_transistor_wave(folder)
    _, _, error = loop.transistor_phase(wave, vdd, loop.TRANSISTOR_STEP_AFTER + 2)
    return loop.response_from_step(error)


def against_twin(run, vdd):
    # the ten-period run less its twin, over the periods that both hold
    stepped = transistor_response(run / "transistor", vdd)
    twin = transistor_response(run / "twin", vdd)
    span = min(stepped.size, twin.size)
    return stepped[:span] - twin[:span]


def main():
    parser = argparse.ArgumentParser(description="lock transient of the loop bench at one corner")
    parser.add_argument("run", help="the loop bench's folder at the corner: it holds step_response.txt, "
                        "transistor/ and twin/")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--label", default="tt")
    parser.add_argument("--out", default=str(ROOT / "doc" / "lock_loop_tt.png"))
    arguments = parser.parse_args()
    run = Path(arguments.run)

    try:
        settle = np.loadtxt(run / "step_response.txt", ndmin=2)
        transistors = against_twin(run, arguments.vdd)
    except (OSError, ValueError, spice.SimulationError, MeasurementError) as exc:
        print(f"plot_loop: {exc}", file=sys.stderr)
        return 1
    if settle.shape[1] != 2:
        print("plot_loop: the response file needs two columns, model and run", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(7, 3.6))
    periods = np.arange(settle.shape[0])
    axis.plot(periods, settle[:, 0], color="0.6", lw=2.5, label="model")
    axis.plot(periods, settle[:, 1], color="C0", lw=1, label="settling run (transistor TDC and reference path)")
    axis.plot(np.arange(transistors.size), transistors, "o", color="C3", ms=4,
              label="ten-period run less its twin, every block as transistors")
    axis.axhline(0, color="k", lw=0.5)
    axis.set_xlabel("reference periods after the 100 ps step")
    axis.set_ylabel("phase error (ps)")
    axis.set_title(f"perlite loop at {arguments.label}: response to a 100 ps late reference step")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=90)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
