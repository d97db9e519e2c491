import json

import pytest

from desgap import design, kit


def write(tmp_path, data):
    path = tmp_path / "bandgap.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


GOOD = {
    "kit": "ihp-sg13g2",
    "npn": {"units": 24},
    "resistors": {"r1_ohm": 11000, "ratio": 7.45},
    "branch_current_ua": 5.5,
    "devices": {"MA": {"type": "pmos", "w": 7, "l": 5}},
}


def test_committed_design_loads():
    values = design.load()
    assert values["units"] >= 1 and values["ratio"] > 1 and values["r1_ohm"] > 0
    assert {"MA", "MB", "MC", "MR", "MT", "MP1", "MP2", "MN1", "MN2", "M2", "CC"} <= set(values["devices"])
    assert "desgap size" in values["source"] or "hand-written" in values["source"]


def test_wrong_kit_refused(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        design.load(write(tmp_path, dict(GOOD, kit="nokit")))
    with pytest.raises(kit.KitError):
        kit.kit_root("nokit")


def test_missing_kit_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.kit_root()


def test_missing_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="no such"):
        design.load(tmp_path / "absent.json")


@pytest.mark.parametrize(
    "data",
    [
        "{ not json",
        "[1, 2]",
        dict(GOOD, npn={}),
        dict(GOOD, npn={"units": 2.5}),
        dict(GOOD, resistors={"r1_ohm": "11k", "ratio": 7.45}),
        dict(GOOD, resistors={"r1_ohm": 11000}),
        dict(GOOD, resistors={"r1_ohm": 11000, "ratio": float("nan")}),
    ],
)
def test_garbled_design_fails(tmp_path, data):
    with pytest.raises(design.DesignError):
        design.load(write(tmp_path, data))


@pytest.mark.parametrize(
    "devices",
    [
        None,
        {},
        {"MA": {"type": "jfet", "w": 1, "l": 1}},
        {"MA": {"type": "pmos", "w": -1, "l": 1}},
        {"MA": {"type": "pmos", "w": 1, "l": 1, "units": 0}},
        {"MA": {"type": "pmos", "w": 1}},
        {"MA": {"type": "pmos", "w": 1, "l": 1, "series": 2, "bulk": "drain"}},
    ],
)
def test_garbled_devices_fail(tmp_path, devices):
    data = dict(GOOD, devices=devices)
    if devices is None:
        del data["devices"]
    with pytest.raises(design.DesignError):
        design.load(write(tmp_path, data))


def test_stack_with_wells_of_its_own_loads(tmp_path):
    devices = {"MA": {"type": "pmos", "w": 0.3, "l": 10, "series": 3, "bulk": "source"},
               "RS": {"type": "rppd", "w": 0.5, "l": 14.25, "series": 4}}
    values = design.load(write(tmp_path, dict(GOOD, devices=devices)))
    assert values["devices"]["MA"]["bulk"] == "source" and values["devices"]["RS"]["type"] == "rppd"
    assert values["i0"] == pytest.approx(5.5e-6)


def test_design_without_branch_current_fails(tmp_path):
    data = dict(GOOD)
    del data["branch_current_ua"]
    with pytest.raises(design.DesignError, match="branch_current_ua"):
        design.load(write(tmp_path, data))
