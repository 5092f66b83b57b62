import importlib.util
from pathlib import Path

import numpy as np
import pytest

from meas.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("divider_bench", ROOT / "benches" / "divider.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PERIOD = 250e-12


def clock(count, start=0.0):
    return start + PERIOD * np.arange(count)


# counting periods

def test_counts_thirty_two_input_periods():
    edges = clock(32 * 6)
    divided = edges[::32] + 80e-12
    assert list(bench.period_counts(edges, divided)) == [32] * 5
    assert bench.divides_exactly(edges, divided, 32, 4)


def test_a_divide_by_sixteen_fails():
    edges = clock(32 * 6)
    divided = edges[::16] + 80e-12
    assert list(bench.period_counts(edges, divided)) == [16] * 11
    assert not bench.divides_exactly(edges, divided, 32, 4)


def test_a_swallowed_pulse_fails():
    edges = np.delete(clock(32 * 6), 100)
    divided = clock(32 * 6)[::32] + 80e-12
    assert not bench.divides_exactly(edges, divided, 32, 4)


def test_a_stalled_divider_fails():
    assert not bench.divides_exactly(clock(32 * 6), np.array([1e-9, 9e-9]), 32, 4)


def test_a_missing_clock_raises():
    with pytest.raises(MeasurementError):
        bench.divides_exactly(clock(10), clock(6) * 32, 32, 4)
    with pytest.raises(MeasurementError):
        bench.period_counts(clock(100), np.array([1e-9]))


# ladder

def test_highest_rung_stops_at_the_first_failure():
    ladder = [(4.0, True), (4.8, True), (5.2, False), (5.6, True)]
    assert bench.highest_passing(ladder) == 4.8
    assert bench.highest_passing(ladder[::-1]) == 4.8
    assert bench.highest_passing([(6.4, True), (6.0, True)]) == 6.4


def test_a_failing_lowest_rung_raises():
    with pytest.raises(MeasurementError):
        bench.highest_passing([(3.2, False), (4.0, True)])
    with pytest.raises(MeasurementError):
        bench.highest_passing([])


# edges and margins

def ramp(edge):
    time = np.linspace(0, 1e-9, 1001)
    value = np.clip((time - 200e-12) / 100e-12, 0, 1) * 1.2
    return time, (value if edge == "rise" else 1.2 - value)


def test_transition_time_of_a_linear_ramp():
    for edge in ("rise", "fall"):
        time, value = ramp(edge)
        assert bench.transition_time(time, value, 1.2, edge) == pytest.approx(60e-12, rel=1e-3)


def test_transition_time_of_the_wrong_edge_raises():
    time, value = ramp("rise")
    with pytest.raises(MeasurementError):
        bench.transition_time(time, value, 1.2, "fall")


def test_margins_point_the_right_way():
    setup, hold = bench.timing_margins([100e-12, 600e-12], clock(4))
    assert setup == pytest.approx([150e-12, 150e-12])
    assert hold == pytest.approx([100e-12, 100e-12])
    setup, hold = bench.timing_margins([30e-12, 290e-12], clock(4))
    assert setup == pytest.approx([220e-12, 210e-12])
    assert hold == pytest.approx([30e-12, 40e-12])


def test_margins_without_a_bracketing_edge_raise():
    with pytest.raises(MeasurementError):
        bench.timing_margins([-10e-12, 2e-9], clock(4))


# setup and hold requirements

LEADS = np.arange(-40e-12, 101e-12, 10e-12)


def test_setup_is_where_the_delay_grows_by_ten_percent():
    delays = np.where(LEADS >= 30e-12, 50e-12, 50e-12 + (30e-12 - LEADS))
    captured = LEADS > 0
    assert bench.setup_requirement(LEADS, delays, captured) == pytest.approx(30e-12)
    order = np.arange(LEADS.size)[::-1]
    assert bench.setup_requirement(LEADS[order], delays[order], captured[order]) == pytest.approx(30e-12)


def test_setup_takes_the_first_failure_from_the_top():
    delays = np.full(LEADS.size, 50e-12)
    captured = LEADS > 0
    captured[LEADS.size - 3] = False
    assert bench.setup_requirement(LEADS, delays, captured) == pytest.approx(LEADS[-2])


def test_setup_scan_that_cannot_decide_raises():
    delays = np.full(LEADS.size, 50e-12)
    with pytest.raises(MeasurementError):
        bench.setup_requirement(LEADS, delays, LEADS < 0)
    with pytest.raises(MeasurementError):
        bench.setup_requirement(LEADS, delays, np.ones(LEADS.size, dtype=bool))


def test_hold_is_the_shortest_clean_lag():
    kept = LEADS <= -10e-12
    assert bench.hold_requirement(LEADS, kept) == pytest.approx(10e-12)
    kept = LEADS <= 20e-12
    assert bench.hold_requirement(LEADS[::-1], kept[::-1]) == pytest.approx(-20e-12)


def test_hold_scan_that_cannot_decide_raises():
    with pytest.raises(MeasurementError):
        bench.hold_requirement(LEADS, LEADS > 0)
    with pytest.raises(MeasurementError):
        bench.hold_requirement(LEADS, np.ones(LEADS.size, dtype=bool))


# supply current

def test_mean_over_a_window():
    time = np.linspace(0, 1e-9, 11)
    assert bench.mean_over(time, np.full(11, 2e-3), 0.1e-9, 0.9e-9) == pytest.approx(2e-3)
    assert bench.mean_over(time, time * 1e6, 0.2e-9, 0.6e-9) == pytest.approx(0.4e-3)
    with pytest.raises(MeasurementError):
        bench.mean_over(time, time, 0.5e-9, 2e-9)


# flop extraction

def test_flop_lines_take_the_flop_and_its_loads():
    netlist = (ROOT / "tests" / "cases" / "divider_flop.sp").read_text()
    lines = bench.flop_lines(netlist, "r1_", "r1")
    names = sorted(line.split()[0] for line in lines)
    assert names == sorted([f"xr1_{k}" for k in range(1, 10)] + ["xnext_p", "xnext_n"])
    joined = next(line for line in lines if line.startswith("xr1_4"))
    assert "w=0.8u" in joined and "$" not in "".join(lines)


def test_a_netlist_without_the_flop_raises():
    netlist = (ROOT / "tests" / "cases" / "divider_flop.sp").read_text()
    with pytest.raises(MeasurementError):
        bench.flop_lines(netlist, "r9_", "r9")
    with pytest.raises(MeasurementError):
        bench.flop_lines(netlist.replace(".subckt divider", ".subckt nokit"), "r1_", "r1")


# divided edges near an input edge

def test_pattern_jitter_across_an_input_edge_still_divides():
    edges = clock(32 * 8)
    divided = edges[::8] + 0.99 * PERIOD + np.tile([-0.1, 0.1, 0.02, -0.03], 8) * PERIOD
    assert set(bench.period_counts(edges, divided)) != {8}
    assert bench.divides_exactly(edges, divided, 8, 20)


def test_centred_edges_sit_midway_between_input_edges():
    edges = clock(64)
    for delay in (0.2, 0.7, 0.98):
        moved = bench.centred(edges, edges[::8] + delay * PERIOD)
        assert np.allclose(moved - edges[::8], 0.5 * PERIOD)


def test_centred_needs_edges():
    with pytest.raises(MeasurementError):
        bench.centred(clock(1), clock(4))


# tank band at lock

def test_tank_band_from_the_warm_frequency():
    plan = bench.dco_tune.plan_frequency(*bench.dco_tune.WARM_CODES)
    assert bench.tank_band({"frequency": plan}) == 14
    assert bench.tank_band({"frequency": 1.02 * plan}) == 18
    assert bench.tank_band({"frequency": 0.98 * plan}) == 10


def test_rung_source_reproduces_the_measured_edges():
    lines = bench.clock_sources(4e9, {"rise": 18e-12, "fall": 24e-12}).splitlines()
    clk = [float(word) for word in lines[0].split("(")[1].rstrip(")").split()[2:]]
    clkb = [float(word) for word in lines[1].split("(")[1].rstrip(")").split()[2:]]
    assert clk == pytest.approx([0, 30e-12, 40e-12, 90e-12, 250e-12])
    assert clkb == pytest.approx([0, 40e-12, 30e-12, 90e-12, 250e-12])
    assert lines[0].startswith("vclk clk_source 0 pulse(0 {vdd} ")
    assert lines[1].startswith("vclkb clkb_source 0 pulse({vdd} 0 ")
    assert 'set step = "1e-11"' in lines
    assert 'set stop = "3.2e-08"' in lines


def test_next_band_moves_towards_the_lock_frequency():
    assert bench.next_band(11, 3.9594e9) == 10
    assert bench.next_band(11, 4.05e9) == 12
    with pytest.raises(MeasurementError):
        bench.next_band(0, 3.95e9)
    with pytest.raises(MeasurementError):
        bench.next_band(bench.dco_tune.BANDS - 1, 4.05e9)
