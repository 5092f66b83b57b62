import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import isf as bench  # noqa: E402
from meas import isf, spice  # noqa: E402
from meas.waveform import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = 4e9
PERIOD = 1 / FREQUENCY


def tone(time, phase=0.0, amplitude=1.0):
    # a differential pair whose difference is amplitude cos(w t + phase)
    value = amplitude * np.cos(2 * np.pi * FREQUENCY * time + phase)
    return value / 2, -value / 2


def stepped(time, kicks, jumps):
    phase = np.zeros_like(time)
    for kick, jump in zip(kicks, jumps):
        phase += jump * (time >= kick)
    return phase


def test_known_phase_jumps_are_read_with_their_sign():
    time = np.arange(0, 12e-9, PERIOD / 200)
    kicks = np.array([2.03e-9, 4.07e-9, 6.11e-9, 8.16e-9])
    jumps = np.array([0.01, -0.004, 0.0025, -0.02])
    reference, _ = isf.edges(time, *tone(time))
    kicked, _ = isf.edges(time, *tone(time, stepped(time, kicks, jumps)))
    shift = isf.phase_shift(reference, kicked, FREQUENCY)
    steps = isf.kick_shifts(reference[:shift.size], shift, kicks, 1.0e-9, 0.8e-9)
    assert steps == pytest.approx(jumps, abs=2e-5)

    # a crossing that comes earlier is a phase advance
    assert np.all(shift[reference[:shift.size] > kicks[0] + 0.1e-9][:4] > 0)


def test_the_amplitude_pull_is_added_back_before_it_has_died_away():
    # after each kick the amplitude relaxes with tau and drags the phase by gain times its change, so
    # the phase reaches its jump only late, and read after one tau it is still far from it
    tau, gain = 0.6e-9, 0.7
    time = np.arange(0, 12e-9, PERIOD / 200)
    kicks = np.array([1.01e-9, 3.03e-9, 5.06e-9, 7.08e-9, 9.1e-9])
    jumps = np.array([0.008, -0.006, 0.004, -0.007, 0.005])
    kicked_amplitude = np.array([0.004, -0.005, -0.003, 0.006, 0.002])
    change = np.zeros_like(time)
    phase = stepped(time, kicks, jumps)
    for kick, size in zip(kicks, kicked_amplitude):
        decay = np.where(time >= kick, size * np.exp(-(time - kick) / tau), 0.0)
        change += decay
        phase -= gain * decay
    reference_times, _ = isf.edges(time, *tone(time))
    kicked_times, _ = isf.edges(time, *tone(time, phase, 1.0 + change))
    shift = isf.phase_shift(reference_times, kicked_times, FREQUENCY)
    ref_peaks, middles = isf.half_cycle_peaks(time, *tone(time), reference_times)
    peaks, _ = isf.half_cycle_peaks(time, *tone(time, phase, 1.0 + change), kicked_times)
    count = min(ref_peaks.size, peaks.size, shift.size)
    crossings = reference_times[:count]
    amplitude = isf.amplitude_change(ref_peaks[:count], peaks[:count], middles[:count], crossings, 1.0)

    found = isf.recovery_gain(crossings, shift[:count], amplitude, kicks, 0.2e-9)
    assert found == pytest.approx(gain, rel=0.03)
    read = isf.kick_shifts(crossings, shift[:count] + found * amplitude, kicks, tau, 0.6e-9, 0.15e-9)
    assert read == pytest.approx(jumps, abs=2e-4)
    raw = isf.kick_shifts(crossings, shift[:count], kicks, tau, 0.6e-9, 0.15e-9)
    assert np.max(np.abs(raw - jumps)) > 1e-3


def run_tank(folder, name, times, charges, period, stop):
    folder = Path(folder) / name
    folder.mkdir(parents=True)
    (folder / "timing.sp").write_text(spice.control_values({"step": f"{period / 200:.6e}", "stop": f"{stop:.6e}"}))
    (folder / "kicks.sp").write_text(bench.kick_source("tank", "outp", "outn", times, charges))
    spice.run((CASES / "isf_tank.sp").read_text(), folder, name)
    return spice.read_wrdata(folder / "out.txt", ["outp", "outn"])


