import pytest

from meas import spice

STOPPED_LOG = """Circuit: x
1 : condition met: stop  when v(done) > 0.6
doAnalyses: pause requested
tran simulation interrupted
No. of Data Rows : 12
"""


def fake_ngspice(text, code=0):
    # writes the log as ngspice would, into the stream the runner hands it
    class Result:
        returncode = code

    def run(command, cwd, stdout, stderr, timeout):
        stdout.write(text)
        return Result()

    return run


def test_a_tran_stopped_by_its_condition_is_no_error(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "spiceinit", lambda folder: None)
    monkeypatch.setattr(spice.subprocess, "run", fake_ngspice(STOPPED_LOG))
    assert spice.run("deck", tmp_path, "stopped", stop_when=True) == STOPPED_LOG
    assert (tmp_path / "stopped.log").read_text() == STOPPED_LOG
    with pytest.raises(spice.SimulationError):
        spice.run("deck", tmp_path, "stopped")


def test_an_interrupt_without_its_condition_stays_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "spiceinit", lambda folder: None)
    monkeypatch.setattr(spice.subprocess, "run", fake_ngspice("tran simulation interrupted\n"))
    with pytest.raises(spice.SimulationError):
        spice.run("deck", tmp_path, "cut", stop_when=True)


def test_a_failed_exit_or_an_impossible_cosimulation_delay_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "spiceinit", lambda folder: None)
    monkeypatch.setattr(spice.subprocess, "run", fake_ngspice("Circuit: x\n", code=1))
    with pytest.raises(spice.SimulationError):
        spice.run("deck", tmp_path, "crash")
    log = "WARNING: output scheduled with impossible delay (-1e-12) at 1e-09/1e-09.\n"
    monkeypatch.setattr(spice.subprocess, "run", fake_ngspice(log))
    with pytest.raises(spice.SimulationError):
        spice.run("deck", tmp_path, "late")


def test_cost_from_ngspice_accounting():
    log = "Total iterations = 4000\nAccepted timepoints = 1000\nTotal analysis time (seconds) = 50.0\n"
    cost = spice.run_cost(log, 10)
    assert cost["points_per"] == pytest.approx(100.0)
    assert cost["iterations_per_point"] == pytest.approx(4.0)
    assert cost["ms_per_point"] == pytest.approx(50.0)
    assert spice.run_cost(log, 20)["points_per"] == pytest.approx(50.0)
    with pytest.raises(spice.SimulationError):
        spice.run_cost(log.replace("Total iterations", "Iterations"), 10)
    with pytest.raises(spice.SimulationError):
        spice.run_cost(log.replace("= 1000", "= 0"), 10)
