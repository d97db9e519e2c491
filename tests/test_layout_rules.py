import importlib.util
import json
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from desgap import cli
from desgap.rules import cells, latchup, wide_spacing
from desgap.rules.cells import RuleError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rules"
ALL = json.loads((CASES / "cases.json").read_text())["cases"]
LATCHUP = [c for c in ALL if "LU.b" in c["violations"]]
SPACING = [c for c in ALL if "LU.b" not in c["violations"]]


@pytest.fixture(scope="module")
def layer_map():
    return cells.read_layer_map()


def draw(shapes, path, layer_map, name="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, boxes in shapes.items():
        index = layout.layer(*layer_map[layer])
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def by_name(name):
    return next(c for c in ALL if c["name"] == name)


def layers(layer_map, names):
    return cells.resolve(layer_map, names)


def test_cases_file_is_what_its_script_writes(tmp_path):
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.HERE = tmp_path
    module.main()
    assert (tmp_path / "cases.json").read_text() == (CASES / "cases.json").read_text()


# LU.b

@pytest.mark.parametrize("case", LATCHUP, ids=lambda c: c["name"])
def test_latchup_case(case, tmp_path, layer_map):
    path = draw(case["shapes"], tmp_path / "case.gds", layer_map)
    result = latchup.check(path, layers(layer_map, latchup.LAYERS))
    assert result.error is None
    assert len(result.violations) == case["violations"]["LU.b"]
    if "value" in case:
        assert result.worst.value == pytest.approx(case["value"], abs=1e-3)
    if "place" in case:
        assert (result.worst.x, result.worst.y) == pytest.approx(tuple(case["place"]), abs=1e-3)


def test_latchup_corner_matches_the_hand_calculation(tmp_path, layer_map):
    # the tie's corner is at the origin and the N+ box's far corner at (13.8, 14.49)
    case = by_name("lu_b_corner_20.01_x")
    x2, y2 = case["shapes"]["Activ.drawing"][0][2:]
    result = latchup.check(draw(case["shapes"], tmp_path / "case.gds", layer_map), layers(layer_map, latchup.LAYERS))
    assert result.worst.value == pytest.approx(math.hypot(x2, y2), abs=5e-4)
    assert result.worst.value == pytest.approx(20.01, abs=5e-4)


def test_latchup_between_ties_is_farthest_half_way(tmp_path, layer_map):
    case = by_name("lu_b_between_ties_20.01_x")
    result = latchup.check(draw(case["shapes"], tmp_path / "case.gds", layer_map), layers(layer_map, latchup.LAYERS))
    assert result.worst.x == pytest.approx(20.01, abs=1e-3)


def test_latchup_without_a_tie_reports_every_area(tmp_path, layer_map):
    case = by_name("lu_b_no_tie")
    result = latchup.check(draw(case["shapes"], tmp_path / "case.gds", layer_map), layers(layer_map, latchup.LAYERS))
    assert math.isinf(result.violations[0].value)
    assert result.record()["violations"][0]["value"] is None
    assert "no tie" in "\n".join(cells.table([result]))


def test_latchup_undecided_search_is_an_error():
    # the farthest point lies 11.15 from both ties at x = 10.15, which two halvings can't find
    bar = [latchup.np.array([[0.0, 0.0], [20.0, 0.0], [20.0, 1.0], [0.0, 1.0]])]
    ties = latchup.np.array([[-1.0, 0.0, -1.0, 1.0], [21.3, 0.0, 21.3, 1.0]])
    distance, (x, _) = latchup.farthest(bar, ties, 11.1, 1e-6)
    assert (distance, x) == pytest.approx((11.15, 10.15))
    with pytest.raises(RuleError, match="no decision within 2 splits"):
        latchup.farthest(bar, ties, 11.1, 1e-6, splits=2)


# wide-line spacing

@pytest.mark.parametrize("case", SPACING, ids=lambda c: c["name"])
def test_spacing_case(case, tmp_path, layer_map):
    path = draw(case["shapes"], tmp_path / "case.gds", layer_map)
    results = wide_spacing.check(path, layers(layer_map, {r.layer for r in wide_spacing.RULES}))
    counts = {r.rule: len(r.violations) for r in results}
    expected = {rule.name: 0 for rule in wide_spacing.RULES} | case["violations"]
    assert counts == expected
    (rule,) = case["violations"]
    found = next(r for r in results if r.rule == rule)
    if "value" in case:
        assert found.worst.value == pytest.approx(case["value"], abs=1e-4)
        assert found.violations[0] is found.worst
    if "place" in case:
        assert (found.worst.x, found.worst.y) == pytest.approx(tuple(case["place"]), abs=1e-3)


def test_spacing_matches_the_hand_calculation(tmp_path, layer_map):
    # the narrow line sits 0.235 um above the wide one and overlaps it from x = 4 um to 5.005 um
    case = by_name("M2.e_run_1.005_x")
    wide, narrow = case["shapes"]["Metal2.drawing"]
    path = draw(case["shapes"], tmp_path / "case.gds", layer_map)
    results = wide_spacing.check(path, layers(layer_map, {r.layer for r in wide_spacing.RULES}))
    (violation,) = next(r for r in results if r.rule == "M2.e").violations
    assert violation.value == pytest.approx(narrow[1] - wide[3], abs=1e-4) == 0.235
    assert violation.detail["run"] == pytest.approx(min(wide[2], narrow[2]) - max(wide[0], narrow[0]), abs=1e-4)
    assert violation.detail["run"] == pytest.approx(1.005, abs=1e-4)


def test_wide_part_keeps_only_what_is_wider():
    metal = db.Region([db.Box(0, 0, 5000, 390), db.Box(0, 1000, 5000, 1395)])
    assert wide_spacing.wide_part(metal, 390).bbox() == db.Box(0, 1000, 5000, 1395)


# what can't run fails

def write_layer_map(path, layer_map, without=()):
    entries = "".join(
        f"<properties><name>{name}</name><source>{number}/{datatype}@1</source></properties>"
        for name, (number, datatype) in layer_map.items() if name not in without
    )
    path.write_text(f"<?xml version=\"1.0\"?><layer-properties>{entries}</layer-properties>")
    return path


@pytest.mark.parametrize("module, layer", [(latchup, "pSD.drawing"), (wide_spacing, "Metal3.drawing")])
def test_layer_missing_from_the_layer_map_fails(module, layer, tmp_path, layer_map):
    mapping = write_layer_map(tmp_path / "map.lyp", layer_map, without=(layer,))
    path = draw(by_name("lu_b_corner_20.00_x")["shapes"], tmp_path / "case.gds", layer_map)
    with pytest.raises(RuleError, match=f"no layer {layer}"):
        module.run([path], tmp_path / "out", mapping)
    assert module.main([str(path), "--out", str(tmp_path / "out"), "--layer-map", str(mapping)]) == 2


def test_garbled_layer_map_fails(tmp_path):
    mapping = tmp_path / "map.lyp"
    mapping.write_text("<layer-properties><properties><name>Activ")
    with pytest.raises(RuleError, match="cannot read the layer map"):
        cells.read_layer_map(mapping)
    with pytest.raises(RuleError, match="cannot read the layer map"):
        cells.read_layer_map(tmp_path / "missing.lyp")
    mapping.write_text("<layer-properties><properties><name>Activ.drawing</name><source>one/0@1</source>"
                       "</properties></layer-properties>")
    with pytest.raises(RuleError, match="cannot read the source 'one/0@1' of Activ.drawing"):
        cells.read_layer_map(mapping)
    mapping.write_text("<layer-properties></layer-properties>")
    with pytest.raises(RuleError, match="names no layer"):
        cells.read_layer_map(mapping)


def unreadable(tmp_path, layer_map):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02" + b"\xff" * 40)
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    empty = tmp_path / "empty.gds"
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(empty))
    two = tmp_path / "two.gds"
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(two))
    return {
        "garbled": (garbled, "cannot read"),
        "text": (text, "not a GDS file"),
        "missing": (tmp_path / "missing.gds", "no such file"),
        "empty": (empty, "cell empty is empty"),
        "two top cells": (two, "no top cell named two among 2 (first, second)"),
    }


