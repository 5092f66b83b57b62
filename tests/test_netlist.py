import pytest

from meas.netlist import count_devices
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
