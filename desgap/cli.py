import argparse
import json
import sys
from pathlib import Path

from desgap import design, gmid, kit, netlist, nodeset, spice
from desgap.layout import devices, npn_array, resistor_array
from desgap.rules import guard_ring

GENERATOR = "desgap netlist"

# tap type and supply of each cell's guard ring
RINGS = {"bg_npn": ("p", "VSS"), "bg_res": ("p", "VSS")}


def cells(values):
    """The array cells of the block: name, netlist writer and layout drawer."""
    command = f"`{GENERATOR}` from designs/bandgap.json"
    npn_plan = npn_array.plan(values["units"])
    resistor_plan = resistor_array.plan(values["r1_ohm"], values["ratio"])
    return {
        "bg_npn": (
            lambda: npn_array.netlist(npn_plan, command),
            lambda layout: npn_array.draw(layout, npn_plan)[0],
        ),
        "bg_res": (
            lambda: resistor_array.netlist(resistor_plan, command),
            lambda layout: resistor_array.draw(layout, resistor_plan)[0],
        ),
    }


def write_netlists(values, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name, (text, _) in cells(values).items():
        (folder / f"{name}.spice").write_text(text())
        print(f"wrote {folder / name}.spice")
    text = netlist.block(values, f"`{GENERATOR}` from designs/bandgap.json")
    (folder / "bandgap.spice").write_text(text)
    print(f"wrote {folder / 'bandgap'}.spice")
    print(f"wrote {nodeset.write(text, folder, f'`{GENERATOR}` from designs/bandgap.json')}")


def write_layouts(values, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name, (_, draw) in cells(values).items():
        layout = devices.new_layout()
        cell = draw(layout)
        box = cell.dbbox()
        layout.write(str(folder / f"{name}.gds"))
        print(f"wrote {folder / name}.gds, {box.width():.2f} x {box.height():.2f} um")


def check_rules(values, folder, reports):
    status = 0
    for name in cells(values):
        tap, net = RINGS[name]
        arguments = [str(folder / f"{name}.gds"), f"{name}:{tap}:{net}", "--json", str(reports / f"{name}.rings.json")]
        status = max(status, guard_ring.main(arguments))
    return status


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
    args, rest = parser.parse_known_args(argv)

    if args.step == "stb":
        from desgap import loop

        return loop.main(rest)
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
