import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import run_model  # noqa: E402

SLOW = ROOT / "tests" / "cases" / "model_params_slow.txt"


def test_a_preset_start_with_a_late_reference_has_no_unknowns(tmp_path):
    # The step run holds the reference until the third divr edge; with these parameters the
    # first ckr edge comes after rst_n is released, so the flops see no clock in reset and
    # must take it from the reset's own first edge.
    image = run_model.build(tmp_path, band=16, fine_word=0x8000, norm=0, track=True)
    log, output = run_model.simulate(image, SLOW, tmp_path / "step.log", ["+periods=12", "+align"])
    assert "unknown" not in output
    assert log["unknown_violations"] == 0
    assert np.all(log["band"] == 16)
