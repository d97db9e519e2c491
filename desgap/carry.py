import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from desgap import spice

# The committed nodeset is the operating point at 27 C. Away from 27 C, on the schematic whose cells
# are drawn, ngspice's gmin stepping failed from it at -40 C at five of the eight corners and ran on
# without end at some corners at 125 C. A run away from 27 C therefore starts from every node of
# the operating point at its own temperature, carried from 27 C by a temperature sweep in equal steps
# of at most STEP, from which the first Newton iteration converges without gmin stepping.
NODESET_TEMP = 27.0
STEP = 5.0
TABLE = "carried.txt"
FILE = "carried.nodeset"
CONTROL = re.compile(r"^\.control\b.*?^\.endc\b[^\n]*\n?", re.M | re.S | re.I)
END = re.compile(r"^\.end\s*$", re.M | re.I)
TEMP = re.compile(r"^\s*\.temp\s+(\S+)\s*$", re.M | re.I)


class CarryError(spice.SpiceError):
    pass


def temperature(text):
    """The one .temp of a deck or header."""
    found = TEMP.findall(text)
    if len(found) != 1:
        raise CarryError(f"{len(found)} .temp lines, not one")
    try:
        return spice.parse_number(found[0])
    except ValueError:
        raise CarryError(f".temp {found[0]} is not a number") from None


def sweep_deck(deck, temp):
    """The deck's circuit swept in temperature from 27 C to `temp`, every node written; its own
    control block and .end are dropped."""
    body, count = CONTROL.subn("", deck)
    if count != 1:
        raise CarryError(f"{count} control blocks in the deck, not one")
    body = END.sub("", body).rstrip()
    steps = max(1, math.ceil(abs(temp - NODESET_TEMP) / STEP - 1e-9))
    step = (temp - NODESET_TEMP) / steps

    # the stop lies a thousandth of a step past the last point, which rounding could otherwise drop
    stop = temp + step / 1000
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               f"dc temp {NODESET_TEMP:g} {stop:.10g} {step:.10g}", f"wrdata {TABLE} all", ".endc", ".end"]
    return "\n".join([body, *control]) + "\n"


def read_last(path, temp):
    """The sweep's last row, which must be at `temp`, as {node: volts}."""
    if not path.is_file():
        raise CarryError(f"{path}: the temperature sweep wrote nothing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise CarryError(f"{path}: no rows under the names")
    names, last = rows[0], rows[-1]
    if len(last) != len(names):
        raise CarryError(f"{path}: {len(last)} values under {len(names)} names")
    try:
        values = [spice.parse_number(word) for word in last]
    except ValueError as error:
        raise CarryError(f"{path}: {error}") from None
    if abs(values[0] - temp) > 1e-3:
        raise CarryError(f"{path}: the sweep ended at {values[0]:g} C, not {temp:g} C")
    return {name.lower(): value for name, value in zip(names[1:], values[1:])}


def node_voltages(found, sources):
    """The node voltages of a written table, without branch currents, device states and the nodes
    that a source drives."""
    nodes = {name: value for name, value in found.items() if "#" not in name and name not in sources}
    if not nodes:
        raise CarryError("the temperature sweep wrote no node voltages")
    return nodes


def carried(simulator, name, deck, temp, sources=("vdd",)):
    """Every node of the deck's circuit at `temp` as a nodeset file beside the sweep that found it."""
    result = simulator.run(name, sweep_deck(deck, temp))
    nodes = node_voltages(read_last(result.folder / TABLE, temp), sources)
    path = result.folder / FILE
    path.write_text("".join(f".nodeset v({node})={value:.9g}\n" for node, value in nodes.items()))
    return path


def run(simulator, name, deck, nodeset_file, expect=(), temp=None):
    """Run a deck that includes `nodeset_file`, the operating point at 27 C. Away from 27 C (the
    deck's .temp unless given) the run starts from the point carried to its temperature instead."""
    temp = temperature(deck) if temp is None else temp
    if nodeset_file is None or abs(temp - NODESET_TEMP) < 1e-9:
        return simulator.run(name, deck, expect)
    include = f".include {Path(nodeset_file).resolve()}"
    if deck.count(include) != 1:
        raise CarryError(f"{name}: the deck does not include {nodeset_file} once")
    path = carried(simulator, f"{name}_sweep", deck, temp)
    return simulator.run(f"{name}_carried", deck.replace(include, f".include {path}"), expect)


def run_all(simulator, decks, nodeset_file):
    """Run {name: deck} in parallel as `run` does, each deck that includes `nodeset_file` carried away
    from 27 C and the others, such as the startup bench, which starts from 0 V, run as they are."""
    held = Path(nodeset_file).resolve()
    with ThreadPoolExecutor(max_workers=simulator.jobs) as pool:
        futures = {name: pool.submit(run, simulator, name, deck, held if f".include {held}" in deck else None)
                   for name, deck in decks.items()}
        return {name: future.result() for name, future in futures.items()}
