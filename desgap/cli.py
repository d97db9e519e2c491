import argparse
import json
import sys
from pathlib import Path

from desgap import design, gmid, kit, netlist, nodeset, spice
from desgap.layout import devices, mos_cells, npn_array, resistor_array, top
from desgap.rules import cells as rule_cells
from desgap.rules import guard_ring, latchup, wide_spacing

GENERATOR = "desgap netlist"

# the array cells have one ptap ring on VSS around the whole cell
WHOLE_CELL_RING = [{"tap": "p", "net": "VSS"}]


def cells(values):
    """The drawn cells of the block: name, netlist writer, and a drawer that gives the cell and its rings."""
    command = f"`{GENERATOR}` from designs/bandgap.json"
    npn_plan = npn_array.plan(values["units"])
    resistor_plan = resistor_array.plan(values["r1_ohm"], values["ratio"])
    found = {
        "bg_npn": (
            lambda: npn_array.netlist(npn_plan, command),
            lambda layout: _whole_cell(*npn_array.draw(layout, npn_plan)[:2]),
        ),
        "bg_res": (
            lambda: resistor_array.netlist(resistor_plan, command),
            lambda layout: _whole_cell(*resistor_array.draw(layout, resistor_plan)[:2]),
        ),
    }
    for name in mos_cells.PLANS:
        found[name] = (
            lambda name=name: mos_cells.netlist_text(name, values, command),
            lambda layout, name=name: _with_rings(*mos_cells.draw(layout, name, values)),
        )
    return found


def _whole_cell(cell, ring):
    return cell, [{**WHOLE_CELL_RING[0], "outer": [round(v, 4) for v in ring.outer], "width": ring.width}]


def _with_rings(cell, groups):
    rings = [{"group": g.name, "tap": g.tap, "net": g.net, "box": [round(v, 4) for v in g.hole]} for g in groups]
    return cell, rings


def write_netlists(values, folder):
    """One schematic a drawn cell, and the whole block with its nodeset."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, (text, _) in cells(values).items():
        (folder / f"{name}.spice").write_text(text())
        print(f"wrote {folder / name}.spice")
    text = netlist.block(values, f"`{GENERATOR}` from designs/bandgap.json")
    (folder / "bandgap.spice").write_text(text)
    print(f"wrote {folder / 'bandgap'}.spice")
    print(f"wrote {nodeset.write(text, folder, f'`{GENERATOR}` from designs/bandgap.json')}")


def write_layouts(values, folder):
    """Each cell's GDS and the top cell's, and beside each the rings that the guard ring check expects."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, (_, draw) in cells(values).items():
        layout = devices.new_layout()
        cell, rings = draw(layout)
        _write(layout, cell, rings, folder)

    # the top cell holds every cell, each checked for its own rings
    layout = devices.new_layout()
    drawn = {name: draw(layout) for name, (_, draw) in cells(values).items()}
    cell, summary = top.draw(layout, drawn)
    rings = [{"cell": name, **ring} for name, (_, found) in drawn.items() for ring in found]
    _write(layout, cell, rings, folder)
    (folder / f"{top.NAME}.routes.json").write_text(json.dumps(summary, indent=1) + "\n")


def _write(layout, cell, rings, folder):
    box = cell.dbbox()
    layout.write(str(folder / f"{cell.name}.gds"))
    (folder / f"{cell.name}.rings.json").write_text(json.dumps(rings, indent=1) + "\n")
    print(f"wrote {folder / cell.name}.gds, {box.width():.2f} x {box.height():.2f} um")


def ring_expectations(name, path):
    """The guard ring check's spellings for a cell, from the rings file that `desgap layout` wrote."""
    try:
        rings = json.loads(path.read_text())
        spelled = []
        for ring in rings:
            cell = ring.get("cell", name)
            if "group" in ring:
                box = ",".join(f"{v:g}" for v in ring["box"])
                spelled.append(f"{cell}/{ring['group']}:{ring['tap']}:{ring['net']}@{box}")
            else:
                spelled.append(f"{cell}:{ring['tap']}:{ring['net']}")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"cannot read the rings of {name} from {path}: {error}") from error
    if not spelled:
        raise ValueError(f"{path} names no ring for {name}")
    return spelled


def check_rules(values, folder, reports):
    status = 0
    for name in [*cells(values), top.NAME]:
        expected = ring_expectations(name, folder / f"{name}.rings.json")
        arguments = [str(folder / f"{name}.gds"), *expected, "--json", str(reports / f"{name}.rings.json")]
        status = max(status, guard_ring.main(arguments))
    print()
    return max(status, measure_layouts(folder, reports))


def measure_layouts(folder, reports):
    """LU.b and the wide-line spacing rules on the top cell of every GDS file in `folder`."""
    def run():
        layouts = sorted(Path(folder).glob("*.gds"))
        if not layouts:
            raise rule_cells.RuleError(f"no GDS file in {folder}")
        return latchup.run(layouts, reports) + wide_spacing.run(layouts, reports)

    return rule_cells.finish(run)


