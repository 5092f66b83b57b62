from pathlib import Path

import pytest

from meas import flow
from meas.waveform import MeasurementError

# flow_timing_slow.txt and flow_route_metrics.json come from a hand run of flow/run.sh (2026-12-25);
# flow_route_drc.rpt holds three entries of the router's report after one iteration on that run's
# global route
CASES = Path(__file__).resolve().parent / "cases"


def group(check, name, endpoint, required, actual, slack):
    verdict = "VIOLATED" if slack < 0 else "MET"
    return (f"{check} group {name}\n\n"
            "                                      Required    Actual\n"
            "Endpoint                                 Delay     Delay     Slack\n"
            "------------------------------------------------------------------\n"
            f"{endpoint} (sg13g2_dfrbpq_1)    {required:.4f}    {actual:.4f}    {slack:.4f} ({verdict})\n\n")


def report(setup, hold):
    # one group a clock of each kind, with the given slacks for ckr and 1 ns elsewhere
    text = ""
    for name in flow.CLOCKS:
        slack = setup if name == "ckr" else 1.0
        text += group("max_delay/setup", name, f"{name}_end/D", 6.0, 6.0 - slack, slack)
    for name in flow.CLOCKS:
        slack = hold if name == "ckr" else 1.0
        text += group("min_delay/hold", name, f"{name}_end/D", 0.1, 0.1 + slack, slack)
    return text


def test_hand_run_report():
    result = flow.worst_slack((CASES / "flow_timing_slow.txt").read_text())
    assert result["setup_ns"] == pytest.approx(0.1925)
    assert result["setup_group"] == "ckr"
    assert result["setup_endpoint"] == "fine[127]"
    assert result["hold_ns"] == pytest.approx(0.1966)
    assert result["hold_endpoint"] == "u_loop.integ_product[1]$_DFF_PN0_/D"


def test_known_slacks_and_sign():
    result = flow.worst_slack(report(0.25, 0.125))
    assert result["setup_ns"] == pytest.approx(0.25)
    assert result["hold_ns"] == pytest.approx(0.125)
    result = flow.worst_slack(report(-0.5, -0.0625))
    assert result["setup_ns"] == pytest.approx(-0.5)
    assert result["hold_ns"] == pytest.approx(-0.0625)


def test_worst_group_in_either_order():
    late = group("max_delay/setup", "late", "late_end/D", 2.0, 2.3, -0.3)
    early = group("max_delay/setup", "early", "early_end/D", 2.0, 1.8, 0.2)
    for first, second in ((late, early), (early, late)):
        result = flow.worst_slack(report(0.5, 0.5) + first + second)
        assert result["setup_ns"] == pytest.approx(-0.3)
        assert result["setup_group"] == "late"
    short = group("min_delay/hold", "short", "short_end/D", 0.3, 0.2, -0.1)
    long = group("min_delay/hold", "long", "long_end/D", 0.3, 0.35, 0.05)
    for first, second in ((short, long), (long, short)):
        result = flow.worst_slack(report(0.5, 0.5) + first + second)
        assert result["hold_ns"] == pytest.approx(-0.1)
        assert result["hold_group"] == "short"


def test_missing_report_or_group_fails():
    good = report(0.25, 0.125)
    broken = [
        "",
        good.split("min_delay/hold")[0],
        good.replace("max_delay/setup group refb", "max_delay/setup group other"),
        good + "min_delay/hold group ckr\n",
    ]
    for text in broken:
        with pytest.raises(MeasurementError):
            flow.worst_slack(text)


def test_garbled_report_fails():
    good = (CASES / "flow_timing_slow.txt").read_text()
    broken = [
        good.replace("0.1925 (MET)", "0.19x5 (MET)"),
        good.replace("1.8075    0.1925", "1.8075    0.3925"),
        good.replace("1.8075    0.1925 (MET)", "2.1925    -0.1925 (MET)"),
        good.replace("0.1966 (MET)", "0.1966 (VIOLATED)"),
        good.replace("fine[127] (output)                      2.0000", "fine[127] (output)   2.0000  2.1"),
        good.replace("fine[127] (output)", "fine[127] (output) max"),
    ]
    for text in broken:
        with pytest.raises(MeasurementError):
            flow.worst_slack(text)


def test_design_lines():
    design = flow.read_design((CASES / "flow_timing_slow.txt").read_text())
    assert design["cells"] == 13354
    assert design["flops"] == 2142
    assert design["die_area_um2"] == pytest.approx(452686.7524)
    assert design["cell_area_um2"] / design["core_area_um2"] == pytest.approx(0.5611, abs=1e-4)


def test_missing_or_garbled_design_lines_fail():
    good = (CASES / "flow_timing_slow.txt").read_text()
    broken = [
        "",
        good.replace("design flops 2142\n", ""),
        good.replace("design cells 13354", "design cells 13x54"),
        good.replace("design cells 13354", "design cells 0"),
        good + "design cells 13354\n",
        good + "design wires 5\n",
    ]
    for text in broken:
        with pytest.raises(MeasurementError):
            flow.read_design(text)


def test_route_counts():
    metrics = (CASES / "flow_route_metrics.json").read_text()
    assert flow.route_violations(metrics, "") == []
    three = metrics.replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": 3')
    entries = flow.route_violations(three, (CASES / "flow_route_drc.rpt").read_text())
    assert [entry["type"] for entry in entries] == ["Metal Spacing", "Short", "Recheck"]
    assert [entry["layer"] for entry in entries] == ["Metal2", "Metal2", "Metal3"]


def test_route_mismatch_missing_or_garbled_fails():
    metrics = (CASES / "flow_route_metrics.json").read_text()
    drc = (CASES / "flow_route_drc.rpt").read_text()
    three = metrics.replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": 3')
    broken = [
        (metrics, drc),
        (three, ""),
        ("", ""),
        ("{}", ""),
        (metrics.replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": -1'), ""),
        (metrics.replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": "0"'), ""),
        (metrics[:200], ""),
        (three, drc.replace("on Layer Metal3", "on Metal3")),
        (three, drc.replace("(352.7000, 32.6600)", "(352.7x00, 32.6600)")),
        (three, drc + "Tool failed\n"),
        (three, drc.rsplit("\tbbox", 1)[0]),
    ]
    for metrics_text, drc_text in broken:
        with pytest.raises(MeasurementError):
            flow.route_violations(metrics_text, drc_text)
