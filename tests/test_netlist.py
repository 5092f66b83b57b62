from pathlib import Path

import pytest

from meas.netlist import count_devices, group_fine_bank, merge_fingers, subcircuits, varactor_rfmode
from meas.waveform import MeasurementError

INVERTER = """
.subckt inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u
+ l=0.13u
.ends
"""


def test_counts_through_levels():
    text = INVERTER + """
.subckt pair a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
c1 m vss 1f
.ends
.subckt perlite a y vdd vss
x1 a b vdd vss pair
x2 b y vdd vss pair ; second pair
* xcomment a b c d pair
xr a vss vss rppd w=1u l=2u $ bias
.ends
"""
    assert count_devices(text) == 2 * (2 * 2 + 1) + 1
    assert count_devices(text, "pair") == 5


def test_unknown_subcircuit_fails():
    with pytest.raises(MeasurementError):
        count_devices(".subckt perlite a\nx1 a b missing\n.ends\n")


def test_missing_top_fails():
    with pytest.raises(MeasurementError):
        count_devices(INVERTER)


def test_recursion_fails():
    with pytest.raises(MeasurementError):
        count_devices(".subckt perlite a\nx1 a perlite\n.ends\n")


def test_counts_a_deck_top_level():
    deck = "rc title that starts like a resistor\n" + INVERTER + """
vdd vdd 0 1.2
x1 a y vdd 0 inv
x2 y z vdd 0 inv
cload z 0 10f
aout [d] [z_drive] bridge
.control
let x = 1
.endc
.end
"""
    assert count_devices(deck, None) == 5


def test_deck_with_unknown_instance_fails():
    with pytest.raises(MeasurementError):
        count_devices("title\nx1 a b missing\n.end\n", None)


ROOT = Path(__file__).resolve().parent.parent
BANK = """.subckt fine_bank outp outn fine2 fine1 fine0 sd vdd vss
* thermometer units
xunit0 outp outn fine0 vdd vss varactor_unit
xunit1 outp outn fine1 vdd vss varactor_unit
xunit2 outp outn fine2 vdd vss varactor_unit
xdither outp outn sd vdd vss varactor_unit
.ends fine_bank
"""


def instances(text, name="fine_bank"):
    return sorted(" ".join(fields) for fields in subcircuits(text)[name])


def test_fine_bank_holds_255_units_in_thermometer_order_and_the_dither_unit():
    body = subcircuits((ROOT / "circuits" / "fine_bank.sp").read_text())["fine_bank"]
    units = [fields for fields in body if fields[0].lower().startswith("xunit")]
    assert [fields[0] for fields in units] == [f"xunit{k}" for k in range(255)]
    assert all(fields[1:] == ["outp", "outn", f"fine{k}", "vdd", "vss", "varactor_unit"] for k, fields in enumerate(units))
    others = [fields for fields in body if not fields[0].lower().startswith("xunit")]
    assert others == [["xdither", "outp", "outn", "sd", "vdd", "vss", "varactor_unit"]]


def test_groups_take_the_static_units_at_a_level():
    grouped = instances(group_fine_bank(BANK, 2))
    assert grouped == sorted(["xdither outp outn sd vdd vss varactor_unit",
                              "xgroup_on outp outn vdd vdd vss varactor_group units=2",
                              "xgroup_off outp outn vss vdd vss varactor_group units=1"])
    # a window keeps its units single, and an empty group is left out
    kept = instances(group_fine_bank(BANK, 1, keep=range(1, 3)))
    assert kept == sorted(["xdither outp outn sd vdd vss varactor_unit",
                           "xgroup_on outp outn vdd vdd vss varactor_group units=1",
                           "xunit1 outp outn fine1 vdd vss varactor_unit",
                           "xunit2 outp outn fine2 vdd vss varactor_unit"])
    assert "xgroup_on" not in group_fine_bank(BANK, 0)
    assert "xgroup_off" not in group_fine_bank(BANK, 3)


def test_grouping_a_garbled_bank_fails():
    with pytest.raises(MeasurementError):
        group_fine_bank(BANK.replace("xunit1 outp outn fine1", "xunit1 outp outn fine2"), 1)
    with pytest.raises(MeasurementError):
        group_fine_bank(BANK.replace("xunit1 outp outn fine1 vdd vss varactor_unit\n", ""), 1)
    with pytest.raises(MeasurementError):
        group_fine_bank(BANK.replace(".ends fine_bank\n", ""), 1)
    with pytest.raises(MeasurementError):
        group_fine_bank(BANK, 4)
    with pytest.raises(MeasurementError):
        group_fine_bank(BANK, 1, keep=[3])


def test_the_start_up_bench_bank_is_the_grouped_bank_at_the_reset_code():
    deck = (ROOT / "benches" / "dco_start.sp").read_text()
    grouped = group_fine_bank((ROOT / "circuits" / "fine_bank.sp").read_text(), 128)
    assert instances(deck) == instances(grouped)


