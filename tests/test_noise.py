import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dco_noise as bench  # noqa: E402
from meas import noise  # noqa: E402
from meas.waveform import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PHASES = np.linspace(0, 2 * np.pi, 48, endpoint=False)
Q_MAX = 1.2e-12
DENSITY = 4e-23
FREQUENCIES = [1e5, 1e6, 1e7, 1e8, 1e9]

# ngspice's ascii raw file of a .noise run at one point, with values set by hand
TANK_NOISE = """Title: dco tank without its core, for the noise of its losses
Date: Fri Dec 25 06:10:03  2026
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 8
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\tinoise_spectrum\tcurrent-density
\t2\tonoise_n.xdco.xcore_copy.nsg13_lv_nmos\tvoltage-density
\t3\tonoise_n.xdco.xcore_copy.nsg13_lv_nmos_flicker\tvoltage-density
\t4\tonoise_r.xdco.xcoil.r_plus\tvoltage-density
\t5\tonoise_n.xdco.xband.xr1.nr1\tvoltage-density
\t6\tonoise_n.xdco.xband.xr1.nr1_body thermal noise\tvoltage-density
\t7\tonoise_spectrum\tvoltage-density
Values:
 0\t4.000000000000000e+09
\t2.000000000000000e-11
\t3.000000000000000e-10
\t1.000000000000000e-10
\t4.000000000000000e-10
\t0.000000000000000e+00
\t0.000000000000000e+00
\t5.000000000000000e-10
"""


def tank_file(folder, text=TANK_NOISE):
    path = folder / "tank_noise.raw"
    path.write_text(text)
    return path


def total_db(source):
    return 10 * math.log10(source["white"] + source["low"])


# closed forms
def test_white_source_with_a_constant_isf_gives_the_closed_form():
    gamma = np.full(PHASES.size, 0.3)
    found = noise.cyclostationary(PHASES, gamma, np.full(PHASES.size, DENSITY), np.zeros(PHASES.size), Q_MAX, 1e6)
    expected = 0.3 ** 2 * DENSITY / (2 * Q_MAX ** 2 * (2 * math.pi * 1e6) ** 2)
    assert found["white"] == pytest.approx(expected, rel=1e-9)
    assert found["low"] == 0.0
    assert noise.dbc(found["white"]) == pytest.approx(10 * math.log10(expected), abs=1e-9)


def test_a_sine_isf_has_half_the_power_of_its_peak():
    found = noise.cyclostationary(PHASES, np.cos(PHASES), np.full(PHASES.size, DENSITY), np.zeros(PHASES.size),
                                  Q_MAX, 1e6)
    assert found["white"] == pytest.approx(noise.white(1.0, DENSITY, Q_MAX, 1e6) / 2, rel=1e-9)


def test_twice_the_current_or_the_tank_charge_moves_6_db():
    gamma = 0.2 + np.cos(PHASES)
    low = np.full(PHASES.size, 10 * DENSITY)

    def level(current=1.0, q_max=Q_MAX):
        return total_db(noise.cyclostationary(PHASES, gamma, current ** 2 * np.full(PHASES.size, DENSITY),
                                              current ** 2 * low, q_max, 1e5))

    base = level()
    assert level(current=2.0) - base == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert level(q_max=2 * Q_MAX) - base == pytest.approx(-20 * math.log10(2), abs=1e-9)


def test_flicker_through_an_isf_without_a_mean_gives_no_close_in_part():
    low = np.full(PHASES.size, 100 * DENSITY)
    found = noise.cyclostationary(PHASES, np.cos(PHASES), np.full(PHASES.size, DENSITY), low, Q_MAX, 1e5)
    assert found["white"] > 0
    assert abs(found["c0"]) < 1e-12
    assert found["low"] < 1e-20 * found["white"]


def test_flicker_through_the_mean_follows_c0():
    low = np.full(PHASES.size, 100 * DENSITY)
    found = noise.cyclostationary(PHASES, 0.25 + np.cos(PHASES), np.zeros(PHASES.size), low, Q_MAX, 1e5)
    assert found["c0"] == pytest.approx(0.5, rel=1e-9)
    assert found["low"] == pytest.approx(0.5 ** 2 * 100 * DENSITY / (8 * Q_MAX ** 2 * (2 * math.pi * 1e5) ** 2))
    assert found["white"] == 0.0


def test_modulation_that_shuts_the_source_off_at_the_isf_peaks_removes_it():
    # the noise flows only where the isf is zero, so neither part reaches the phase
    gamma = np.where(np.abs(np.sin(PHASES)) < 0.3, 0.0, np.sin(PHASES))
    density = np.where(gamma == 0, DENSITY, 0.0)
    found = noise.cyclostationary(PHASES, gamma, density, density, Q_MAX, 1e6)
    assert found["white"] == 0.0
    assert found["low"] == 0.0


