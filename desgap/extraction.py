import argparse
import sys
from pathlib import Path


class ExtractionError(RuntimeError):
    pass


def _net(node):
    """The net of an extracted node: with "rc" parasitics the pieces NET__k belong to NET."""
    return node.split("__", 1)[0]


def statements(text):
    """The netlist's statements with their continuation lines joined, each with its first line number."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not found:
                raise ExtractionError(f"line {number} continues nothing")
            found[-1] = (found[-1][0], found[-1][1] + " " + line[1:].strip())
        else:
            found.append((number, line))
    return found


def shorted(statement):
    """True for a subcircuit instance whose terminals are all on one net, such as a drawn dummy."""
    words = statement.split()
    if not words or words[0][0] not in "Xx":
        return False
    terminals = [w for w in words[1:] if "=" not in w][:-1]
    if not terminals:
        raise ExtractionError(f"instance {words[0]} has no terminals")
    return len({_net(node) for node in terminals}) == 1


def drop_shorted(text):
    """The netlist without its shorted instances, and their names.

    LVS drops such devices too. They carry no current and no charge, but the kit's npn13G2 with
    self-heating on has no defined temperature at zero power, so each shorted one drives ngspice
    into gmin stepping.
    """
    kept, dropped = [], []
    for _, statement in statements(text):
        if shorted(statement):
            dropped.append(statement.split()[0])
        else:
            kept.append(statement)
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