def test_an_ideal_tank_has_minus_sine_for_its_isf(tmp_path):
    # 1 nH and 1.6 pF held at about 0.5 V by a saturating negative conductance, kicked at 20 phases
    # once round the cycle, on the period of a first run without kicks
    period = 2 * np.pi * np.sqrt(1e-9 * 1.6e-12)
    free = run_tank(tmp_path, "free", [5e-9], [0.0], period, 10e-9)
    crossings, up = isf.edges(free["time"], free["outp"], free["outn"])
    period = isf.period(crossings[up][crossings[up] > 5e-9])
    times = 10e-9 + (24 + 1 / 20) * period * np.arange(22)
    stop = times[-1] + 24 * period
    charges = 4e-15 * np.array([(-1.0) ** k for k in range(22)])
    reference = run_tank(tmp_path, "reference", times, 0 * charges, period, stop)
    kicked = run_tank(tmp_path, "kicked", times, charges, period, stop)

    rising = isf.edges(reference["time"], reference["outp"], reference["outn"])
    crossings = rising[0]
    frequency = 1 / isf.period(crossings[rising[1]])
    amplitude = 0.5 * np.ptp(reference["outp"][reference["time"] > 5e-9])
    q_max = isf.tank_charge(frequency, 1e-9, amplitude)
    assert q_max == pytest.approx(1.6e-12 * amplitude, rel=2e-3)

    kicked_crossings, _ = isf.edges(kicked["time"], kicked["outp"], kicked["outn"])
    shift = isf.phase_shift(crossings, kicked_crossings, frequency)
    centres = times + 2e-12
    steps = isf.kick_shifts(crossings[:shift.size], shift, centres, 4.5e-9, 1.5e-9)
    phases = isf.cycle_phase(crossings[rising[1]], centres)
    gamma = isf.isf(steps, charges, q_max)
    assert np.max(np.abs(gamma + np.sin(phases))) < 0.06
    coefficients, angles = isf.fourier(phases[:20], gamma[:20])
    assert coefficients[1] == pytest.approx(1.0, abs=0.04)
    assert -coefficients[1] * np.sin(angles[1]) == pytest.approx(-1.0, abs=0.04)
    assert abs(coefficients[1] * np.cos(angles[1])) < 0.04
    assert isf.rms(phases[:20], gamma[:20]) == pytest.approx(np.sqrt(0.5), abs=0.03)


def test_fourier_coefficients_and_rms_of_a_known_series():
    phases = np.linspace(0, 2 * np.pi, 24, endpoint=False) + 0.1
    values = 0.3 + 0.5 * np.cos(2 * phases + 0.4) - 0.1 * np.cos(6 * phases)
    coefficients, angles = isf.fourier(phases, values)
    assert coefficients == pytest.approx([0.6, 0, 0.5, 0, 0, 0, 0.1], abs=1e-9)
    assert angles[2] == pytest.approx(0.4, abs=1e-9)
    assert abs(np.angle(np.exp(1j * (angles[6] - np.pi)))) < 1e-9
    assert isf.rms(phases, values) == pytest.approx(np.sqrt(0.3 ** 2 + 0.5 ** 2 / 2 + 0.1 ** 2 / 2), rel=1e-9)

    # in any order of the samples
    order = np.random.default_rng(1).permutation(phases.size)
    assert isf.fourier(phases[order], values[order])[0] == pytest.approx(coefficients, abs=1e-12)


@pytest.mark.parametrize("phases, values", [
    (np.linspace(0, 2 * np.pi, 10, endpoint=False), np.ones(10)),
    (np.linspace(0, np.pi, 20, endpoint=False), np.ones(20)),
    (np.linspace(0, 2 * np.pi, 20, endpoint=False), np.ones(19)),
    (np.linspace(0, 2 * np.pi, 20, endpoint=False), np.append(np.ones(19), np.nan)),
    (np.append(np.linspace(0, 2 * np.pi, 19, endpoint=False), 0.0), np.ones(20)),
])
def test_too_few_uneven_or_garbled_samples_give_no_coefficients(phases, values):
    with pytest.raises(MeasurementError):
        isf.fourier(phases, values)


def test_cycle_phase_is_three_halves_pi_at_a_rising_crossing_and_zero_at_the_peak():
    time = np.arange(0, 3e-9, PERIOD / 200)
    crossings, up = isf.edges(time, *tone(time))
    rising = crossings[up]
    assert rising[0] == pytest.approx(0.75 * PERIOD, abs=1e-15)
    phases = isf.cycle_phase(rising, [rising[0], rising[0] + PERIOD / 4, rising[1] - PERIOD / 4])
    assert phases == pytest.approx([1.5 * np.pi, 0.0, np.pi], abs=1e-9)
    with pytest.raises(MeasurementError):
        isf.cycle_phase(rising, [rising[-1] + PERIOD])


def test_a_lost_crossing_a_large_shift_or_a_garbled_run_fails():
    time = np.arange(0, 3e-9, PERIOD / 200)
    reference, _ = isf.edges(time, *tone(time))
    with pytest.raises(MeasurementError):
        isf.phase_shift(reference, reference[:-2], FREQUENCY)
    with pytest.raises(MeasurementError):
        isf.phase_shift(reference, reference + PERIOD / 6, FREQUENCY)
    with pytest.raises(MeasurementError):
        isf.phase_shift(reference, np.append(reference[:-1], np.nan), FREQUENCY)
    with pytest.raises(MeasurementError):
        isf.phase_shift(reference, reference, 0.0)
    with pytest.raises(MeasurementError):
        isf.edges(time, np.full(time.size, 0.6), np.full(time.size, 0.5))