def test_fom_against_a_hand_computation():
    # -120 dBc/Hz at 1 MHz from 4 GHz and 5 mW: -120 - 72.0412 + 6.9897
    assert noise.fom(-120.0, 4e9, 1e6, 5e-3) == pytest.approx(-185.0515, abs=1e-4)
    assert noise.fom(-100.0, 4e9, 1e5, 1e-3) == pytest.approx(-192.0412, abs=1e-4)
    with pytest.raises(MeasurementError):
        noise.fom(-120.0, 4e9, 1e6, 0.0)
    with pytest.raises(MeasurementError):
        noise.fom(float("nan"), 4e9, 1e6, 1e-3)


def test_spectrum_splits_white_from_the_low_frequency_excess():
    densities = np.array([[5e-22, 2e-22, 1e-22], [3e-22, 3e-22, 3e-22]])
    white, low = noise.spectrum([1e5, 1e6, 1e9], densities, 1e9)
    assert white == pytest.approx([1e-22, 3e-22])
    assert low[1e5] == pytest.approx([4e-22, 0.0])
    assert low[1e6] == pytest.approx([1e-22, 0.0])
    with pytest.raises(MeasurementError):
        noise.spectrum([1e5, 1e6, 1e7], densities, 1e9)
    with pytest.raises(MeasurementError):
        noise.spectrum([1e5, 1e6], densities, 1e9)


def test_negative_or_mismatched_inputs_fail():
    with pytest.raises(MeasurementError):
        noise.effective(np.ones(4), np.array([1.0, -1.0, 1.0, 1.0]))
    with pytest.raises(MeasurementError):
        noise.effective(np.ones(4), np.ones(5))
    with pytest.raises(MeasurementError):
        noise.white(1.0, DENSITY, 0.0, 1e6)
    with pytest.raises(MeasurementError):
        noise.dbc(0.0)


# ngspice output
def test_noise_spectrum_is_read_as_a_density():
    density = noise.read_spectrum(CASES / "noise_spectrum.txt", FREQUENCIES)
    assert density[0] == pytest.approx(1.90861100e-11 ** 2)
    assert density.size == 5


def test_garbled_missing_or_short_noise_spectra_fail(tmp_path):
    with pytest.raises(MeasurementError):
        noise.read_spectrum(CASES / "noise_spectrum_garbled.txt", FREQUENCIES)
    with pytest.raises(MeasurementError):
        noise.read_spectrum(tmp_path / "absent.txt", FREQUENCIES)
    with pytest.raises(MeasurementError):
        noise.read_spectrum(CASES / "noise_spectrum.txt", FREQUENCIES[:4])
    with pytest.raises(MeasurementError):
        noise.read_spectrum(CASES / "noise_spectrum.txt", [2e5] + FREQUENCIES[1:])
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasurementError):
        noise.read_spectrum(empty, FREQUENCIES)


def test_tank_contributions_by_device(tmp_path):
    found = noise.read_contributions(tank_file(tmp_path))
    totals, total = noise.device_totals(found)
    assert set(totals) == {"n.xdco.xcore_copy.nsg13_lv_nmos", "r.xdco.xcoil.r_plus", "n.xdco.xband.xr1.nr1"}
    assert totals["r.xdco.xcoil.r_plus"] == pytest.approx(16e-20)
    assert total == pytest.approx(25e-20)
    assert found["onoise_spectrum"] / found["inoise_spectrum"] == pytest.approx(25.0)


def test_garbled_or_inconsistent_tank_output_fails(tmp_path):
    with pytest.raises(MeasurementError):
        noise.read_contributions(tank_file(tmp_path, TANK_NOISE.replace("\t4.000000000000000e-10\n", "\t4.0e-10,0.0\n")))
    with pytest.raises(MeasurementError):
        noise.read_contributions(tmp_path / "absent.raw")
    found = noise.read_contributions(tank_file(tmp_path))
    found["onoise_r.xdco.xcoil.r_plus"] *= 2
    with pytest.raises(MeasurementError):
        noise.device_totals(found)
    del found["inoise_spectrum"]
    with pytest.raises(MeasurementError):
        noise.device_totals(found)


# the bench's deck
def test_device_deck_holds_one_noise_run_a_copy_and_refuses_a_missing_probe():
    devices = {"xm_tail_a": {"nets": ["ct", "gate_a", "vdd", "vdd"], "model": "sg13_lv_pmos",
                             "parameters": ["w=96u", "l=0.26u"]}}
    resistors = {"xr_bias_a": {"nets": ["gate_a", "vb_tail", "vss"], "model": "rppd", "parameters": ["w=0.5u"]}}
    points = {"vss": None, "ct": np.full(48, 0.8), "gate_a": np.full(48, 0.4), "vdd": np.full(48, 1.2)}
    circuit, runs = bench.device_deck(devices, resistors, points)
    assert runs.count("\nnoise ") + runs.startswith("noise ") == 49
    assert "vin_xm_tail_a_7 xm_tail_a_7_g 0 dc 0.400000 ac 1" in circuit
    assert "klu" not in (circuit + runs).lower()
    del points["gate_a"]
    with pytest.raises(MeasurementError):
        bench.device_deck(devices, resistors, points)


def test_phase_noise_for_another_corner_than_the_run_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(MeasurementError):
        bench.dco_phase_noise("slow")
