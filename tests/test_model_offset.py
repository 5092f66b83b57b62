import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import run_model  # noqa: E402

PARAMS = ROOT / "model" / "params_tt_plan.txt"


def response(folder, offset_hz):
    # the plan's typical loop from a locked word, band 14, against a 100 ps late step
    model = run_model.run_step(PARAMS, 14, 35444, 336, 100, 320, folder, offset_hz=offset_hz)
    first = int(np.argmax(model["stepped"]))
    return model["phase_ps"][first:] - model["phase_ps"][first - 2:first].mean()


def test_an_offset_drifts_the_phase_by_its_own_amount(tmp_path):
    still = response(tmp_path, None)
    # 1 MHz fast at 4 GHz is 2 ps earlier a reference period, and the step is read against the mean of the
    # two periods before it, so the first period after the step reads 1.5 periods of drift lower
    fast = response(tmp_path, 1e6)
    slow = response(tmp_path, -1e6)
    assert still[0] == pytest.approx(100, abs=1.5)
    assert still[0] - fast[0] == pytest.approx(3.0, abs=0.6)
    assert slow[0] - still[0] == pytest.approx(3.0, abs=0.6)
    assert slow[5] - fast[5] > 10
