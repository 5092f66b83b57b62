import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def run(tmp_path, source):
    image = tmp_path / "case.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(CASES / source)], check=True)
    return bench.run_case(image, tmp_path / "params.txt", "case", [], tmp_path)


def test_failed_check_is_a_finished_run(tmp_path):
    reasons, measures, finished = run(tmp_path, "logic_case_failed_check.sv")
    assert finished
    assert reasons == ["monitor missed a -0.55% error"]
    assert measures == {"monitor_flag": 0.0, "lor_periods": pytest.approx(2.47)}


def test_fatal_stop_is_an_unfinished_run(tmp_path):
    reasons, measures, finished = run(tmp_path, "logic_case_fatal.sv")
    assert not finished
    assert "did not finish" in reasons
    assert any(reason.startswith("FATAL") or reason.startswith("vvp exited") for reason in reasons)


def test_run_without_its_done_line_is_unfinished(tmp_path):
    reasons, measures, finished = run(tmp_path, "logic_case_unfinished.sv")
    assert not finished
    assert reasons == ["did not finish"]


def test_missing_image_is_an_unfinished_run(tmp_path):
    reasons, measures, finished = bench.run_case(tmp_path / "none.vvp", tmp_path / "params.txt", "case", [], tmp_path)
    assert not finished
    assert measures == {}
