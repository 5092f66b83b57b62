import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import fit  # noqa: E402
from meas.waveform import MeasurementError  # noqa: E402


def ideal(band, units, f0=4.38e9, band_ratio=0.0126, unit_ratio=1.7e-4):
    return f0 / np.sqrt(1.0 + band * band_ratio + units * unit_ratio)


def test_dco_fit_recovers_an_ideal_tank():
    frequencies = {(b, u): ideal(b, u) for b, u in fit.POINTS}
    f0, band_ratio, unit_ratio, residual = fit.dco_fit(frequencies)
    assert f0 == pytest.approx(4.38e9)
    assert band_ratio == pytest.approx(0.0126)
    assert unit_ratio == pytest.approx(1.7e-4)
    assert abs(residual) < 1e-12


def test_dco_fit_keeps_a_fine_bank_that_tunes_the_wrong_way():
    frequencies = {(b, u): ideal(b, u, unit_ratio=-1.7e-4) for b, u in fit.POINTS}
    f0, band_ratio, unit_ratio, residual = fit.dco_fit(frequencies)
    assert band_ratio == pytest.approx(0.0126)
    assert unit_ratio == pytest.approx(-1.7e-4)
    top, gain = fit.band_table(f0, band_ratio, unit_ratio)
    assert np.all(gain < 0)
    assert gain[16] == pytest.approx((ideal(16, 0, unit_ratio=-1.7e-4) - ideal(16, 255, unit_ratio=-1.7e-4)) / 255)


def test_dco_fit_keeps_a_band_bank_that_tunes_the_wrong_way():
    frequencies = {(b, u): ideal(b, u, band_ratio=-0.0126) for b, u in fit.POINTS}
    assert fit.dco_fit(frequencies)[1] == pytest.approx(-0.0126)


def test_dco_fit_refuses_points_that_no_tank_fits():
    frequencies = {(b, u): ideal(b, u) for b, u in fit.POINTS}
    frequencies[(16, 255)] = 10 * frequencies[(16, 0)]
    with pytest.raises(MeasurementError):
        fit.dco_fit(frequencies)


@pytest.mark.parametrize("value", [0.0, -4e9, np.nan])
def test_dco_fit_refuses_a_missing_or_garbled_point(value):
    frequencies = {(b, u): ideal(b, u) for b, u in fit.POINTS}
    frequencies[(16, 255)] = value
    with pytest.raises(MeasurementError):
        fit.dco_fit(frequencies)


def test_band_table_falls_with_band():
    top, gain = fit.band_table(4.38e9, 0.0126, 1.7e-4)
    assert top[0] == pytest.approx(4.38e9)
    assert np.all(np.diff(top) < 0)
    assert gain[0] == pytest.approx((ideal(0, 0) - ideal(0, 255)) / 255)
    assert gain[0] > gain[31]


def test_tdc_line_of_a_known_converter():
    delays = np.arange(-60e-12, 561e-12, 40e-12)
    codes = np.clip(np.floor((delays - 10e-12) / 12e-12), 0, 40)
    step, offset = fit.tdc_line(delays, codes)
    assert step == pytest.approx(12e-12, rel=0.05)
    assert offset - 0.5 * step == pytest.approx(10e-12, abs=3e-12)


def test_tdc_line_refuses_a_falling_or_dead_code():
    delays = np.arange(-60e-12, 561e-12, 40e-12)
    with pytest.raises(MeasurementError):
        fit.tdc_line(delays, np.clip(40 - np.floor(delays / 12e-12), 0, 40))
    with pytest.raises(MeasurementError):
        fit.tdc_line(delays, np.zeros(delays.size))


def test_tdc_codes_count_ones_after_capture():
    time = np.linspace(0, 16e-9, 1601)
    bits = np.zeros((40, time.size))
    bits[:7, time > 2e-9] = 1.2
    bits[:3, time > 10e-9] = 0.0
    codes, capture = fit.tdc_codes(time, bits, 1.2, [0.0, 8e-9])
    assert list(codes) == [7, 4]
    assert capture == pytest.approx(2e-9, abs=2e-11)


def test_delay_after_takes_the_latest_clock_edge():
    clock = np.arange(20) * 250e-12
    edges = clock[4::4] + 60e-12
    assert fit.delay_after(edges, clock) == pytest.approx(60e-12)
    with pytest.raises(MeasurementError):
        fit.delay_after(np.array([-1e-9]), clock)



def test_benches_that_fit_list_every_cell_the_fit_uses():
    # signoff hands a command only the cells that its bench lists; a missing one voids the fit's deck
    import tomllib
    config = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff" / "perlite.toml").read_text())
    benches = {bench["name"]: set(bench.get("cell", [])) for bench in config["bench"]}
    for name in ("model", "loop"):
        missing = set(fit.LEAVES) - benches[name]
        assert not missing, f"bench {name} lacks {sorted(missing)}"
