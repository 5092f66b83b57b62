import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import walltime  # noqa: E402


def run_folder(root, bench, corner, start, end, text=""):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    command = folder / "command.log.cmd"
    log = folder / "command.log"
    command.write_text("python3 x\n")
    log.write_text(text)
    os.utime(command, (start, start))
    os.utime(log, (end, end))


def test_wall_time_from_command_to_log(tmp_path):
    run_folder(tmp_path, "loop", "tt", 1000.0, 1600.0, "settle_devices = 1200\ntransistor_devices = 2600\n")
    run_folder(tmp_path, "tdc", "slow", 1000.0, 1030.0)
    rows = {(bench, run): (seconds, started) for bench, run, seconds, _, started in walltime.runs(tmp_path)}
    assert rows[("loop", "tt")] == pytest.approx((600.0, 0.0))
    assert rows[("tdc", "slow")] == pytest.approx((30.0, 0.0))
    run_folder(tmp_path, "loop", "slow", 1900.0, 2000.0)
    rows = {(bench, run): (seconds, started) for bench, run, seconds, _, started in walltime.runs(tmp_path)}
    assert rows[("loop", "slow")] == pytest.approx((100.0, 900.0))


def test_missing_log_fails(tmp_path):
    folder = tmp_path / "spec" / "loop" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("x\n")
    with pytest.raises(FileNotFoundError):
        walltime.runs(tmp_path)


def test_no_runs_is_an_error(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["walltime", str(tmp_path)])
    assert walltime.main() == 1


def report(folder, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["walltime", str(folder)])
    status = walltime.main()
    return status, capsys.readouterr().out


def test_loop_devices_are_printed(tmp_path, capsys, monkeypatch):
    run_folder(tmp_path, "loop", "tt", 1000.0, 1600.0, "settle_devices = 1198\ntransistor_devices = 2728\ncore_minutes = 20\n")
    run_folder(tmp_path, "loop", "slow", 1000.0, 1600.0, "settle_devices = 1198\ncore_minutes = 30\n")
    status, printed = report(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert "transistor deck devices: 2728" in printed
    assert "settle deck devices: 1198" in printed
    assert "transistor deck devices: not printed" in printed


def test_core_minutes_of_a_command_and_of_a_deck():
    assert walltime.core_minutes("x = 1\ncore_minutes = 3.50\n") == pytest.approx(3.5)
    deck = "Total analysis time (seconds) = 30.0\nTotal analysis time (seconds) = 120.0\n"
    assert walltime.core_minutes(deck) == pytest.approx(2.0)
    assert walltime.core_minutes("settle_core_minutes = 9\nTotal elapsed time (seconds) = 60\n") is None


def test_core_minutes_add_up_and_a_run_without_them_fails(tmp_path, capsys, monkeypatch):
    run_folder(tmp_path, "tdc", "tt", 1000.0, 1030.0, "core_minutes = 1.5\n")
    run_folder(tmp_path, "dco_start", "tt", 1000.0, 1100.0, "Total analysis time (seconds) = 90\n")
    status, printed = report(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert "core minutes of dco_start: 1.5" in printed
    assert "core minutes in all: 3.0" in printed
    run_folder(tmp_path, "bias", "tt", 1000.0, 1010.0, "ibias_ua = 20\n")
    assert report(tmp_path, monkeypatch, capsys)[0] == 1


def test_a_faults_runs_are_named_for_it(tmp_path):
    run_folder(tmp_path, "bias", "tt", 1000.0, 1010.0, "core_minutes = 0.05\n")
    run_folder(tmp_path / "faults" / "bias_kick_to_ground" / "run", "bias", "fast", 1600.0, 1612.0,
               "core_minutes = 0.07\n")
    rows = {(bench, run): (seconds, started) for bench, run, seconds, _, started in walltime.runs(tmp_path)}
    assert rows[("bias", "tt")] == pytest.approx((10.0, 0.0))
    assert rows[("bias_kick_to_ground/bias", "fast")] == pytest.approx((12.0, 600.0))
