import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
import plot_loop  # noqa: E402
from meas.waveform import MeasurementError  # noqa: E402


def write_wave(path, lag_ps):
    # square refb and divr at 125 MHz; divr lags refb by lag_ps[k] in period k
    vdd = 1.2
    first = loop.TRANSISTOR_FIRST + 1e-9
    times, refb, divr = [], [], []
    for k, lag in enumerate(lag_ps):
        start = first + k * loop.REFERENCE
        for at, r, d in ((start - 1e-9, 0, 0), (start, 0, 0), (start + 10e-12, vdd, 0),
                         (start + lag * 1e-12, vdd, 0), (start + lag * 1e-12 + 10e-12, vdd, vdd),
                         (start + 4e-9, vdd, vdd), (start + 4e-9 + 10e-12, 0, 0)):
            times.append(at)
            refb.append(r)
            divr.append(d)
    rows = np.column_stack([times, np.zeros(len(times)), times, refb, times, divr] +
                           [np.column_stack([times, np.zeros(len(times))]) for _ in range(5)])
    np.savetxt(path, rows)


def test_transistor_response_from_the_step(tmp_path):
    lag = [120, 120, 220, 200, 180, 160, 150, 140, 135, 130, 127, 125, 123]
    write_wave(tmp_path / "loop.txt", lag)
    response = plot_loop.transistor_response(tmp_path, 1.2)
    # divr late reads positive: 100 ps at the step, 3 ps at the end
    assert response[0] == pytest.approx(100, abs=1)
    assert response[-1] == pytest.approx(3, abs=1)
    assert response.size == loop.TRANSISTOR_PERIODS + 1


def test_run_less_its_twin(tmp_path):
    # the twin drifts 5 ps a period; the run has the same drift and the step on top
    drift = [150 - 5 * k for k in range(13)]
    stepped = [lag + (100 - 8 * (k - 2) if k >= 2 else 0) for k, lag in enumerate(drift)]
    for name, lag in (("transistor", stepped), ("twin", drift)):
        (tmp_path / name).mkdir()
        write_wave(tmp_path / name / "loop.txt", lag)
    response = plot_loop.against_twin(tmp_path, 1.2)
    assert response[0] == pytest.approx(100, abs=1)
    assert response[-1] == pytest.approx(20, abs=1)
    with pytest.raises(plot_loop.spice.SimulationError):
        plot_loop.against_twin(tmp_path / "twin", 1.2)


def test_missing_or_short_run_fails(tmp_path):
    with pytest.raises(plot_loop.spice.SimulationError):
        plot_loop.transistor_response(tmp_path, 1.2)
    write_wave(tmp_path / "loop.txt", [120, 120])
    with pytest.raises(MeasurementError):
        plot_loop.transistor_response(tmp_path, 1.2)
