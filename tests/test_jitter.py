import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import jitter as bench  # noqa: E402
import run_model  # noqa: E402
from meas import jitter  # noqa: E402

CASES = ROOT / "tests" / "cases"
PLAN_LOOP = jitter.Loop(step=12e-12, unit_hz=0.28e6)
PLAN_DCO = jitter.DcoNoise.from_fom(-172.0, 8e-3, 4e9)


# integration on the log grid
def test_white_floor_integrates_to_its_closed_form():
    frequencies = jitter.grid()
    level = 1e-11
    expected = level * (62.5e6 - 10e3)
    assert jitter.integrate(frequencies, np.full(frequencies.size, level)) == pytest.approx(expected, rel=5e-3)
    assert jitter.rms_seconds(expected, 4e9) == pytest.approx(math.sqrt(2 * expected) / (2 * math.pi * 4e9))


@pytest.mark.parametrize("pole", [3e4, 1e6, 2e7])
def test_single_pole_low_pass_integrates_to_its_closed_form(pole):
    frequencies = jitter.grid()
    level = 1e-11
    density = level / (1 + (frequencies / pole) ** 2)
    expected = level * pole * (math.atan(62.5e6 / pole) - math.atan(10e3 / pole))
    assert jitter.integrate(frequencies, density) == pytest.approx(expected, rel=5e-3)


def test_integration_refuses_garbled_densities():
    frequencies = jitter.grid()
    density = np.full(frequencies.size, 1e-11)
    broken = density.copy()
    broken[10] = np.nan
    with pytest.raises(jitter.JitterError):
        jitter.integrate(frequencies, broken)
    with pytest.raises(jitter.JitterError):
        jitter.integrate(frequencies[::-1], density)
    with pytest.raises(jitter.JitterError):
        jitter.integrate(frequencies, density[:-1])
    with pytest.raises(jitter.JitterError):
        jitter.integrate(frequencies, -density)
    with pytest.raises(jitter.JitterError):
        jitter.integrate([], [])
    with pytest.raises(jitter.JitterError):
        jitter.grid(62.5e6, 10e3)


# the loop's transfer
def test_closed_loop_passes_inside_the_bandwidth_and_falls_outside():
    low, high = jitter.closed_loop(PLAN_LOOP, np.array([10e3, 30e3, 10e6, 30e6]))
    assert 20 * np.log10(np.abs(low[:2])) == pytest.approx([0.0, 0.0], abs=0.05)
    assert np.all(np.abs(high[:2]) < 0.05)
    assert np.all(20 * np.log10(np.abs(low[2:])) < -12)
    assert np.abs(high[2:]) == pytest.approx([1.0, 1.0], abs=0.25)


def test_plan_gains_put_the_loop_near_1_mhz():
    # KP 0x160 and KI 0x06C cross over at 1 MHz; with a damping near 0.8 and two periods of latency in
    # the proportional path the closed loop peaks by about 2 dB and its 3 dB point lies near 1.5 MHz
    shape = jitter.response(PLAN_LOOP)
    assert shape["crossover_hz"] == pytest.approx(1.0e6, rel=0.05)
    assert 1.2e6 < shape["bandwidth_hz"] < 1.8e6
    assert 1.0 < shape["peaking_db"] < 3.5
    assert 50 < shape["phase_margin_deg"] < 70


def test_noise_bandwidth_matches_the_impulse_response():
    energy = np.sum(jitter.impulse(PLAN_LOOP, 4000) ** 2)
    assert jitter.response(PLAN_LOOP)["noise_bandwidth_hz"] == pytest.approx(energy * 125e6 / 2, rel=0.01)


def test_gains_follow_the_register_and_normalisation():
    scaled = jitter.gains(PLAN_LOOP)
    assert scaled["norm"] == 333
    assert scaled["proportional"] == 4096 * 0x160 // 333 / 16
    assert scaled["integral"] == 4096 * 0x06C // 333 / 256
    double = jitter.response(jitter.Loop(step=12e-12, unit_hz=0.28e6, kp=0x2C0))
    assert double["crossover_hz"] > 1.6e6


