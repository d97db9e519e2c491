import re
import tomllib
from pathlib import Path

from desgap import kit

FOLDER = kit.ROOT / "benches"
CONFIGURATION = kit.ROOT / "signoff" / "bandgap.toml"
BRACES = re.compile(r"\{([^{}]*)\}")
NAME = re.compile(r"[A-Za-z_]\w*")
INCLUDE = re.compile(r"^\.include\s+(\S+)", re.M | re.I)
NODESET = re.compile(r"^\.include\s+\$ROOT/netlist/bandgap\.nodeset\s*$", re.M | re.I)


class BenchError(ValueError):
    pass


def settings():
    """signoff's [spice] table, so that own runs solve as signoff's do."""
    try:
        table = tomllib.loads(CONFIGURATION.read_text())
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{CONFIGURATION}: {error}") from None
    return table.get("spice", {})


def options():
    return settings().get("options", "")


def init():
    return list(settings().get("init", []))


def deck(bench, netlist, corner, temp=None, seed=None, nodeset=None, **parameters):
    """A bench deck made runnable the way signoff runs it: models, seed, temperature, parameters and cells first.

    $ROOT is the project's folder, as signoff reads it, so the benches reach the nodeset beside the schematic.
    A netlist other than the committed one gives its own operating point as `nodeset`, a file that
    takes the place of the committed nodeset.

    `seed` draws one mismatch sample from the kit's mismatch sections. Every name that the bench
    uses inside braces must be given, vdd by the corner and the rest in `parameters`, or the deck
    is refused.
    """
    path = FOLDER / f"{bench}.sp"
    if not path.is_file():
        raise BenchError(f"{path}: no such bench")
    title, _, body = path.read_text().partition("\n")
    if nodeset is not None:
        body, count = NODESET.subn(lambda _: f".include {Path(nodeset).resolve()}", body)
        if count != 1:
            raise BenchError(f"{path}: {count} includes of the committed nodeset, so none can be replaced")
    body = body.replace("$ROOT", str(kit.ROOT))
    for included in INCLUDE.findall(body):
        if not Path(included).is_file():
            raise BenchError(f"{path}: the included file {included} does not exist")
    values = {"vdd": corner.vdd, **parameters}
    for expression in BRACES.findall(body):
        for name in NAME.findall(expression):
            if name not in values:
                raise BenchError(f"{path}: no value for {name} in {{{expression}}}")
    header = corner.model_lines(mismatch=seed is not None)
    header += [f".option seed={seed or 1} {options()}".rstrip(), f".temp {corner.temp if temp is None else temp}"]
    header += [f".param {name}={value}" for name, value in values.items()]
    return "\n".join([title, *header, netlist.rstrip(), body])


def command_deck(bench, header, netlist, nodeset=None):
    """A deck bench as a signoff command runs it: signoff's header and cells, then the bench, with
    `nodeset` in place of the committed nodeset where it is given."""
    path = FOLDER / f"{bench}.sp"
    if not path.is_file():
        raise BenchError(f"{path}: no such bench")
    title, _, body = path.read_text().partition("\n")
    if nodeset is not None:
        body, count = NODESET.subn(lambda _: f".include {Path(nodeset).resolve()}", body)
        if count != 1:
            raise BenchError(f"{path}: {count} includes of the committed nodeset, so none can be replaced")
    body = body.replace("$ROOT", str(kit.ROOT))
    return "\n".join([title, f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}", body])


def main(argv=None):
    """Run a deck bench for signoff as a command, away from 27 C from the operating point carried to
    its temperature, and print its figures."""
    import argparse
    import os
    import sys

    from desgap import carry, nodeset, spice

    parser = argparse.ArgumentParser(prog="desgap bench", description="a deck bench run for signoff")
    parser.add_argument("bench")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    for name in ("netlist", "header", "dir"):
        if not getattr(args, name):
            print(f"desgap bench: no --{name} and no SIGNOFF_{name.upper()}", file=sys.stderr)
            return 2
    try:
        start = nodeset.for_netlist(Path(args.netlist).read_text(), args.dir)
        deck = command_deck(args.bench, args.header, args.netlist, start)
        temp = carry.temperature(Path(args.header).read_text())
        simulator = spice.Simulator(args.dir, jobs=1, runs=3)
        result = carry.run(simulator, args.bench, deck, start, temp=temp)
    except (OSError, BenchError, spice.SpiceError, nodeset.NodesetError) as error:
        print(f"desgap bench: {error}", file=sys.stderr)
        return 1
    if result.folder.name.endswith("_carried"):
        print(f"note: solved from the operating point carried from {carry.NODESET_TEMP:g} C to {temp:g} C")
    for name, value in result.figures.items():
        print(f"{name} = {value:.6g}")
    return 0
