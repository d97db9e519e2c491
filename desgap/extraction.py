import argparse
import sys
from pathlib import Path

from desgap import loop


class ExtractionError(RuntimeError):
    pass


def _net(node):
    """The net of an extracted node: with "rc" parasitics the pieces NET__k belong to NET."""
    return node.split("__", 1)[0]


def shorted(line):
    """True for a subcircuit instance whose terminals are all on one net, such as a drawn dummy."""
    if line[0] not in "Xx":
        return False
    try:
        device = loop.split_device(line)
    except loop.LoopError as error:
        raise ExtractionError(str(error)) from None
    return len({_net(node) for node in device.nodes}) == 1


def drop_shorted(text):
    """The netlist without its shorted instances, and their names.

    LVS drops such devices too. They carry no current and no charge, but the kit's npn13G2 with
    self-heating on has no defined temperature at zero power, so each shorted one drives ngspice
    into gmin stepping.
    """
    try:
        lines = loop.logical_lines(text)
    except loop.LoopError as error:
        raise ExtractionError(str(error)) from None
    kept, dropped = [], []
    for line in lines:
        if shorted(line):
            dropped.append(line.split()[0])
        else:
            kept.append(line)
    if not any(line.lower().startswith(".subckt") for line in kept):
        raise ExtractionError("the netlist has no .subckt")
    return "\n".join(kept) + "\n", dropped


def main(argv=None):
    parser = argparse.ArgumentParser(prog="desgap simulated")
    parser.add_argument("source", help="netlist that `signoff extract` wrote")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        text, dropped = drop_shorted(Path(args.source).read_text())
    except (OSError, ExtractionError) as error:
        print(f"desgap simulated: {error}", file=sys.stderr)
        return 1
    if not dropped:
        print(f"desgap simulated: {args.source} has no shorted device", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"wrote {args.out} without {len(dropped)} shorted devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