def test_step_response_matches_the_rtl_model(tmp_path):
    # The model runs the RTL on the plan's parameters from the presets it locks at (band 14, word 0x8a75,
    # norm 336), and a 100 ps step is compared with the linear loop less the model's quantised offset.
    params = bench.read_params(bench.PLAN_PARAMS)
    response = run_model.run_step(bench.PLAN_PARAMS, 14, 0x8A75, 336, 100, 300, tmp_path)
    first = int(np.argmax(response["stepped"] > 0))
    measured = response["phase_ps"][first:first + 60] - np.mean(response["phase_ps"][first - 8:first])

    def worst(**change):
        loop = jitter.Loop(step=12e-12, unit_hz=params["k_fine"][14], norm=336, **change)
        return np.max(np.abs(100 * jitter.error_step(loop, 60) - measured))

    assert worst() < 3.0
    for change in (dict(proportional_latency=1), dict(proportional_latency=3), dict(kp=0x2C0), dict(ki=0x0D8)):
        assert worst(**change) > 4.0, change


def test_unstable_gains_fail():
    with pytest.raises(jitter.JitterError):
        jitter.closed_loop(jitter.Loop(step=12e-12, unit_hz=0.28e6, kp=4095), np.array([1e6]))


# sources
def test_tdc_source_matches_the_impulse_response_and_catches_a_swapped_transfer():
    # Parseval: white TDC error through H gives step^2 / 12 times the sum of h^2 at the output
    energy = np.sum(jitter.impulse(PLAN_LOOP, 4000) ** 2)
    expected = 12e-12 / math.sqrt(12) * math.sqrt(energy)
    right = jitter.budget(PLAN_LOOP, PLAN_DCO, 0.2e-12)["tdc"]["rms_s"]
    assert right == pytest.approx(expected, rel=0.01)

    swapped = dict(jitter.TRANSFERS, tdc="high")
    wrong = jitter.budget(PLAN_LOOP, PLAN_DCO, 0.2e-12, transfers=swapped)["tdc"]["rms_s"]
    assert wrong > 3 * expected
    assert wrong != pytest.approx(expected, rel=0.01)


def test_tdc_source_scales_with_the_step():
    fine = jitter.budget(PLAN_LOOP, PLAN_DCO, 0.2e-12)["tdc"]["rms_s"]
    coarse = jitter.budget(jitter.Loop(step=24e-12, unit_hz=0.28e6), PLAN_DCO, 0.2e-12)["tdc"]["rms_s"]
    # doubling the step halves norm, which leaves the loop's gain and the shaping as they were
    assert coarse == pytest.approx(2 * fine, rel=0.01)


def test_reference_source_follows_the_tdc_shape():
    result = jitter.budget(PLAN_LOOP, PLAN_DCO, 0.2e-12)
    ratio = result["reference"]["rms_s"] / result["tdc"]["rms_s"]
    assert ratio == pytest.approx(0.2 / (12 / math.sqrt(12)), rel=1e-6)


def test_sigma_delta_error_has_the_first_order_shape():
    # the accumulator of sigma_delta.sv on random fractions, against the model's density without its hold
    generator = np.random.default_rng(3)
    fractions = generator.integers(0, 256, 1 << 17)
    carry = np.zeros(fractions.size)
    accumulator = 0
    for index, fraction in enumerate(fractions):
        total = accumulator + int(fraction)
        carry[index], accumulator = total >> 8, total & 255
    error = carry - fractions / 256
    frequencies, measured = signal.welch(error, fs=125e6, nperseg=1 << 12, return_onesided=False)

    unit = jitter.Loop(step=12e-12, unit_hz=1.0)
    for offset in (1e6, 3e6, 10e6):
        near = (frequencies > 0.8 * offset) & (frequencies < 1.25 * offset)
        model = jitter.quantisation_frequency_density(unit, frequencies[near]) / np.sinc(frequencies[near] / 125e6) ** 2
        assert 10 * np.log10(np.mean(measured[near]) / np.mean(model)) == pytest.approx(0.0, abs=1.0)

    # 20 dB a decade in frequency, so flat in phase below the reference rate
    density = jitter.quantisation_frequency_density(unit, np.array([1e5, 1e6]))
    assert 10 * np.log10(density[1] / density[0]) == pytest.approx(20.0, abs=0.05)
    phase = jitter.quantisation_density(unit, np.array([1e5, 1e6]))
    assert 10 * np.log10(phase[1] / phase[0]) == pytest.approx(0.0, abs=0.05)


