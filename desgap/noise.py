import argparse
import json
import math
import os
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from desgap import benches, carry, kit, spice
from desgap.nodeset import COMMITTED

FREQUENCY = 1e4
TOP = "bandgap"
DUT = "xdut"
SPECTRUM = "spectrum.txt"
CLOSURE = 0.01
WORST_TEMP = 125.0
LOADS = ("1p", "10p")
PARTS = ("flicker", "thermal", "shot", "unsplit")

FLICKER_WORDS = ("flicker", "1overf", "1/f")
# PSP 103 (the HV MOS) and HICUM/L2 (npn13G2) name their sources by terminal pair only
SHOT_NAMES = {"ib", "ic", "ibep", "iccp", "ibd", "ibs", "igs", "igd"}
THERMAL_NAMES = {
    "idid",
    "ididedge",
    "igig",
    "rbulk",
    "rdrain",
    "rgate",
    "rjund",
    "rjuns",
    "rsource",
    "rwell",
    "rb",
    "rbi",
    "rbp",
    "rc",
    "rci",
    "re",
    "rs",
}
UNIT = re.compile(r"_\d+$")


class NoiseError(RuntimeError):
    pass


@dataclass
class Element:
    name: str
    power: float
    sources: dict


def kind(source):
    """Flicker, thermal or shot, from the name a model gives its noise source."""
    text = source.lower()
    if any(word in text for word in FLICKER_WORDS):
        return "flicker"
    if "shot" in text or text in SHOT_NAMES:
        return "shot"
    if "thermal" in text or text in THERMAL_NAMES:
        return "thermal"
    raise NoiseError(f"noise source {source!r} is neither flicker, thermal nor shot noise")


def parse_spectrum(text, where):
    """The noise1 vectors printed at one frequency: frequency, output density and each element's sources."""
    values = defaultdict(list)
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.rpartition("=")
        name = name.strip()
        if not equals or not name:
            raise NoiseError(f"{where}:{number}: not a `name = value` line: {line.strip()!r}")
        try:
            density = float(value)
        except ValueError:
            raise NoiseError(f"{where}:{number}: {name} = {value.strip()!r} is not a number") from None
        if not math.isfinite(density) or density < 0:
            raise NoiseError(f"{where}:{number}: {name} = {density} is no noise density")
        if name not in ("frequency", "inoise_spectrum", "onoise_spectrum") and not name.startswith("onoise_"):
            raise NoiseError(f"{where}:{number}: unexpected vector {name}")
        values[name].append(density)

    for name in ("frequency", "onoise_spectrum"):
        if len(values.get(name, ())) != 1:
            raise NoiseError(f"{where}: {len(values.get(name, ()))} values of {name}, expected one")
    frequency = values.pop("frequency")[0]
    if not math.isclose(frequency, FREQUENCY, rel_tol=1e-9):
        raise NoiseError(f"{where}: the spectrum is at {frequency} Hz, not {FREQUENCY:g} Hz")
    total = values.pop("onoise_spectrum")[0]
    values.pop("inoise_spectrum", None)
    if total <= 0:
        raise NoiseError(f"{where}: the output noise is zero")

    # a source is printed as its element's name, an underscore and the source name, which has no dot
    names = set(values)
    owners = {}
    for name in names:
        for index, letter in enumerate(name):
            if letter == "_" and name[:index] in names and "." not in name[index + 1 :]:
                owners[name] = name[:index]
                break
    elements = {}
    for name in sorted(names - set(owners)):
        if len(values[name]) != 1:
            raise NoiseError(f"{where}: {name} printed {len(values[name])} times")
        element = name.removeprefix("onoise_")
        elements[element] = Element(element, values[name][0] ** 2, {})
    # PSP prints two sources named flicker, one of them zero, so the sources of one name add up
    for name, owner in owners.items():
        source = name[len(owner) + 1 :]
        element = elements[owner.removeprefix("onoise_")]
        element.sources[source] = element.sources.get(source, 0.0) + sum(v * v for v in values[name])
    if not elements:
        raise NoiseError(f"{where}: no noise contributions printed")

    for element in elements.values():
        if element.sources and abs(sum(element.sources.values()) - element.power) > CLOSURE * element.power:
            raise NoiseError(f"{where}: the sources of {element.name} do not add up to its total")
    return total, elements


