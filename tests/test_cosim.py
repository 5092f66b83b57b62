import pytest

from meas import cosim
from meas.spice import SimulationError

SETUP = """extern "C" void Cosim_setup(struct co_info *pinfo)
{
    Verilated::debug(0);
    const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};

    Vlng *topp{new Vlng{contextp.get()}};
    pinfo->handle = topp;
}
"""


def test_the_context_outlives_setup():
    text = cosim.kept_context(SETUP)
    assert "unique_ptr" not in text
    assert "VerilatedContext *contextp{new VerilatedContext};" in text
    assert "new Vlng{contextp}" in text


def test_an_unexpected_shim_is_refused():
    with pytest.raises(SimulationError):
        cosim.kept_context(SETUP.replace("unique_ptr", "shared_ptr"))
    with pytest.raises(SimulationError):
        cosim.kept_context(SETUP + SETUP)


def test_ports_in_header_order(tmp_path):
    objects = tmp_path / "top_obj_dir"
    objects.mkdir()
    (objects / "inputs.h").write_text("VL_DATA(8,clocks,7,0)\nVL_DATA(16,q_low,15,14)\n")
    assert cosim.ports(tmp_path, "top", "input")[:2] == [("clocks", 7), ("clocks", 6)]
    assert cosim.ports(tmp_path, "top", "input")[-2:] == [("q_low", 15), ("q_low", 14)]
    (objects / "outputs.h").write_text("VL_DATA(32,wide,31,0)\n")
    with pytest.raises(SimulationError):
        cosim.ports(tmp_path, "top", "output")
    with pytest.raises(SimulationError):
        cosim.ports(tmp_path, "top", "inout")
