import importlib.util
from pathlib import Path

import numpy as np
import pytest

from meas.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("outbuf_bench", ROOT / "benches" / "outbuf.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.14
STEP = 1e-9


def hold(fall, stop=8e-6, edge=20e-9):
    # por high at vdd until fall, down to 0 over edge; det rising 0.1 V a microsecond
    time = np.arange(0.0, stop, STEP)
    por = np.interp(time, [0.0, fall, fall + edge], [VDD, VDD, 0.0])
    det = 0.1e6 * time
    return time, por, det


# where the release run starts

def test_release_start_known_fall_and_det():
    time, por, det = hold(3.2e-6)
    middle, held = bench.release_start(time, por, det, VDD)
    # vdd/2 is crossed halfway down the 20 ns edge
    assert middle == pytest.approx(3.21e-6, abs=1e-10)
    # det at 3.2 us, 10 ns before: 0.32 V, where a factor of 2 or the wrong side of the fall would show
    assert held == pytest.approx(0.1e6 * (3.21e-6 - 10e-9), abs=1e-4)


def test_release_start_takes_the_first_fall():
    time = np.arange(0.0, 8e-6, STEP)
    por = np.interp(time, [0, 2e-6, 2.02e-6, 4e-6, 4.02e-6, 5e-6, 5.02e-6],
                    [VDD, VDD, 0.0, 0.0, VDD, VDD, 0.0])
    det = 0.1e6 * time
    assert bench.release_start(time, por, det, VDD)[0] == pytest.approx(2.01e-6, abs=1e-10)


def test_release_start_fails_without_a_fall():
    time, por, det = hold(20e-6)
    with pytest.raises(MeasurementError, match="never falls"):
        bench.release_start(time, por, det, VDD)


def test_release_start_fails_on_a_fall_at_the_start():
    # por crosses vdd/2 at 2.5 ns, sooner than the 10 ns lead the release run needs
    time, por, det = hold(0.0, edge=5e-9)
    with pytest.raises(MeasurementError, match="before the release run"):
        bench.release_start(time, por, det, VDD)


def test_release_start_fails_when_por_was_not_high():
    time, por, det = hold(3.2e-6)
    por = np.minimum(por, 0.8 * VDD)
    with pytest.raises(MeasurementError, match="under 90%"):
        bench.release_start(time, por, det, VDD)


def test_release_start_fails_on_garbled_input():
    time, por, det = hold(3.2e-6)
    with pytest.raises(MeasurementError):
        bench.release_start(time, por, det[:-5], VDD)
    with pytest.raises(MeasurementError):
        bench.release_start(time[::-1], por[::-1], det[::-1], VDD)


# the ramp run's figures

def ramp_wave(pulses=(), por_end=VDD, stop=110e-9, step=1e-12):
    # outputs low but for the given (output, start, width) high pulses with 10 ps edges
    time = np.arange(0.0, stop, step)
    wave = {"time": time, "vdd": np.full_like(time, VDD), "por": np.full_like(time, VDD),
            "clk_p": np.zeros_like(time), "clk_n": np.zeros_like(time)}
    wave["por"][-1] = por_end
    for output, start, width in pulses:
        wave[output] = np.maximum(wave[output], np.interp(
            time, [start, start + 10e-12, start + width, start + width + 10e-12], [0, VDD, VDD, 0], left=0, right=0))
    return wave


def test_ramp_quiet_outputs_give_no_figure(capsys):
    assert bench.ramp_figures("ramp_open", ramp_wave(), VDD) is None
    assert "ramp_open_pulses = 0" in capsys.readouterr().out


def test_ramp_runt_is_judged():
    share, where = bench.ramp_figures("ramp_shut", ramp_wave([("clk_n", 20e-9, 40e-12)]), VDD)
    assert share == pytest.approx(0.16, abs=0.01)
    assert where == "ramp_shut clk_n high"


def test_ramp_worst_of_two_outputs_in_either_order():
    first = bench.ramp_figures("r", ramp_wave([("clk_p", 20e-9, 40e-12), ("clk_n", 30e-9, 100e-12)]), VDD)
    second = bench.ramp_figures("r", ramp_wave([("clk_p", 20e-9, 100e-12), ("clk_n", 30e-9, 40e-12)]), VDD)
    assert first[1] == "r clk_p high" and second[1] == "r clk_n high"
    assert first[0] == pytest.approx(second[0], abs=0.005)


def test_ramp_fails_when_por_let_go():
    with pytest.raises(MeasurementError, match="por is not holding"):
        bench.ramp_figures("ramp_open", ramp_wave(por_end=0.2), VDD)


def test_ramp_fails_when_an_output_switches_late():
    with pytest.raises(MeasurementError, match="still switches"):
        bench.ramp_figures("ramp_open", ramp_wave([("clk_p", 100e-9, 125e-12)]), VDD)


# the phase cases hold gate_en and rst_n through the buffer's warm-up, and are judged from before it

def source_points(sources, name):
    import re
    match = re.search(rf"^v{name} {name}_source 0 pwl\(([^)]*)\)", sources, re.MULTILINE)
    assert match, name
    values = match.group(1).split()
    return [(float(values[n]), values[n + 1]) for n in range(0, len(values), 2)]


@pytest.mark.parametrize("case", ["enable_case", "reset_case", "por_case"])
def test_phase_cases_hold_their_controls_through_the_warm_up(case):
    sources, stop, events, window = getattr(bench, case)(VDD)
    assert window[0] == pytest.approx(1.5e-9)
    assert window[1] == stop > bench.WARM
    for name in ("gate_en", "rst_n"):
        if f"v{name} {name}_source" not in sources:
            continue
        points = source_points(sources, name)
        early = {level for time, level in points if time <= bench.WARM}
        assert len(early) == 1, (name, early)
        assert any(time > bench.WARM for time, _ in points)


# the gate's power over a stretch in which both outputs run

def running(begin, end, current, stop=20e-9, step=1e-12, period=250e-12):
    time = np.arange(0.0, stop, step)
    square = np.where((time >= begin) & (time < end) & ((time % period) < period / 2), VDD, 0.0)
    return {"time": time, "clk_p": square, "clk_n": square, "vdd": np.full(time.size, VDD),
            "igate": np.full(time.size, current)}


def test_open_power_of_a_known_current():
    wave = running(1e-9, 19e-9, 0.01)
    assert bench.open_power(wave, 4e-9, 6e-9) == pytest.approx(0.01 * VDD, rel=1e-6)
    assert bench.open_power(running(1e-9, 19e-9, 0.02), 4e-9, 6e-9) == pytest.approx(0.02 * VDD, rel=1e-6)


def test_open_power_fails_while_the_gate_is_shut():
    with pytest.raises(MeasurementError, match="not open"):
        bench.open_power(running(5e-9, 19e-9, 0.01), 4e-9, 6e-9)
    with pytest.raises(MeasurementError, match="not open"):
        bench.open_power(running(1e-9, 5e-9, 0.01), 4e-9, 6e-9)