def test_dco_noise_through_two_points():
    white, flicker = 10.0, 2e6
    level = lambda f: 10 * math.log10(white / f ** 2 + flicker / f ** 3)
    noise = jitter.DcoNoise.from_points(level(1e5), level(1e6))
    assert noise.white == pytest.approx(white, rel=1e-6)
    assert noise.flicker == pytest.approx(flicker, rel=1e-6)
    assert noise.level_dbc(3e5) == pytest.approx(level(3e5), abs=1e-6)


def test_dco_noise_from_the_figure_of_merit():
    assert PLAN_DCO.level_dbc(1e6) == pytest.approx(-172 + 20 * math.log10(4000) - 10 * math.log10(8), abs=1e-6)
    assert PLAN_DCO.level_dbc(1e5) == pytest.approx(PLAN_DCO.level_dbc(1e6) + 20, abs=1e-6)
    assert PLAN_DCO.flicker == 0.0


@pytest.mark.parametrize("points", [(-100, -110.5), (-100, -90), (-80, -115), (float("nan"), -110), ("-90", None),
                                    (-90, "abc"), (True, -110), (10, -10)])
def test_dco_noise_refuses_garbled_points(points):
    with pytest.raises(jitter.JitterError):
        jitter.DcoNoise.from_points(*points)


@pytest.mark.parametrize("change", [dict(step=float("nan")), dict(step=-12e-12), dict(unit_hz=0.0), dict(kp=0),
                                    dict(kp=5000), dict(ki=1.5), dict(kp=True), dict(update_delay=9e-9),
                                    dict(update_delay=-1e-9), dict(norm=0), dict(proportional_latency=0),
                                    dict(step="12p")])
def test_garbled_loop_fails(change):
    values = dict(step=12e-12, unit_hz=0.28e6)
    values.update(change)
    with pytest.raises(jitter.JitterError):
        jitter.Loop(**values)


def test_budget_needs_every_source():
    with pytest.raises(jitter.JitterError):
        jitter.budget(PLAN_LOOP, None, 0.2e-12)
    with pytest.raises(jitter.JitterError):
        jitter.budget(PLAN_LOOP, PLAN_DCO, float("nan"))
    with pytest.raises(jitter.JitterError):
        jitter.budget(PLAN_LOOP, PLAN_DCO, 0.2e-12, transfers={"tdc": "low"})
    with pytest.raises(jitter.JitterError):
        jitter.budget(PLAN_LOOP, PLAN_DCO, 0.2e-12, transfers=dict(jitter.TRANSFERS, dco="flat"))


# the plan's table (architecture, Budgets, Jitter)
def test_plan_inputs_against_the_plan_table():
    result = jitter.budget(PLAN_LOOP, PLAN_DCO, 0.2e-12)
    ps = {name: value["rms_s"] * 1e12 for name, value in result.items()}

    # The RTL's loop, with two periods of latency in its proportional path, integrates 2.4 MHz of noise
    # bandwidth against about 1.75 MHz in the plan's row, so the TDC share is up to 20% above it.
    assert 0.58 <= ps["tdc"] <= 1.2 * 0.58
    # 1/f^2 noise through 1 - H: the loop's peaking and where its corner falls move it either way
    assert ps["dco"] == pytest.approx(0.32, rel=0.15)
    assert ps["quantisation"] == pytest.approx(0.13, rel=0.1)
    # the plan carries the path's 0.2 ps as it stands; the loop passes only its own bandwidth of it
    assert ps["reference"] < 0.25 * 0.2
    assert ps["total"] == pytest.approx(0.70, rel=0.1)


