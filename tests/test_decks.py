import re
from pathlib import Path

import pytest

from meas import spice

ROOT = Path(__file__).resolve().parent.parent

DECKS = {
    "bank": ["bank.sp"],
    "bias": ["bias_ramp.sp", "bias_restart.sp"],
    "tdc": ["tdc.sp"],
    "divider": ["divider_lock.sp", "divider_rung.sp", "divider_flop.sp"],
    "dco_tune": ["dco_tune.sp"],
    "isf": ["isf.sp", "isf_devices.sp"],
    "outbuf": ["outbuf_phase.sp", "outbuf_ramp.sp", "outbuf_wait.sp", "outbuf_release.sp"],
    "spur": ["spur.sp"],
}


@pytest.mark.parametrize("bench", sorted(DECKS))
def test_each_deck_starts_with_a_title_and_is_run_by_its_driver(bench):
    driver = (ROOT / "benches" / f"{bench}.py").read_text()
    for deck in DECKS[bench]:
        lines = (ROOT / "benches" / deck).read_text().splitlines()
        assert lines[0].strip() and lines[0][0] not in "*.+"
        assert lines[-1] == ".end"
        assert re.search(rf'run_(deck|case)\(\s*"{re.escape(deck)}"', driver)


@pytest.mark.parametrize("bench", sorted(DECKS))
def test_no_deck_text_is_left_in_a_driver(bench):
    driver = (ROOT / "benches" / f"{bench}.py").read_text()
    for word in ('".end"', ".options", ".option ", ".include", "tran ", "wrdata "):
        assert word not in driver


def test_a_deck_runs_with_its_corner_cells_and_files_beside_it(tmp_path, monkeypatch):
    seen = {}

    def run(text, folder, name, timeout, stop_when):
        seen.update(text=text, folder=folder, name=name)
        return "log"

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "cells.spice").write_text(".subckt bias a b\n.ends\n")
    folder = tmp_path / "run"
    files = {"ramp.param": spice.parameters({"stop": "14u", "band": 16})}
    assert spice.run_deck("bias_ramp.sp", folder, "ramp", files=files) == "log"
    assert seen["text"] == (ROOT / "benches" / "bias_ramp.sp").read_text()
    assert seen["name"] == "ramp"
    assert (folder / "corner.sp").read_text() == ".temp 27\n"
    assert (folder / "cells.sp").read_text() == ".subckt bias a b\n.ends\n"
    assert (folder / "ramp.param").read_text() == ".param stop=14u\n.param band=16\n"


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing deck"):
        spice.run_deck("nodeck.sp", tmp_path, "none")


def test_run_times_go_to_the_deck_as_literal_text():
    text = spice.control_values({"stop": "1.630000e-07", "vectors": "v(a) v(b)"})
    assert text.splitlines() == [".control", 'set stop = "1.630000e-07"', 'set vectors = "v(a) v(b)"', ".endc"]


def test_a_file_named_as_the_deck_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda text, folder, name, timeout, stop_when: "log")
    with pytest.raises(spice.SimulationError, match="both the deck"):
        spice.run_deck("tdc.sp", tmp_path, "tdc", files={"tdc.sp": ".param a=1\n"})


def test_a_fragment_from_benches_goes_beside_the_deck_and_expands_in_place(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda text, folder, name, timeout, stop_when: "log")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    files = {"levels.sp": ".subckt fine_bank a b\n.ends\n", "start.sp": ".param band=17\n"}
    spice.run_deck("divider_lock.sp", tmp_path, "lock", files=files)
    (tmp_path / "lock.sp").write_text((ROOT / "benches" / "divider_lock.sp").read_text())
    fragment = (ROOT / "benches" / "dco_at_code.sp").read_text()
    assert (tmp_path / "dco_at_code.sp").read_text() == fragment
    text = spice.expanded(tmp_path, "lock")
    assert ".include" not in text
    assert fragment in text and ".param band=17\n" in text
    assert text.index(".subckt fine_bank") < text.index("xdivider")


def test_expanding_a_missing_deck_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing deck"):
        spice.expanded(tmp_path, "lock")
