import argparse
import json
import math
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from desgap import kit

GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(RuntimeError):
    pass


def layer_map_path():
    try:
        return kit.kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    except kit.KitError as error:
        raise RuleError(f"no layer map: {error}") from error


def read_layer_map(path=None):
    """Layer name such as 'Activ.drawing' to its (layer, datatype), from the kit's layer properties file."""
    path = Path(path) if path else layer_map_path()
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the layer map {path}: {error}") from error
    layers = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source:
            continue
        number, _, rest = source.partition("/")
        datatype = rest.partition("@")[0]
        try:
            layers[name.strip()] = (int(number), int(datatype))
        except ValueError as error:
            raise RuleError(f"layer map {path}: cannot read the source {source!r} of {name}") from error
    if not layers:
        raise RuleError(f"layer map {path} names no layer")
    return layers


def resolve(layer_map, names):
    missing = [name for name in names if name not in layer_map]
    if missing:
        raise RuleError(f"the kit's layer map has no layer {', '.join(missing)}")
    return {name: layer_map[name] for name in names}


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"cannot read {path}: no such file")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise RuleError(f"cannot read {path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise RuleError(f"cannot read {path}: {reason}") from error
    return layout


def read_top(path):
    """(layout, cell) of a GDS file: the top cell named as the file, else its only top cell, which must hold a shape."""
    path = Path(path)
    layout = read_layout(path)
    tops = layout.top_cells()
    named = [cell for cell in tops if cell.name == path.stem]
    if named:
        top = named[0]
    elif len(tops) == 1:
        top = tops[0]
    else:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise RuleError(f"{path}: no top cell named {path.stem} among {len(tops)} ({names})")
    if top.bbox().empty():
        raise RuleError(f"{path}: cell {top.name} is empty")
    return layout, top


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


@dataclass
class Violation:
    rule: str
    x: float
    y: float
    value: float
    detail: dict = field(default_factory=dict)

    def record(self):
        value = None if math.isinf(self.value) else round(self.value, 4)
        return {"rule": self.rule, "x": round(self.x, 4), "y": round(self.y, 4), "value": value, **self.detail}


@dataclass
class Result:
    """The outcome of one rule on one cell; `checked` counts what the rule looked at."""

    rule: str
    cell: str
    checked: int
    violations: list
    worst: Violation = None
    error: str = None

    def record(self):
        return {
            "rule": self.rule,
            "cell": self.cell,
            "checked": self.checked,
            "violations": [v.record() for v in self.violations],
            "worst": self.worst.record() if self.worst else None,
            "error": self.error,
        }


def write_report(path, gds, results):
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"gds": str(gds), "results": [r.record() for r in results]}, indent=2) + "\n")
    except OSError as error:
        raise RuleError(f"cannot write the report {path}: {error}") from error


def format_value(value):
    return "no tie" if math.isinf(value) else f"{value:.3f}"


def table(results):
    """Lines of the terminal table, one a rule and cell with its worst figure, then one a violation."""
    lines = [f"{'rule':<8} {'cell':<12} {'checked':>7} {'violations':>10}  {'worst (um)':>10}  place (um)"]
    for result in results:
        if result.error:
            lines.append(f"{result.rule:<8} {result.cell:<12} {'-':>7} {'error':>10}  {result.error}")
            continue
        worst = result.worst
        value = format_value(worst.value) if worst else "-"
        place = f"({worst.x:.3f}, {worst.y:.3f})" if worst else "-"
        lines.append(f"{result.rule:<8} {result.cell:<12} {result.checked:>7} {len(result.violations):>10}  "
                     f"{value:>10}  {place}")
        for violation in result.violations:
            lines.append(f"{'':<8} {'':<12} {'':>7} {'violation':>10}  {format_value(violation.value):>10}  "
                         f"({violation.x:.3f}, {violation.y:.3f})")
    return lines


def status(results):
    """2 when a rule could not run on a cell, 1 for a violation, else 0."""
    if not results or any(r.error for r in results):
        return 2
    return 1 if any(r.violations for r in results) else 0


def finish(run):
    """Print the table of `run()` and return its status; a check that crashes fails with its reason."""
    try:
        results = run()
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except Exception as error:  # a crash must read as a failed check, never as silence
        print(f"error: check crashed: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    print("\n".join(table(results)))
    return status(results)


def command(module, description, run, argv=None):
    """The command line of a rule script: GDS files, a report folder and the layer map, then `run` on them."""
    parser = argparse.ArgumentParser(prog=f"python3 -m {module}", description=description)
    parser.add_argument("gds", nargs="+", help="GDS files, each checked on its top cell")
    parser.add_argument("--out", default="build/rules", help="folder of the reports")
    parser.add_argument("--layer-map", help="the kit's layer properties file (default: the kit's sg13g2.lyp)")
    args = parser.parse_args(argv)
    return finish(lambda: run(args.gds, args.out, args.layer_map))