# the bench's own steps
def test_plan_parameters_lock_on_the_model_band():
    params = bench.read_params(bench.PLAN_PARAMS)
    band, unit, level = bench.lock_band(params["f_band"], params["k_fine"])
    # the model locks there from reset with the fine word 0x8a75, 138.5 units
    assert band == 14
    assert unit == pytest.approx(2.836256e5)
    assert level == pytest.approx(138.5, abs=1.0)
    assert params["tdc_step"] == pytest.approx(12e-12)


def test_lock_band_takes_the_nearer_band_in_either_order():
    # band 16 sits on the target at its centre level, and 10 MHz separate the bands
    f_band = 4.0e9 + 128 * 0.3e6 + 10e6 * (16 - np.arange(32))
    k_fine = np.full(32, 0.3e6)
    assert bench.lock_band(f_band, k_fine)[0] == 16
    assert bench.lock_band(f_band - 5.1e6, k_fine)[0] == 15
    assert bench.lock_band(f_band + 5.1e6, k_fine)[0] == 17
    band, unit, level = bench.lock_band(f_band[::-1], k_fine)
    assert band == 15
    assert level == pytest.approx(128.0)


def test_lock_band_refuses_a_bank_that_misses_the_target():
    with pytest.raises(bench.BenchError):
        bench.lock_band(np.full(32, 3.9e9), np.full(32, 0.3e6))
    with pytest.raises(bench.BenchError):
        bench.lock_band(np.full(31, 4.1e9), np.full(31, 0.3e6))
    with pytest.raises(bench.BenchError):
        bench.lock_band(4.2e9 - 10e6 * np.arange(32), np.full(32, -0.3e6))


def test_garbled_or_missing_parameter_files_fail(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_params(tmp_path / "none.txt")
    lines = bench.PLAN_PARAMS.read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(line for line in lines if not line.startswith("tdc_step")))
    with pytest.raises(bench.BenchError):
        bench.read_params(short)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines).replace("k_fine_3 3.409753e+05", "k_fine_3 3.4o9753e+05"))
    with pytest.raises(bench.BenchError):
        bench.read_params(garbled)


def test_dco_inputs_from_the_bench():
    noise = bench.dco_from_bench({"l_100khz_dbc": -85.0, "l_1mhz_dbc": -110.0})
    assert noise.level_dbc(1e6) == pytest.approx(-110.0)
    for found in ({"l_100khz_dbc": -85.0}, [-85.0, -110.0], None, {"l_100khz_dbc": "x", "l_1mhz_dbc": -110.0}):
        with pytest.raises((bench.BenchError, jitter.JitterError)):
            bench.dco_from_bench(found)


def test_bench_fails_without_the_dco_noise_module(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(bench.importlib.util, "find_spec", lambda name: None)
    assert bench.main([]) == 1
    assert "dco_noise" in capsys.readouterr().err


def test_bench_fails_on_a_dco_noise_module_without_its_function(tmp_path, monkeypatch):
    (tmp_path / "dco_noise.py").write_text("def phase_noise(corner):\n    return {}\n")
    monkeypatch.syspath_prepend(str(tmp_path))
    monkeypatch.delitem(sys.modules, "dco_noise", raising=False)
    with pytest.raises(bench.BenchError):
        bench.dco_noise_source()
    monkeypatch.delitem(sys.modules, "dco_noise", raising=False)


def test_bench_runs_at_tt_alone(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    assert bench.main(["--params", str(bench.PLAN_PARAMS), "--dco", "plan"]) == 1
    assert "tt" in capsys.readouterr().err


def test_bench_prints_the_plan_budget(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["--params", str(bench.PLAN_PARAMS), "--dco", "plan"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert 0.6 < float(figures["rj_ps"]) < 0.9
    assert int(figures["band"]) == 14
