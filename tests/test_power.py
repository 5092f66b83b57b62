import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import logic_power  # noqa: E402
from meas import power  # noqa: E402
from meas.waveform import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CLOCKS = {"ckr": 8.0, "refb": 8.0, "div8": 2.0, "div32": 8.0}

SMALL = """Annotated 10 pin activities.
vcd            10
unannotated     0
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           6.000000e-03 1.000000e-03 0.000000e+00 7.000000e-03  70.0%
Combinational        1.000000e-03 2.000000e-03 0.000000e+00 3.000000e-03  30.0%
Clock                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                7.000000e-03 3.000000e-03 0.000000e+00 1.000000e-02 100.0%
clock ckr period_ns 8.0 cells 4 power_w 0.006 load_f 1e-12
cells 10
"""


def test_known_report_total():
    report = power.read_report(SMALL, {"ckr": 8.0})
    result = power.logic_power(report, 1.2)

    # 10 mW from the report and 1 pF at 1.2 V charged once in 8 ns
    assert result["clock_nets_mw"] == pytest.approx(0.18)
    assert result["total_mw"] == pytest.approx(10.18)
    assert result["sequential_mw"] == pytest.approx(7.0)
    assert result["combinational_mw"] == pytest.approx(3.0)
    assert result["domains_mw"]["ckr"] == pytest.approx(6.0)
    assert power.logic_power(report, 2.4)["clock_nets_mw"] == pytest.approx(0.72)


def test_hand_run_report():
    report = power.read_report((CASES / "sta_power.txt").read_text(), CLOCKS)
    result = power.logic_power(report, 1.2)
    assert result["total_mw"] == pytest.approx(17.11694 + 1.31882, rel=1e-4)
    assert result["nets_mw"]["div8"] == pytest.approx(0.13006, rel=1e-4)
    assert result["domain_cells"] == {"ckr": 2030, "refb": 12, "div8": 57, "div32": 42}
    assert result["cells"] == 10194


def test_garbled_or_missing_report_fails():
    good = (CASES / "sta_power.txt").read_text()
    broken = [
        (CASES / "sta_power_garbled.txt").read_text(),
        "",
        good.replace("1.711694e-02 100.0%", "1.7116x4e-02 100.0%"),
        good.replace("1.711694e-02 100.0%", "3.423388e-02 100.0%"),
        good.replace("unannotated     0", "unannotated    12"),
        good.replace("unannotated     0\n", ""),
        good.replace("clock div8 period_ns 2.0", "clock div8 period_ns 4.0"),
        "\n".join(line for line in good.splitlines() if not line.startswith("clock div32")),
        "\n".join(line for line in good.splitlines() if not line.startswith("Pad")),
        good + "Warning: 1452 clock ckr vcd period 16.0 differs from SDC clock period 8.0\n",
        good + good,
    ]
    for text in broken:
        with pytest.raises(MeasurementError):
            power.read_report(text, CLOCKS)
    with pytest.raises(MeasurementError):
        power.logic_power(power.read_report(good, CLOCKS), 0.0)


def test_gates_get_the_model_parameters(tmp_path):
    gates = tmp_path / "gates.v"
    gates.write_text("module perlite_logic(ckr,\n  q);\n  input ckr;\nendmodule\n")
    text = logic_power.simulation_netlist(gates, tmp_path).read_text()
    assert text.startswith("module perlite_logic(ckr,\n  q);\n  parameter BAND_PRESET = 0;\n")
    assert "parameter ENABLE_RESET = 0;\n  input ckr;" in text

    gates.write_text("module other(ckr);\nendmodule\n")
    with pytest.raises(logic_power.PowerError):
        logic_power.simulation_netlist(gates, tmp_path)


def test_hook_prints_total_or_fails(monkeypatch, capsys):
    result = power.logic_power(power.read_report(SMALL, {"ckr": 8.0}), 1.2)
    result.update(liberty="sg13g2_stdcell_typ_1p20V_25C", voltage=1.2,
                  domains_mw={name: 1.0 for name in CLOCKS}, domain_cells={name: 1 for name in CLOCKS})
    monkeypatch.setattr(logic_power, "estimate", lambda *arguments: result)
    assert logic_power.print_power("unused", "unused", {}, 25.93, "tt")
    printed = capsys.readouterr().out
    assert "logic_power_mw = 10.18\n" in printed
    assert "power_mw = 36.11\n" in printed
    assert "estimate" in printed

    def fail(*arguments):
        raise logic_power.PowerError("no dump")

    monkeypatch.setattr(logic_power, "estimate", fail)
    assert not logic_power.print_power("unused", "unused", {}, 25.93, "tt")
    printed = capsys.readouterr()
    assert "power_mw" not in printed.out
    assert "no dump" in printed.err