def size(args):
    from desgap import noise, spec
    from desgap.sizing import block, core

    try:
        relations = json.loads(Path(args.relations).read_text())
    except (FileNotFoundError, json.JSONDecodeError) as error:
        print(f"desgap size: {args.relations}: {error}; run `desgap relations` first", file=sys.stderr)
        return 1

    # a failed run or a missed budget leaves the committed design as it was
    path = Path(args.report)
    try:
        sizer = block.Sizer(spec.load(), args.tables, relations, jobs=args.jobs)
        values, report = sizer.run({"i0": 5e-6})
    except block.BudgetsMissed as error:
        write_report(error.report, path)
        print(f"desgap size: {error}. {args.design} is left as it was, and {path} holds the candidates.", file=sys.stderr)
        return 1
    except (core.SizingError, spice.SpiceError, noise.NoiseError, gmid.GmidError, kit.KitError, ValueError) as error:
        print(f"desgap size: {error}", file=sys.stderr)
        return 1
    block.write_design(values, args.design, "desgap size")
    write_report(report, path)
    print(f"wrote {args.design} and {path}")
    return 0


def size_loop(args):
    """Place the start-up and size the compensation of the committed design, keeping its core and amplifier.

    The candidate of the last full sizing run that is the committed design takes the new loop record
    and digest, so that the datasheet still finds it.
    """
    from desgap import noise, spec
    from desgap.sizing import block, core

    path = Path(args.report)
    try:
        values = design.load(args.design)
        report = json.loads(path.read_text())
        sizer = block.Sizer(spec.load(), args.tables, {}, jobs=args.jobs)
        values, report = sizer.resize_loop(values, report)
    except FileNotFoundError as error:
        print(f"desgap size --loop: {error}; run `desgap size` first", file=sys.stderr)
        return 1
    except (design.DesignError, json.JSONDecodeError, core.SizingError, spice.SpiceError, noise.NoiseError,
            kit.KitError, ValueError) as error:
        print(f"desgap size --loop: {error}", file=sys.stderr)
        return 1
    block.write_design(values, args.design, "desgap size --loop")
    write_report(report, path)
    print(f"wrote {args.design} and {path}")
    return 0


def write_report(report, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=2, default=str) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="desgap")
    parser.add_argument("--design", default=str(design.DEFAULT))
    steps = parser.add_subparsers(dest="step", required=True)
    step = steps.add_parser("netlist", help="write the cells' schematic netlists")
    step.add_argument("--out", default="netlist")
    step = steps.add_parser("layout", help="draw the cells' layouts")
    step.add_argument("--out", default="build/gds")
    step = steps.add_parser("relations", help="recompute the reference documents' relations from the kit")
    step.add_argument("--out", default="build/relations.json")
    step.add_argument("--doc", default="doc/relations.rst")
    step.add_argument("--jobs", type=int)
    step = steps.add_parser("noise", help="rank the noise contributors of the block's schematic at 10 kHz")
    step.add_argument("--netlist", default="netlist/bandgap.spice")
    step.add_argument("--out", default="build/bandgap/noise.json")
    step = steps.add_parser("tables", help="extract the gm/ID tables of the HV MOS devices")
    step.add_argument("--out", default="build/gmid")
    step.add_argument("--jobs", type=int)
    step = steps.add_parser("size", help="size the block from the specification and the gm/ID tables")
    step.add_argument("--tables", default="build/gmid")
    step.add_argument("--report", default="build/bandgap/sizing.json")
    step.add_argument("--relations", default="build/relations.json")
    step.add_argument("--jobs", type=int)
    step.add_argument("--loop", action="store_true",
                      help="size only the compensation and the start-up of the committed design")
    step = steps.add_parser("datasheet", help="write doc/bandgap.rst from the sizing, noise and signoff reports")
    step.add_argument("--out", default="doc/bandgap.rst")
    step = steps.add_parser("rules", help="run the own layout rule checks on the drawn cells")
    step.add_argument("--gds", default="build/gds")
    step.add_argument("--out", default="build/rules")
    step = steps.add_parser("stb", help="loop gain of the block broken at pg, for signoff's stb bench", add_help=False)
    step = steps.add_parser("bench", help="a deck bench run for signoff as a command", add_help=False)
    args, rest = parser.parse_known_args(argv)

    if args.step == "stb":
        from desgap import loop

        return loop.main(rest)
    if args.step == "bench":
        from desgap import benches

        return benches.main(rest)
    if rest:
        parser.error(f"unrecognized arguments: {' '.join(rest)}")
    if args.step == "relations":
        from desgap import relations

        jobs = ["--jobs", str(args.jobs)] if args.jobs else []
        return relations.main(["--out", args.out, "--doc", args.doc, *jobs])
    if args.step == "noise":
        from desgap import noise

        return noise.main(["--netlist", args.netlist, "--all-corners", "--out", args.out])
    if args.step == "tables":
        jobs = ["--jobs", str(args.jobs)] if args.jobs else []
        return gmid.main(["extract", "--out", args.out, *jobs])

    if args.step == "size":
        return size_loop(args) if args.loop else size(args)
    if args.step == "datasheet":
        from desgap import datasheet

        try:
            print(f"wrote {datasheet.write(args.out)}")
        except datasheet.DatasheetError as error:
            print(f"desgap datasheet: {error}", file=sys.stderr)
            return 1
        return 0

    try:
        values = design.load(args.design)
        if args.step == "netlist":
            write_netlists(values, Path(args.out))
        elif args.step == "layout":
            write_layouts(values, Path(args.out))
        elif args.step == "rules":
            return check_rules(values, Path(args.gds), Path(args.out))
    except (design.DesignError, kit.KitError, nodeset.NodesetError, spice.SpiceError, ValueError) as error:
        print(f"desgap {args.step}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