@pytest.mark.parametrize("module", [latchup, wide_spacing])
@pytest.mark.parametrize("kind", ["garbled", "text", "missing", "empty", "two top cells"])
def test_cell_that_cannot_be_read_fails(module, kind, tmp_path, layer_map):
    path, message = unreadable(tmp_path, layer_map)[kind]
    results = module.run([path], tmp_path / "out")
    assert len(results) == 1 and message in results[0].error
    assert cells.status(results) == 2
    assert module.main([str(path), "--out", str(tmp_path / "out")]) == 2


def test_top_cell_named_as_the_file_is_the_one_checked(tmp_path, layer_map):
    path = tmp_path / "second.gds"
    layout = db.Layout()
    for name, size in (("first", 1000), ("second", 2000)):
        layout.create_cell(name).shapes(layout.layer(*layer_map["Activ.drawing"])).insert(db.Box(0, 0, size, size))
    layout.write(str(path))
    (result,) = latchup.run([path], tmp_path / "out")
    assert result.cell == "second" and result.worst.value == pytest.approx(math.inf)


@pytest.mark.parametrize("module", [latchup, wide_spacing])
def test_report_that_cannot_be_written_fails(module, tmp_path, layer_map, capsys):
    path = draw(by_name("lu_b_corner_20.00_x")["shapes"], tmp_path / "case.gds", layer_map)
    blocked = tmp_path / "out"
    blocked.write_text("a file where the report folder should be\n")
    assert module.main([str(path), "--out", str(blocked)]) == 2
    assert "cannot write the report" in capsys.readouterr().err


