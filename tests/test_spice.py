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


# wrdata rows from an event-driven run

def wrdata_file(path, rows):
    # two vectors, each after its own copy of the time
    path.write_text("".join(f" {t:.12e} {a:.12e} {t:.12e} {b:.12e}\n" for t, a, b in rows))
    return path


def test_event_rows_keep_the_last_value_at_each_time(tmp_path):
    rows = [(1e-9, 0.1, 1.0), (2e-9, 0.2, 2.0), (2e-9, 0.5, 2.5), (2e-9, 0.7, 3.0), (3e-9, 0.9, 4.0)]
    wave = spice.read_wrdata(wrdata_file(tmp_path / "w.txt", rows), ["a", "b"], events=True)
    assert list(wave["time"]) == pytest.approx([1e-9, 2e-9, 3e-9])
    assert list(wave["a"]) == pytest.approx([0.1, 0.7, 0.9])
    assert list(wave["b"]) == pytest.approx([1.0, 3.0, 4.0])


def test_rows_are_kept_as_written_without_events(tmp_path):
    rows = [(1e-9, 0.1, 1.0), (2e-9, 0.2, 2.0), (2e-9, 0.5, 2.5)]
    wave = spice.read_wrdata(wrdata_file(tmp_path / "w.txt", rows), ["a", "b"])
    assert wave["time"].size == 3


def test_a_time_that_goes_back_is_left_for_the_reader_to_refuse(tmp_path):
    from meas.waveform import MeasurementError, crossings
    rows = [(1e-9, 0.0, 0.0), (3e-9, 1.0, 0.0), (2e-9, 0.0, 0.0), (4e-9, 1.0, 0.0)]
    wave = spice.read_wrdata(wrdata_file(tmp_path / "w.txt", rows), ["a", "b"], events=True)
    assert wave["time"].size == 4
    with pytest.raises(MeasurementError, match="does not increase"):
        crossings(wave["time"], wave["a"], 0.5)


def test_a_garbled_event_file_fails(tmp_path):
    (tmp_path / "w.txt").write_text(" 1e-9 0.1 1e-9\n 2e-9 x 2e-9 0.3\n")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "w.txt", ["a", "b"], events=True)