def test_kicks_too_close_or_without_crossings_around_them_fail():
    times = np.arange(0, 10e-9, PERIOD / 2)
    shift = np.zeros_like(times)
    with pytest.raises(MeasurementError):
        isf.kick_shifts(times, shift, [2e-9, 3e-9], 1e-9, 0.5e-9)
    with pytest.raises(MeasurementError):
        isf.kick_shifts(times, shift, [9.5e-9], 0.2e-9, 0.2e-9)
    with pytest.raises(MeasurementError):
        isf.kick_shifts(times, shift[:-1], [2e-9], 1e-9, 0.5e-9)


def test_isf_from_the_phase_step_and_the_tank_charge():
    assert isf.isf([0.002, -0.001], [4e-15, -4e-15], 1.6e-12) == pytest.approx([0.8, 0.4])
    assert isf.tank_charge(1 / (2 * np.pi * np.sqrt(1e-9 * 1.6e-12)), 1e-9, 0.5) == pytest.approx(0.8e-12)
    with pytest.raises(MeasurementError):
        isf.isf([0.002], [0.0], 1.6e-12)
    with pytest.raises(MeasurementError):
        isf.isf([0.002, 0.001], [4e-15], 1.6e-12)
    with pytest.raises(MeasurementError):
        isf.tank_charge(4e9, 0.0, 0.5)


def test_noise_modulation_goes_as_the_root_of_gm():
    assert isf.noise_modulation([4e-3, 1e-3, 0.0], 1e-3) == pytest.approx([2.0, 1.0, 0.0])
    for gm, reference in (([1e-3, -1e-4], 1e-3), ([1e-3], 0.0), ([np.nan], 1e-3)):
        with pytest.raises(MeasurementError):
            isf.noise_modulation(gm, reference)


def test_peaks_and_cycle_average_of_a_known_waveform():
    time = np.arange(0, 4e-9, PERIOD / 200)
    crossings, up = isf.edges(time, *tone(time, amplitude=0.8))
    peaks, middles = isf.half_cycle_peaks(time, *tone(time, amplitude=0.8), crossings)
    assert peaks == pytest.approx(0.8, rel=1e-5)
    assert middles[0] == pytest.approx(PERIOD / 2, abs=1e-14)

    # a second harmonic seen at the bias points, as a tail node sees it
    ripple = 0.5 + 0.05 * np.cos(2 * 2 * np.pi * FREQUENCY * time)
    phases, average = isf.cycle_average(time, ripple, crossings[up], 16)
    assert average == pytest.approx(0.5 + 0.05 * np.cos(2 * phases), abs=1e-4)


def test_the_worst_amplitude_left_is_taken_in_either_order():
    middles = np.arange(0, 8e-9, PERIOD / 2)
    reference = np.ones_like(middles)

    def disturbed(first, second):
        kicked = reference.copy()
        for kick, (early, late) in zip((1e-9, 4e-9), (first, second)):
            kicked[(middles > kick) & (middles < kick + 0.5e-9)] += early
            kicked[(middles >= kick + 1.5e-9) & (middles < kick + 2e-9)] += late
        return kicked

    for first, second in (((0.01, 0.001), (0.01, 0.003)), ((0.01, 0.003), (0.01, 0.001))):
        left = isf.amplitude_left(reference, disturbed(first, second), middles, [1e-9, 4e-9], 1.5e-9, 0.5e-9)
        assert left == pytest.approx(0.3)
    with pytest.raises(MeasurementError):
        isf.amplitude_left(reference, reference, middles, [1e-9], 1.5e-9, 0.5e-9)


def test_schedule_steps_the_phase_once_round_the_cycle_in_alternating_signs():
    times, charges, spacing = bench.schedule(PERIOD, 1e-15)
    assert spacing == pytest.approx((bench.KICK_CYCLES + 1 / bench.KICKS) * PERIOD)
    assert times.size == bench.KICKS + 2
    phases = np.mod(times / PERIOD, 1.0)
    assert phases[bench.KICKS + 1] == pytest.approx(phases[1], abs=1e-9)
    assert np.all(charges[:-1] * charges[1:] < 0)
    assert abs(charges[-1]) == pytest.approx(0.5e-15)


