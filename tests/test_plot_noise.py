import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import plot_noise  # noqa: E402

HEADER = "source,offset_hz,white_dbc,low_dbc,total_dbc\n"


def test_matched_devices_add_and_each_part_keeps_its_slope(tmp_path):
    table = tmp_path / "levels.csv"
    table.write_text(HEADER + "xm_tail_a,100000,-110.000,-90.000,-89.957\nxm_tail_a,1e+06,-130.000,-120.000,-119.586\n"
                     + "xm_tail_b,100000,-110.000,-90.000,-89.957\nxm_tail_b,1e+06,-130.000,-120.000,-119.586\n"
                     + "coil,100000,-106.000,,-106.000\ncoil,1e+06,-126.000,,-126.000\n")
    sources = plot_noise.read_levels(table)
    assert set(sources) == {"tail halves", "coil"}
    assert sources["tail halves"][1e6][1] == pytest.approx(2e-12)
    offsets = np.array([1e4, 1e5, 1e6])
    tail = plot_noise.curve(sources["tail halves"], offsets)
    coil = plot_noise.curve(sources["coil"], offsets)
    assert 10 * np.log10(coil[0] / coil[1]) == pytest.approx(20.0)
    assert 10 * np.log10(tail[1]) == pytest.approx(10 * np.log10(2 * (1e-11 + 1e-9)))
    assert 10 * np.log10(tail[0] / tail[1]) > 29.0


def test_a_foreign_or_short_table_fails(tmp_path):
    table = tmp_path / "levels.csv"
    table.write_text("core,node,phase_rad,isf,alpha,effective\nsplit,tail,0.1,0.2,0.3,0.4\n")
    with pytest.raises(ValueError):
        plot_noise.read_levels(table)
    table.write_text(HEADER + "coil,100000,-106.000,,-106.000\n")
    with pytest.raises(ValueError):
        plot_noise.read_levels(table)
    table.write_text(HEADER + "bias_block,100000,-106.000,,-106.000\nbias_block,1e+06,-126.000,,-126.000\n")
    with pytest.raises(ValueError):
        plot_noise.read_levels(table)