def test_no_results_is_not_a_pass():
    assert cells.status([]) == 2


# the command that `make test` runs

def test_measure_layouts_fails_on_a_violation(tmp_path, layer_map, capsys):
    folder = tmp_path / "gds"
    folder.mkdir()
    draw(by_name("lu_b_corner_20.00_x")["shapes"], folder / "clean.gds", layer_map, "clean")
    assert cli.measure_layouts(folder, tmp_path / "rules") == 0
    draw(by_name("M3.e_space_0.235_y")["shapes"], folder / "close.gds", layer_map, "close")
    assert cli.measure_layouts(folder, tmp_path / "rules") == 1
    table = capsys.readouterr().out
    assert "M3.e     close" in table and "0.235" in table
    reports = sorted(p.name for p in (tmp_path / "rules").iterdir())
    assert reports == ["clean.lu_b.json", "clean.wide_spacing.json", "close.lu_b.json", "close.wide_spacing.json"]
    report = json.loads((tmp_path / "rules" / "close.wide_spacing.json").read_text())
    (violation,) = next(r for r in report["results"] if r["rule"] == "M3.e")["violations"]
    assert violation["value"] == 0.235 and violation["run"] == 5.0


def test_measure_layouts_fails_on_an_empty_folder(tmp_path, capsys):
    assert cli.measure_layouts(tmp_path, tmp_path / "rules") == 2
    assert "no GDS file" in capsys.readouterr().err


def test_scripts_run_as_commands(tmp_path, layer_map):
    path = draw(by_name("lu_b_corner_20.01_y")["shapes"], tmp_path / "case.gds", layer_map)
    for module, code in (("latchup", 1), ("wide_spacing", 0)):
        completed = subprocess.run([sys.executable, "-m", f"desgap.rules.{module}", str(path), "--out", str(tmp_path)],
                                   capture_output=True, text=True, cwd=ROOT, timeout=120)
        assert completed.returncode == code, completed.stderr
    report = json.loads((tmp_path / "case.lu_b.json").read_text())
    assert report["results"][0]["violations"][0]["value"] == 20.01