def read_spectrum(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no noise spectrum written")
    return parse_spectrum(path.read_text(), path)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def hierarchy(text):
    """Each subcircuit of the netlist by lower-case name: its name as written and its instances."""
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            current = {}
            cells[words[1].lower()] = (words[1], current)
        elif key == ".ends":
            current = None
        elif current is not None and not key.startswith("."):
            model = ""
            if key.startswith("x"):
                plain = [word for word in words[1:] if "=" not in word]
                model = plain[-1].lower() if plain else ""
            current[key] = (words[0], model)
    if TOP not in cells:
        raise NoiseError(f"the netlist has no subcircuit {TOP}")
    return cells


def locate(element, cells):
    """The instance of the block that an ngspice element belongs to: its path, its name as written and its cell.

    ngspice names an element inside subcircuits as its letter, the instance path and its own name.
    The walk stops at the first instance that is not one of the netlist's own cells, which is a
    kit device such as npn13G2 with its internal elements.
    """
    parts = element.split(".")
    path, leaf = parts[1:-1], parts[-1]
    if len(parts) < 3 or path[0] != DUT:
        raise NoiseError(f"noise source {element} lies outside the block")
    cell = TOP
    for depth, part in enumerate(path[1:], 2):
        name, instances = cells[cell]
        if part not in instances:
            raise NoiseError(f"{element}: no instance {part} in {name}")
        written, model = instances[part]
        if model not in cells:
            return ".".join(path[1:depth]), written, name
        cell = model
    name, instances = cells[cell]
    if leaf not in instances:
        raise NoiseError(f"{element}: no element {leaf} in {name}")
    return ".".join(path[1:] + [leaf]), instances[leaf][0], name


def device_of(written):
    """The design's device of one unit: XMP1_2 is MP1, XQ2_17 is Q2, XMA is MA."""
    name = written[1:] if written[0] in "xX" else written
    return UNIT.sub("", name)


def nv(power):
    return math.sqrt(power) * 1e9


@dataclass
class Instance:
    name: str
    device: str
    cell: str
    power: float = 0.0
    parts: dict = field(default_factory=lambda: dict.fromkeys(PARTS, 0.0))
    sources: dict = field(default_factory=dict)


def contributions(elements, cells):
    """The contribution of each instance of the block, as power at vref with its flicker, thermal and shot parts.

    An element that reports no sources of its own counts as unsplit.
    """
    instances = {}
    for element in elements.values():
        path, written, cell = locate(element.name, cells)
        instance = instances.setdefault(path, Instance(path, device_of(written), cell))
        instance.power += element.power
        if not element.sources:
            instance.parts["unsplit"] += element.power
        leaf = element.name.split(".")[-1]
        for source, power in element.sources.items():
            instance.parts[kind(source)] += power
            key = f"{leaf}_{source}"
            instance.sources[key] = instance.sources.get(key, 0.0) + power
    return list(instances.values())


def entry(name, device, cell, power, parts, total):
    return {
        "name": name,
        "device": device,
        "cell": cell,
        "nv": nv(power),
        "share": power / total,
        **{f"{part}_nv": nv(parts[part]) for part in PARTS},
        "flicker_share": parts["flicker"] / power if power > 0 else 0.0,
    }


def rank(instances, total):
    """Devices by contribution, largest first and by name among equals, and the instances in the same order.

    The units of one device (XMP1_1 and XMP1_2, every XQ2_i) are one entry. The contributions
    must add up to the total output density, since a lost source would rank the rest falsely.
    """
    if not total > 0:
        raise NoiseError("the output noise is zero")
    total_power = total**2
    added = sum(instance.power for instance in instances)
    if abs(added - total_power) > CLOSURE * total_power:
        raise NoiseError(
            f"the contributions add up to {nv(added):.4g} nV/rtHz, not the total {nv(total_power):.4g} nV/rtHz"
        )

    devices = {}
    for instance in instances:
        parent, _, unit = instance.name.rpartition(".")
        name = f"{parent}.{UNIT.sub('', unit)}" if parent else UNIT.sub("", unit)
        device = devices.setdefault(name, Instance(name, instance.device, instance.cell))
        if (device.device, device.cell) != (instance.device, instance.cell):
            raise NoiseError(f"{instance.name} and the other units of {name} name different devices")
        device.power += instance.power
        device.sources[instance.name] = instance.power
        for part in PARTS:
            device.parts[part] += instance.parts[part]

    ranking = []
    for position, device in enumerate(sorted(devices.values(), key=lambda d: (-d.power, d.name)), 1):
        row = entry(device.name, device.device, device.cell, device.power, device.parts, total_power)
        row = {"rank": position, **row, "units": len(device.sources)}
        ranking.append(row)
    rows = []
    for instance in sorted(instances, key=lambda i: (-i.power, i.name)):
        row = entry(instance.name, instance.device, instance.cell, instance.power, instance.parts, total_power)
        row["sources_nv"] = {source: nv(power) for source, power in sorted(instance.sources.items())}
        rows.append(row)
    return ranking, rows, nv(added)


def farads(cload):
    value = spice.parse_number(cload) if isinstance(cload, str) else float(cload)
    if not math.isfinite(value) or value < 0:
        raise NoiseError(f"the load {cload!r} is no capacitance")
    return value


def corner_of(corner):
    if isinstance(corner, kit.Corner):
        return corner
    found = kit.corners()
    if corner not in found:
        raise NoiseError(f"no corner {corner!r}; the table has {', '.join(found)}")
    return found[corner]


def netlist_text(netlist):
    """The netlist itself, or the text of the file it names."""
    if isinstance(netlist, Path) or "\n" not in str(netlist):
        path = Path(netlist)
        if not path.is_file():
            raise NoiseError(f"{path}: no such netlist")
        return path.read_text()
    return netlist


def deck(text, corner, temp, cload, nodeset=None):
    """benches/noise.sp as signoff runs it, also printing every element's contribution at 10 kHz."""
    bench = benches.deck("noise", text, corner, temp=temp, cload=cload, nodeset=nodeset)
    marker = "setplot noise1\n"
    if marker not in bench or f"lin 1 {FREQUENCY:g} {FREQUENCY:g} 1" not in bench.replace("10k", f"{FREQUENCY:g}"):
        raise NoiseError("benches/noise.sp no longer sweeps one point at 10 kHz with element densities")
    return bench.replace(marker, f"{marker}print all > {SPECTRUM}\n", 1)


def run_name(corner, temp, cload):
    return f"{corner.name}_{temp:g}C_{cload}".replace(" ", "")


def report(spectrum, cells, corner, temp, cload):
    total, elements = spectrum
    ranking, instances, added = rank(contributions(elements, cells), total)
    return {
        "corner": corner.name,
        "temp": temp,
        "vdd": corner.vdd,
        "cload": farads(cload),
        "frequency_hz": FREQUENCY,
        "total_nv": nv(total**2),
        "sum_nv": added,
        "devices": ranking,
        "instances": instances,
    }


def analyse(netlist, corner, temp, cload, root="build/bandgap/noise", simulator=None):
    """Output noise at vref at 10 kHz and the ranking of the block's devices that make it.

    Returns the total in nV/rtHz, the devices ranked by contribution (units grouped into the
    design's devices) and every instance, each with its flicker, thermal and shot parts.
    """
    text = netlist_text(netlist)
    corner = corner_of(corner)
    temp = float(temp)
    cells = hierarchy(text)
    simulator = simulator or spice.Simulator(root, jobs=1, runs=2)
    result = carry.run(simulator, run_name(corner, temp, cload), deck(text, corner, temp, cload), COMMITTED)
    return report(read_spectrum(result.folder / SPECTRUM), cells, corner, temp, cload)


def worst(netlist, temp=WORST_TEMP, loads=LOADS, root="build/bandgap/noise", jobs=None, nodeset=None):
    """The ranking of the worst case over every corner of the table and every load, with each case's total.

    `nodeset` is the netlist's own operating point, where the netlist is not the committed one.
    """
    text = netlist_text(netlist)
    cells = hierarchy(text)
    cases = {}
    for corner in kit.corners().values():
        for cload in loads:
            cases[run_name(corner, temp, cload)] = (corner, cload)
    simulator = spice.Simulator(root, jobs=jobs or os.cpu_count(), runs=2 * len(cases))
    decks = {name: deck(text, corner, temp, cload, nodeset) for name, (corner, cload) in cases.items()}
    results = carry.run_all(simulator, decks, nodeset or COMMITTED)
    reports = [
        report(read_spectrum(results[name].folder / SPECTRUM), cells, corner, temp, cload)
        for name, (corner, cload) in cases.items()
    ]
    reports.sort(key=lambda r: (-r["total_nv"], r["corner"], r["cload"]))
    found = dict(reports[0])
    found["cases"] = [{key: r[key] for key in ("corner", "temp", "vdd", "cload", "total_nv")} for r in reports]
    return found


def table(found, count=None):
    rows = found["devices"][:count] if count else found["devices"]
    lines = [
        f"{found['corner']}, {found['temp']:g} C, {found['cload'] * 1e12:g} pF: "
        f"{found['total_nv']:.1f} nV/rtHz at vref at {FREQUENCY:g} Hz",
        f"{'rank':>4}  {'device':<18} {'cell':<11} {'nV/rtHz':>8} {'share':>7} {'flicker':>8}",
    ]
    for row in rows:
        lines.append(
            f"{row['rank']:>4}  {row['name']:<18} {row['cell']:<11} {row['nv']:>8.1f} "
            f"{row['share'] * 100:>6.1f}% {row['flicker_share'] * 100:>7.1f}%"
        )
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="desgap noise", description="the .noise contributor ranking at 10 kHz")
    parser.add_argument("--netlist", default="netlist/bandgap.spice")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=WORST_TEMP)
    parser.add_argument("--cload", default="10p")
    parser.add_argument("--all-corners", action="store_true", help=f"every corner with {' and '.join(LOADS)}")
    parser.add_argument("--out", default="build/bandgap/noise.json")
    parser.add_argument("--runs", default="build/bandgap/noise", help="folder of the ngspice runs")
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--top", type=int, default=20, help="devices shown in the table")
    args = parser.parse_args(argv)

    try:
        if args.all_corners:
            found = worst(args.netlist, args.temp, LOADS, args.runs, args.jobs)
        else:
            found = analyse(args.netlist, args.corner, args.temp, args.cload, args.runs)
    except (NoiseError, spice.SpiceError, kit.KitError, ValueError) as error:
        print(f"desgap noise: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(found, indent=1) + "\n")
    if args.all_corners:
        for case in found["cases"]:
            load = case["cload"] * 1e12
            print(f"{case['corner']:<12} {case['temp']:g} C {load:>4g} pF {case['total_nv']:8.1f} nV/rtHz")
        print(f"worst case: {found['corner']} with {found['cload'] * 1e12:g} pF")
    print(table(found, args.top))
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
