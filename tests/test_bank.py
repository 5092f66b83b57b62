import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import bank as bank_bench  # noqa: E402
from meas import bank  # noqa: E402
from meas.waveform import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LOG = "Circuit: band bank admittance at 4 GHz\ng_diff = 3.333333e-04\nb_diff = 2.513274e-03\n"


def test_the_deck_reads_the_stand_in_at_its_known_resistance_and_capacitance(tmp_path, monkeypatch):
    # through ngspice and the bench's own deck, so that a drive or a current off by a factor of 2 shows
    (tmp_path / "corner.sp").write_text(".param vdd=1.2\n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "corner.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "bank_rc.sp"))
    conductance, susceptance = bank_bench.measure(tmp_path, 31)
    assert bank.parallel_resistance(conductance) == pytest.approx(3e3 * 20e3 / 23e3, rel=2e-3)
    assert bank.capacitance(susceptance) == pytest.approx(120e-15, rel=2e-3)


def test_admittance_from_a_log():
    conductance, susceptance = bank.admittance(LOG)
    assert bank.parallel_resistance(conductance) == pytest.approx(3000.0, rel=1e-6)
    assert bank.capacitance(susceptance) == pytest.approx(100e-15, rel=1e-5)


@pytest.mark.parametrize("log", [
    "",
    LOG.replace("g_diff", "g_dif"),
    LOG.replace("b_diff = 2.513274e-03\n", ""),
    LOG.replace("3.333333e-04", "3.3333x3e-04"),
    LOG.replace("3.333333e-04", "nan"),
    LOG + "g_diff = 3.333333e-04\n",
])
def test_a_missing_or_garbled_admittance_fails(log):
    with pytest.raises(MeasurementError):
        bank.admittance(log)


@pytest.mark.parametrize("conductance", [0.0, -1e-4, float("nan")])
def test_no_resistance_from_a_conductance_that_is_not_positive(conductance):
    with pytest.raises(MeasurementError):
        bank.parallel_resistance(conductance)


def test_the_worst_code_is_the_lowest_in_either_order():
    assert bank.worst({0: 12e3, 31: 3e3}) == (31, 3e3)
    assert bank.worst({0: 3e3, 31: 12e3}) == (0, 3e3)
    with pytest.raises(MeasurementError):
        bank.worst({})


def test_bit_weights_and_steps_of_a_linear_bank():
    capacitances = {code: 150e-15 + 12.5e-15 * code for code in range(bank.CODES)}
    bits, between = bank.steps(capacitances)
    assert bits == pytest.approx([12.5e-15, 25e-15, 50e-15, 100e-15, 200e-15])
    assert between == pytest.approx([12.5e-15] * (bank.CODES - 1))
    del capacitances[17]
    with pytest.raises(MeasurementError):
        bank.steps(capacitances)


def test_the_bench_prints_the_lowest_resistance_over_the_codes(tmp_path, monkeypatch, capsys):
    # code 21 loses most, code 0 least; every code adds 10 fF
    def measure(folder, code):
        resistance = 5e3 if code == 21 else 20e3 - 400 * code
        return 1 / resistance, 2 * 3.141592653589793 * 4e9 * (100e-15 + 10e-15 * code)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bank_bench, "measure", measure)
    bank_bench.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["rp_min_kohm"]) == pytest.approx(5.0)
    assert printed["rp_min_code"] == "21"
    assert float(printed["c_step_ff"]) == pytest.approx(10.0)
    assert float(printed["c_bit4_ff"]) == pytest.approx(160.0)
