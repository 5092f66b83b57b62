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
    rows = {(bench, run): seconds for bench, run, seconds, _ in walltime.runs(tmp_path)}
    assert rows[("loop", "tt")] == pytest.approx(600.0)
    assert rows[("tdc", "slow")] == pytest.approx(30.0)


def test_missing_log_fails(tmp_path):
    folder = tmp_path / "spec" / "loop" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("x\n")
    with pytest.raises(FileNotFoundError):
        walltime.runs(tmp_path)


def test_no_runs_is_an_error(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["walltime", str(tmp_path)])
    assert walltime.main() == 1


def test_loop_devices_are_printed(tmp_path, capsys, monkeypatch):
    run_folder(tmp_path, "loop", "tt", 1000.0, 1600.0, "settle_devices = 1198\ntransistor_devices = 2728\n")
    run_folder(tmp_path, "loop", "slow", 1000.0, 1600.0, "settle_devices = 1198\n")
    monkeypatch.setattr(sys, "argv", ["walltime", str(tmp_path)])
    assert walltime.main() == 0
    printed = capsys.readouterr().out
    assert "transistor deck devices: 2728" in printed
    assert "settle deck devices: 1198" in printed
    assert "transistor deck devices: not printed" in printed