def test_kick_source_puts_each_charge_into_its_node():
    line = bench.kick_source("tail", "xdco.ct", "0", [1e-9], [2e-15])
    assert line.startswith("ikick_tail 0 xdco.ct pwl(")
    values = [float(value) for value in line.split("pwl(")[1].rstrip(")\n").split()]
    time, current = np.array(values[0::2]), np.array(values[1::2])
    assert np.trapezoid(current, time) == pytest.approx(2e-15, rel=1e-6)


def test_the_plain_level_and_codes_and_their_garbled_forms():
    levels = "xcoil outp outn ct coil\nxcore outp outn ct vb_tail supply vss dco_core\n"
    swapped = bench.plain_levels(levels)
    assert "xcoil outp outn supply coil" in swapped
    assert "xcore outp outn supply vb_tail supply vss dco_core_plain" in swapped
    with pytest.raises(MeasurementError):
        bench.plain_levels(levels.replace("xcoil", "* xcoil"))
    codes = "xbias vb_tail iref por supply 0 bias\nxiref_load iref iref 0 0 sg13_lv_nmos w=4u l=2u\nvband0 a 0 1\n"
    assert "xbias" not in bench.plain_codes(codes) and "vplain_gate vb_tail 0" in bench.plain_codes(codes)
    with pytest.raises(MeasurementError):
        bench.plain_codes(codes.replace("xiref_load", "xother"))


def test_coil_inductance_and_spice_numbers():
    coil = (".subckt coil outp outn ct\nl_plus outp a 0.5n\nr_plus a ct 2\nl_minus outn b 500p\nr_minus b ct 2\n"
            ".ends coil\n")
    assert bench.coil_inductance(coil) == pytest.approx(1e-9)
    with pytest.raises(MeasurementError):
        bench.coil_inductance(coil.replace("l_minus outn b 500p\n", ""))
    assert bench.spice_number("2.5meg") == pytest.approx(2.5e6)
    assert bench.spice_number("-1.5e-3") == pytest.approx(-1.5e-3)
    with pytest.raises(MeasurementError):
        bench.spice_number("1.2.3")


def test_a_device_missing_from_the_operating_point_fails(tmp_path, monkeypatch):
    devices = {"xm_tail": {"nets": ["source", "vb_tail", "vss", "vss"], "model": "sg13_lv_nmos",
                           "parameters": ["w=96u", "l=0.26u"]}}
    points = {"source": np.full(bench.BIAS_POINTS, 0.5), "vb_tail": np.full(bench.BIAS_POINTS, 0.7), "vss": None}
    printed = "".join(f"@n.xxm_tail_{k}.nsg13_lv_nmos[{quantity}] = 1.0e-02\n"
                      for k in range(bench.BIAS_POINTS) for quantity in ("gm", "ids"))
    seen = {}

    def run_deck(deck, folder, name, cells, files):
        seen.update(files)
        return log

    monkeypatch.setattr(bench.spice, "run_deck", run_deck)
    log = printed
    values = bench.lookup(tmp_path, "points", devices, points)
    assert values[("xm_tail", "gm")] == pytest.approx(np.full(bench.BIAS_POINTS, 0.01))
    assert "vxm_tail_0_d xm_tail_0_d 0 dc 0.500000" in seen["points.sp"]
    for log in (printed.replace("nsg13_lv_nmos[ids] = 1.0e-02\n", "nsg13_lv_nmos[ids] = 1.0x-02\n", 1),
                printed.replace("@n.xxm_tail_7.nsg13_lv_nmos[gm] = 1.0e-02\n", ""),
                printed + "@n.xxm_tail_3.nsg13_lv_nmos[gm] = 2.0e-02\n"):
        with pytest.raises(MeasurementError):
            bench.lookup(tmp_path, "points", devices, points)
    with pytest.raises(MeasurementError):
        bench.lookup(tmp_path, "points", devices, {"source": points["source"], "vss": None})


def test_the_plot_reads_only_a_whole_isf_table(tmp_path):
    import plot_isf

    rows = ["core,node,phase_rad,isf,alpha,effective"]
    for k in range(20):
        x = 2 * np.pi * k / 20
        rows += [f"split,tail,{x},-0.3,0.8,-0.24", f"plain,tail,{x},0.3,1.0,0.3", f"split,tank,{x},{-np.sin(x)},,"]
    (tmp_path / "isf.csv").write_text("\n".join(rows) + "\n")
    curves = plot_isf.read_table(tmp_path / "isf.csv")
    assert curves[("split", "tail")][:, 1] == pytest.approx(-0.24)
    (tmp_path / "isf.csv").write_text("\n".join(row for row in rows if not row.startswith("plain")) + "\n")
    with pytest.raises(ValueError):
        plot_isf.read_table(tmp_path / "isf.csv")
    (tmp_path / "isf.csv").write_text("\n".join(rows).replace("effective", "eff") + "\n")
    with pytest.raises(ValueError):
        plot_isf.read_table(tmp_path / "isf.csv")
