import re

import pytest

from desgap import design, kit, netlist


@pytest.fixture(scope="module")
def text():
    return netlist.block(design.load(), "test")


def test_top_and_cells(text):
    for cell, ports in [("bandgap", "VDD VSS VREF"), ("bg_npn", "Q1 Q2 Q3 VSS"), ("bg_res", "r1a r1b r2a r2b VSS")]:
        assert f".subckt {cell} {ports}" in text
    assert text.count(".subckt") == text.count(".ends") == 6


def test_no_multiplier_and_one_instance_a_unit(text):
    assert not re.search(r"\bm\s*=", text)
    assert len(re.findall(r"^XQ2_\d+ ", text, re.M)) == 8 * design.load()["units"]
    assert len(re.findall(r"^XMT_\d+ tail pg VDD VDD", text, re.M)) == 2


def test_series_stack():
    lines = netlist.device_lines("MS2", "s VDD VSS VSS", {"type": "nmos", "w": 0.3, "l": 10, "series": 3})
    assert [line.split()[1:5] for line in lines] == [
        ["s", "VDD", "ms2_1", "VSS"],
        ["ms2_1", "VDD", "ms2_2", "VSS"],
        ["ms2_2", "VDD", "VSS", "VSS"],
    ]


def test_bad_devices_refused():
    with pytest.raises(ValueError, match="unknown device type"):
        netlist.device_lines("MX", "a b c d", {"type": "bjt", "w": 1, "l": 1})
    with pytest.raises(ValueError, match="series stack"):
        netlist.device_lines("CX", "a b", {"type": "cmim", "w": 1, "l": 1, "series": 2})
    values = design.load()
    del values["devices"]["MR"]
    with pytest.raises(ValueError, match="no size for MR"):
        netlist.block(values, "test")


def test_digest_names_the_design_not_the_command():
    values = design.load()
    assert netlist.digest(values) == netlist.digest(dict(values))
    other = dict(values, ratio=values["ratio"] + 0.05)
    assert netlist.digest(other) != netlist.digest(values)
    committed = (kit.ROOT / "netlist" / "bandgap.spice").read_text()
    assert netlist.block(values, "`desgap size`").splitlines()[1:] == committed.splitlines()[1:]
