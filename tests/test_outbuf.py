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


def phase_cases():
    return {"reset": bench.event_case(VDD, bench.coarse_plan("rst_n")),
            "enable": bench.event_case(VDD, bench.coarse_plan("gate_en")),
            "por": bench.por_case(VDD)}


@pytest.mark.parametrize("case", ["reset", "enable", "por"])
def test_phase_cases_hold_their_controls_through_the_warm_up(case):
    sources, stop, events, window = phase_cases()[case]
    assert window[0] == pytest.approx(1.5e-9)
    assert window[1] == stop > bench.WARM
    for name in ("gate_en", "rst_n"):
        if f"v{name} {name}_source 0 pwl" not in sources:
            continue
        points = source_points(sources, name)
        early = {level for time, level in points if time <= bench.WARM}
        assert len(early) == 1, (name, early)
        assert any(time > bench.WARM for time, _ in points)


def test_coarse_plan_steps_across_one_sampling_period():
    plan = bench.coarse_plan("rst_n")
    phases = [fall for _, fall, _ in plan]
    assert len(plan) == bench.COARSE
    assert np.diff(phases) == pytest.approx(bench.SAMPLE / bench.COARSE)
    assert phases[-1] < bench.SAMPLE


def test_event_case_places_each_input_edge():
    plan = [("rst_n", 10e-12, 20e-12), ("gate_en", 30e-12, 40e-12)]
    sources, stop, events, window = bench.event_case(VDD, plan)
    assert events == 2
    reset = source_points(sources, "rst_n")
    enable = source_points(sources, "gate_en")
    # each change is a 50 ps edge from the point given
    assert (bench.FIRST + 10e-12, "1.14") in reset and (bench.FIRST + 10e-12 + bench.EDGE, "0.0") in reset
    assert (bench.FIRST + bench.LOW + 20e-12 + bench.EDGE, "1.14") in reset
    assert (bench.FIRST + bench.EVENT + 30e-12 + bench.EDGE, "0.0") in enable
    assert (bench.FIRST + bench.EVENT + bench.LOW + 40e-12 + bench.EDGE, "1.14") in enable
    assert stop > bench.FIRST + 2 * bench.EVENT


def test_a_source_with_no_events_is_constant():
    assert bench.pwl("rst_n", "rst_n", [], VDD).splitlines()[0] == f"vrst_n rst_n_source 0 {VDD}"


def test_sweep_phases_are_centred_and_brought_into_the_first_period():
    assert bench.centred((100e-12, 104e-12), 1e-12, 5) == pytest.approx([100e-12, 101e-12, 102e-12, 103e-12, 104e-12])
    # a bracket across the wrap comes back around zero
    across = bench.centred((bench.SAMPLE - 2e-12, bench.SAMPLE + 2e-12), 1e-12, 5)
    assert across == pytest.approx([-2e-12, -1e-12, 0.0, 1e-12, 2e-12], abs=1e-18)
    plan = bench.sweep_plan({("rst_n", "fall"): (10e-12, 14e-12), ("rst_n", "rise"): (50e-12, 54e-12),
                             ("gate_en", "fall"): (80e-12, 84e-12), ("gate_en", "rise"): (120e-12, 124e-12)},
                            2e-12, 3)
    assert [name for name, _, _ in plan] == ["rst_n", "gate_en"] * 3
    assert [fall for name, fall, _ in plan if name == "rst_n"] == pytest.approx([10e-12, 12e-12, 14e-12])
    assert [rise for name, _, rise in plan if name == "gate_en"] == pytest.approx([120e-12, 122e-12, 124e-12])


def test_a_rise_across_the_wrap_stays_near_its_fall():
    # the fall's bracket ends the period and the rise's opens the next, so the rises come back by a period
    # and the input stays low for about LOW, never a period less
    brackets = {("rst_n", "fall"): (bench.SAMPLE - 60e-12, bench.SAMPLE - 55e-12),
                ("rst_n", "rise"): (5e-12, 10e-12),
                ("gate_en", "fall"): (100e-12, 105e-12), ("gate_en", "rise"): (90e-12, 95e-12)}
    for name, fall, rise in bench.sweep_plan(brackets, 1e-12, 6):
        assert abs(rise - fall) < bench.SAMPLE / 2, (name, fall, rise)
    plan = bench.sweep_plan(brackets, 1e-12, 6)
    assert [rise - fall for name, fall, rise in plan if name == "rst_n"] == pytest.approx([65e-12] * 6, abs=1e-15)


# when the gate stops and starts again after each event

def gated(plan, shut, opened, step=1e-12):
    # clk_p runs at every period but for a gap from shut[k] after event k's fall to opened[k] after its rise
    stop = bench.FIRST + len(plan) * bench.EVENT + 2e-9
    time = np.arange(0.0, stop, step)
    running = (time % bench.PERIOD) < bench.PERIOD / 2
    for k, (name, fall, rise) in enumerate(plan):
        begin = bench.FIRST + k * bench.EVENT
        off = (time > begin + fall + shut[k]) & (time < begin + bench.LOW + rise + opened[k])
        running &= ~off
    return {"time": time, "clk_p": np.where(running, VDD, 0.0)}


def test_responses_of_known_gaps():
    plan = [("rst_n", 0.0, 0.0), ("rst_n", 10e-12, 10e-12), ("gate_en", 20e-12, 30e-12)]
    wave = gated(plan, [2.6e-9, 2.6e-9, 3.1e-9], [2.7e-9, 2.9e-9, 3.0e-9])
    shut, opened = bench.responses(wave, plan, VDD)
    # the gate stops at the last fall before the gap and starts at the first rise after it, so each
    # latency lies within a period of the gap's edge
    assert shut == pytest.approx([2.6e-9, 2.6e-9, 3.1e-9], abs=bench.PERIOD)
    assert opened == pytest.approx([2.7e-9, 2.9e-9, 3.0e-9], abs=bench.PERIOD)
    assert opened[1] - opened[0] == pytest.approx(0.2e-9 - 10e-12, abs=bench.PERIOD)


def test_responses_fail_when_an_event_does_not_gate():
    plan = [("rst_n", 0.0, 0.0), ("rst_n", 10e-12, 10e-12)]
    wave = gated(plan[:1], [2.6e-9], [2.7e-9])
    with pytest.raises(MeasurementError, match="event 1"):
        bench.responses(wave, plan, VDD)


def test_straddling_pair_of_one_input():
    plan = [("rst_n", 0, 0), ("gate_en", 0, 0)] * 4
    latency = np.array([3.0, 2.0, 2.9, 2.0, 2.8 + bench.SAMPLE * 1e9, 2.0, 2.7 + bench.SAMPLE * 1e9, 2.0]) * 1e-9
    assert bench.straddling(plan, latency, "rst_n") == (2, 4)
    with pytest.raises(MeasurementError, match="no pair"):
        bench.straddling(plan, latency, "gate_en")


def test_straddling_takes_the_first_pair_where_an_outcome_turns_back():
    plan = [("rst_n", 0, 0)] * 5
    late = 2.9e-9 + bench.SAMPLE
    latency = np.array([3.0e-9, late, 2.9e-9, late, late])
    assert bench.straddling(plan, latency, "rst_n") == (0, 1)
    assert bench.straddling(plan, latency[::-1], "rst_n") == (1, 2)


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