def test_a_group_is_the_unit_with_m_on_every_kit_device():
    unit = subcircuits((ROOT / "circuits" / "varactor_unit.sp").read_text())["varactor_unit"]
    group = subcircuits((ROOT / "circuits" / "varactor_group.sp").read_text())["varactor_group"]
    devices = [fields for fields in group if fields[0].lower().startswith("x")]
    assert all("m={units}" in fields for fields in devices)
    assert [[f for f in fields if f != "m={units}"] for fields in devices] == [f for f in unit if f[0].startswith("x")]
    assert [fields for fields in group if fields[0].startswith("c")] == [["c_tune_wire", "tune", "vss", "{0.3f*units}"]]
    assert [fields for fields in unit if fields[0].startswith("c")] == [["c_tune_wire", "tune", "vss", "0.3f"]]


VARACTORS = """.subckt varactor_unit outp outn tune vdd vss
xvarp tune outp tune vss sg13_lv_nmos w=0.15u l=0.13u rfmode={unit}
xvarn tune outn tune vss sg13_lv_nmos w=0.15u l=0.13u rfmode=1
xinvn tune fine vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends
.subckt varactor_group outp outn tune vdd vss
xvarp tune outp tune vss sg13_lv_nmos w=0.15u l=0.13u rfmode={group} m={{units}}
.ends
"""


def test_reads_the_varactor_model_of_the_cells():
    assert varactor_rfmode(VARACTORS.format(unit=1, group=1)) == 1
    assert varactor_rfmode(VARACTORS.format(unit=1, group=1).replace("rfmode=1", "rfmode=0")) == 0


def test_the_projects_varactor_cells_use_the_rf_model():
    text = "".join((ROOT / "circuits" / f"{name}.sp").read_text() for name in ("varactor_unit", "varactor_group"))
    assert varactor_rfmode(text) == 1


@pytest.mark.parametrize("unit, group", [(0, 1), (1, 0)])
def test_varactor_cells_that_disagree_fail(unit, group):
    with pytest.raises(MeasurementError):
        varactor_rfmode(VARACTORS.format(unit=unit, group=group))


def test_a_varactor_without_rfmode_or_a_missing_cell_fails():
    with pytest.raises(MeasurementError):
        varactor_rfmode(VARACTORS.format(unit=1, group=1).replace(" rfmode=1 m=", " m="))
    with pytest.raises(MeasurementError):
        varactor_rfmode(VARACTORS.format(unit=1, group=1).split(".subckt varactor_group")[0])


FINGERS = Path(__file__).parent / "cases" / "extracted_fingers.spice"


def switches(text):
    return {f[0]: f for f in subcircuits(merge_fingers(text))["slice"] if f[2] == "gate"}


def value(fields, name):
    return [float(f.split("=")[1]) for f in fields if f.startswith(name + "=")]


def test_fingers_merge_across_swapped_drain_and_source():
    merged = switches(FINGERS.read_text())
    assert sorted(merged) == ["X0", "X7"]
    assert merged["X0"][-1] == "m=4"
    assert "m=" not in " ".join(merged["X7"])
    assert count_devices(merge_fingers(FINGERS.read_text()), "slice") == 6


def test_merged_fingers_keep_each_junction_total():
    # drain sp: 0.38 from X0, X2 and X3 and X1's source; source sn: X1's 0.5 p drain and X3's 0.6 p end
    merged = switches(FINGERS.read_text())["X0"]
    assert value(merged, "ad") == [pytest.approx(0.38e-12)]
    assert value(merged, "as") == [pytest.approx((0.38 + 0.5 + 0.38 + 0.6) * 1e-12 / 4)]
    assert value(merged, "pd") == [pytest.approx(2.38e-6)]
    assert value(merged, "ps") == [pytest.approx((2.38 + 3 + 2.38 + 3.2) * 1e-6 / 4)]


def test_fingers_merge_whatever_the_order():
    lines = FINGERS.read_text().splitlines()
    body = lines[3:-1]
    reordered = "\n".join(lines[:3] + body[::-1] + lines[-1:])
    merged = switches(reordered)
    assert len(merged) == 2
    four = [f for f in merged.values() if f[-1] == "m=4"]
    assert len(four) == 1
    drain = four[0][1]
    area = {"sp": 0.38e-12, "sn": (0.38 + 0.5 + 0.38 + 0.6) * 1e-12 / 4}
    assert value(four[0], "ad") == [pytest.approx(area[drain])]


def test_fingers_refuse_a_netlist_without_subcircuit():
    with pytest.raises(MeasurementError):
        merge_fingers("X0 a b c d sg13_lv_nmos w=2u l=0.13u\n")


def test_fingers_refuse_a_garbled_transistor():
    with pytest.raises(MeasurementError):
        merge_fingers(".subckt s a b\nX0 a b sg13_lv_nmos w=2u\n.ends\n")


def test_fingers_refuse_a_transistor_with_m():
    with pytest.raises(MeasurementError):
        merge_fingers(".subckt s a b c d\nX0 a b c d sg13_lv_nmos w=2u m=2\n.ends\n")


def test_fingers_refuse_a_finger_without_its_junctions():
    text = FINGERS.read_text().replace("X2 sp gate sn vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u",
                                       "X2 sp gate sn vss sg13_lv_nmos")
    with pytest.raises(MeasurementError):
        merge_fingers(text)


def test_fingers_refuse_a_garbled_junction():
    text = FINGERS.read_text().replace("ad=0.5p", "ad=0.5q")
    with pytest.raises(MeasurementError):
        merge_fingers(text)
