import argparse
import cmath
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from desgap import benches, carry, kit, nodeset, spice

NET = "pg"
PIECE = re.compile(r"^pg__\w+$")
DUT = nodeset.DUT
BROKEN = "pg_loop"
PMOS_MODELS = {kit.PMOS.lower(), "sg13_lv_pmos"}
GROUND = {"0", "gnd"}
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2, "e": 4, "g": 4, "m": 4, "j": 3}
POINTS_PER_DECADE = 40
START_HZ = 1.0
STOP_HZ = 1e9
TABLE = "loop.txt"
BREAK_TABLE = "break.txt"
# The plain break keeps the loop closed at DC through this inductor and drives the gates through the
# capacitor, both far outside the loop's frequencies.
BREAK_HENRY = 1e9
BREAK_FARAD = 1.0


class LoopError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    nodes: list
    rest: list

    @property
    def model(self):
        return self.rest[0].lower() if self.kind in "xmq" and self.rest else ""

    def line(self):
        return " ".join([self.name, *self.nodes, *self.rest])


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s;|\s\$\s", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise LoopError(f"a continuation line with nothing to continue: {raw.strip()!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def split_device(line):
    words = line.split()
    name = words[0]
    kind = name[0].lower()
    positional = [w for w in words[1:] if "=" not in w]
    params = [w for w in words[1:] if "=" in w]
    if kind in "xq":
        if len(positional) < 2:
            raise LoopError(f"{line!r}: an instance needs nodes and a model")
        return Device(name, kind, positional[:-1], [positional[-1], *params])
    count = NODE_COUNTS.get(kind)
    if count is None:
        raise LoopError(f"{line!r}: unknown element type {name[0]!r}")
    if len(positional) < count:
        raise LoopError(f"{line!r}: {count} nodes expected")
    return Device(name, kind, positional[:count], positional[count:] + params)


def parse(text):
    """Subcircuits by lower-case name, each as (ports, devices)."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise LoopError(f".subckt {words[1]} opens inside .subckt {current[0]}")
            ports = [w for w in words[2:] if "=" not in w]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise LoopError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif keyword.startswith("."):
            if current is not None:
                raise LoopError(f"{line!r} inside .subckt {current[0]} can't be flattened")
        elif current is not None:
            current[2].append(split_device(line))
    if current is not None:
        raise LoopError(f".subckt {current[0]} has no .ends")
    return subcircuits


def flatten(text, cell, prefix=DUT):
    """The devices of `cell` with every own subcircuit expanded, and its ports.

    Inner nets are named as ngspice names them below an instance `prefix` (xdut.xamp.d1), so that the
    block's nodeset applies. Nets are lower case, as ngspice reads them.
    """
    subcircuits = parse(text)
    if cell.lower() not in subcircuits:
        raise LoopError(f"no .subckt {cell} in the netlist")
    ports, _ = subcircuits[cell.lower()]
    devices = []

    def expand(name, mapping, path, depth):
        if depth > 20:
            raise LoopError(f"subcircuits nest deeper than 20 below {cell}")
        for device in subcircuits[name][1]:
            nodes = [mapping.get(n.lower()) or inner(n, path) for n in device.nodes]
            if device.kind == "x" and device.model in subcircuits:
                inner_ports = subcircuits[device.model][0]
                if len(inner_ports) != len(nodes):
                    raise LoopError(f"{device.name}: {len(nodes)} nodes for the {len(inner_ports)} ports of {device.model}")
                expand(device.model, dict(zip((p.lower() for p in inner_ports), nodes)),
                       f"{path}.{device.name.lower()}", depth + 1)
            else:
                tail = path.split(".", 1)[1] if "." in path else ""
                label = device.name + ("_" + tail.replace(".", "_") if tail else "")
                devices.append(Device(label, device.kind, nodes, list(device.rest)))

    def inner(net, path):
        net = net.lower()
        return net if net in GROUND else f"{path}.{net}"

    expand(cell.lower(), {p.lower(): f"{prefix}.{p.lower()}" for p in ports}, prefix, 0)
    return devices, [p.lower() for p in ports]


def is_loop_net(net, prefix=DUT):
    name = net[len(prefix) + 1:] if net.startswith(prefix + ".") else None
    return name is not None and (name == NET or bool(PIECE.match(name)))


def break_loop(devices, prefix=DUT):
    """Move the gates on pg of every PMOS that has neither diffusion on pg to a new node.

    Returns the devices, the node that drives the loop (pg) and the new node of the moved gates.
    A device with either diffusion on pg is the diode MR or a start-up switch and stays, whichever
    way round extraction lists its drain and source.
    """
    nets = {n for d in devices for n in d.nodes if is_loop_net(n, prefix)}
    if not nets:
        raise LoopError(f"the net {NET} is not in the netlist")
    driver = f"{prefix}.{NET}" if f"{prefix}.{NET}" in nets else sorted(nets)[0]
    moved = []
    kept = []
    result = []
    for device in devices:
        pmos = device.kind in "xm" and device.model in PMOS_MODELS and len(device.nodes) == 4
        if pmos and is_loop_net(device.nodes[1], prefix):
            drain, _, source, _ = device.nodes
            if is_loop_net(drain, prefix) or is_loop_net(source, prefix):
                kept.append(device.name)
            else:
                device = Device(device.name, device.kind, [drain, f"{prefix}.{BROKEN}", source, device.nodes[3]],
                                device.rest)
                moved.append(device.name)
        result.append(device)
    if not moved:
        raise LoopError(f"no PMOS gate on {NET} outside the devices with a diffusion on it ({', '.join(kept) or 'none'})")
    return result, driver, f"{prefix}.{BROKEN}", moved, kept


def outside(net, prefix=DUT):
    """The bench's name of a net: the cell's ports join vdd, ground and vref, other nets keep their names."""
    return {f"{prefix}.vdd": "vdd", f"{prefix}.vss": "0", f"{prefix}.vref": "vref"}.get(net, net)


def outside_lines(devices, ports, prefix=DUT):
    """Device lines with the cell's ports joined to the bench's vdd, ground and vref."""
    if {"vdd", "vss", "vref"} - set(ports):
        raise LoopError(f"the cell's ports are {' '.join(ports)}, not VDD VSS VREF")
    return [Device(d.name, d.kind, [outside(n, prefix) for n in d.nodes], d.rest).line() for d in devices]


def bench_lines(devices, ports, prefix=DUT):
    """The flat block between vdd, ground and vref, with its load on vref."""
    return outside_lines(devices, ports, prefix) + ["VDD vdd 0 {vdd}", "CL vref 0 {cload}"]


def replicas(devices, moved, driver, prefix=DUT):
    """A copy of each moved device with its gate on the driven side and its drain and source held by followers.

    The copies load pg as the moved gates did, which a plain break would otherwise leave off. Each
    copy's drain and source follow the original's through unity voltage sources, so it sees the same
    bias and swing and takes no current from the block, also inside a stack of devices in series.
    """
    copies = []
    followers = []
    for device in devices:
        if device.name not in moved:
            continue
        drain, _, source, bulk = device.nodes
        copy = f"{prefix}.replica_{device.name.lower()}"
        copies.append(Device(f"{device.name}_replica", device.kind, [f"{copy}_d", driver, f"{copy}_s", bulk],
                             device.rest))
        followers += [(f"{copy}_d", drain), (f"{copy}_s", source)]
    return copies, followers


def probe_deck(header, lines, driver, gates, nodeset_file=None):
    """Tian's probe: a series voltage source and a shunt current source at the break, one AC run each."""
    body = [
        "bandgap loop gain by Tian's probe",
        f".include {Path(header).resolve()}",
        *lines,
        f"Vloop {gates} {driver} dc 0 ac 0",
        f"Iloop 0 {driver} dc 0 ac 0",
    ]
    if nodeset_file:
        body.append(f".include {Path(nodeset_file).resolve()}")
    sweep = f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}"
    body += [
        ".control",
        "set wr_singlescale",
        "alter @vloop[acmag]=1",
        sweep,
        "let va = v(" + driver + ")",
        "let vb = v(" + gates + ")",
        "let iv = i(vloop)",
        "alter @vloop[acmag]=0",
        "alter @iloop[acmag]=1",
        sweep,
        "let vc = v(" + driver + ")",
        "let ic = i(vloop)",
        f"wrdata {TABLE} ac1.va ac1.vb ac1.iv vc ic",
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


def break_deck(header, lines, driver, gates, nodeset_file=None, followers=()):
    """The loop opened for AC by a large inductor, with the moved gates driven through a large capacitor."""
    body = [
        "bandgap loop gain by a plain break",
        f".include {Path(header).resolve()}",
        *lines,
        *(f"Efollow{i} {copy} 0 {drain} 0 1" for i, (copy, drain) in enumerate(followers)),
        f"Lbreak {driver} {gates} {BREAK_HENRY:g}",
        f"Cbreak {gates} drive {BREAK_FARAD:g}",
        "Vdrive drive 0 dc 0 ac 1",
    ]
    if nodeset_file:
        body.append(f".include {Path(nodeset_file).resolve()}")
    body += [
        ".control",
        "set wr_singlescale",
        f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        f"let t = -v({driver}) / v({gates})",
        f"wrdata {BREAK_TABLE} t",
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


def tian(va, vb, iv, vc, ic):
    """The loop gain from the two injections, positive for negative feedback.

    The voltage run gives Tv = -va / vb across the series source. The current run injects 1 A into
    the driven side, of which ic flows on through the source into the gates, so Ti = -(ic + 1) / ic.
    T = (Tv Ti - 1) / (Tv + Ti + 2) is Middlebrook's combination of the two.
    """
    tv = -va / vb
    ti = -(ic + 1) / ic
    return (tv * ti - 1) / (tv + ti + 2)


def read_probe(path):
    rows = spice.parse_table(path, 11)
    return [(row[0], tian(complex(row[1], row[2]), complex(row[3], row[4]), complex(row[5], row[6]),
                          complex(row[7], row[8]), complex(row[9], row[10]))) for row in rows]


def read_break(path):
    return [(row[0], complex(row[1], row[2])) for row in spice.parse_table(path, 3)]


@dataclass
class Margins:
    pm_deg: float
    gm_db: float
    ugf_hz: float
    dc_db: float
    negative: bool
    phase_crossing: bool


def _crossing(f1, f2, y1, y2, level):
    share = (level - y1) / (y2 - y1)
    return math.exp(math.log(f1) + share * (math.log(f2) - math.log(f1))), share


def margins(points):
    """Phase margin, gain margin and crossover of a loop gain given as (Hz, complex T), rising in Hz.

    The phase is unwrapped from the lowest frequency. Where |T| falls through 1 more than once, the
    least margin of all the crossings is the phase margin and the first crossing is the unity-gain
    frequency. Where the phase never reaches -180 degrees, the gain margin is the one at the highest
    frequency, a lower bound, and phase_crossing is False.
    """
    if len(points) < 2:
        raise LoopError("fewer than two frequencies in the loop gain")
    if any(not (b[0] > a[0]) for a, b in zip(points, points[1:])):
        raise LoopError("the loop gain's frequencies do not rise")
    if any(not (math.isfinite(t.real) and math.isfinite(t.imag)) or t == 0 for _, t in points):
        raise LoopError("the loop gain holds a value that is zero or not finite")
    first = points[0][1]
    negative = first.real > 0
    phases = []
    for _, t in points:
        angle = math.degrees(cmath.phase(t))
        if phases:
            angle += 360 * round((phases[-1] - angle) / 360)
        phases.append(angle)
    gains = [20 * math.log10(abs(t)) for _, t in points]
    if gains[0] <= 0:
        raise LoopError(f"the loop gain is {gains[0]:.1f} dB at {points[0][0]:g} Hz, below unity")
    crossings = []
    for i in range(len(points) - 1):
        if gains[i] >= 0 > gains[i + 1]:
            f, share = _crossing(points[i][0], points[i + 1][0], gains[i], gains[i + 1], 0.0)
            crossings.append((f, 180 + phases[i] + share * (phases[i + 1] - phases[i])))
    if not crossings:
        raise LoopError(f"the loop gain stays above unity up to {points[-1][0]:g} Hz")
    pm = min(c[1] for c in crossings)
    gm = None
    for i in range(len(points) - 1):
        if phases[i] > -180 >= phases[i + 1]:
            _, share = _crossing(points[i][0], points[i + 1][0], phases[i], phases[i + 1], -180.0)
            gm = -(gains[i] + share * (gains[i + 1] - gains[i]))
            break
    crossing = gm is not None
    if gm is None:
        gm = -gains[-1]
    return Margins(pm, gm, crossings[0][0], gains[0], negative, crossing)


def write_header(corner, temp, cload, path):
    """A header as signoff writes one for a command bench: models, options, temperature and parameters."""
    lines = [f"* {corner.name} cload={cload} temp={temp:g}", *corner.model_lines(),
             f".option seed=1 {benches.options()}".rstrip(), f".temp {temp:g}", f".param vdd={corner.vdd}",
             f".param cload={cload}"]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path).resolve()


def probe(netlist_text, header, folder, cell="bandgap", nodeset_file=None, plain=False):
    """Run the probe (or the plain break) on a block netlist with a signoff header; returns Margins and the points."""
    devices, ports = flatten(netlist_text, cell)
    devices, driver, gates, moved, kept = break_loop(devices)
    lines = bench_lines(devices, ports)
    simulator = spice.Simulator(folder, jobs=1, runs=3)
    temp = carry.temperature(Path(header).read_text())
    if plain:
        copies, followers = replicas(devices, moved, driver)
        lines += outside_lines(copies, ports)
        followers = [(copy, outside(net)) for copy, net in followers]
        deck = break_deck(header, lines, driver, gates, nodeset_file, followers)
        result = carry.run(simulator, "break", deck, nodeset_file, temp=temp)
        points = read_break(result.folder / BREAK_TABLE)
    else:
        deck = probe_deck(header, lines, driver, gates, nodeset_file)
        result = carry.run(simulator, "probe", deck, nodeset_file, temp=temp)
        points = read_probe(result.folder / TABLE)
    return margins(points), points, moved, kept


def bode(points, per_decade=1):
    """|T| in dB and its unwrapped phase at each whole decade (per_decade points a decade)."""
    rows = []
    phase = None
    step = 10 ** (1 / per_decade)
    target = points[0][0]
    for f, t in points:
        angle = math.degrees(cmath.phase(t))
        if phase is not None:
            angle += 360 * round((phase - angle) / 360)
        phase = angle
        if f >= target * (1 - 1e-6):
            rows.append((f, 20 * math.log10(abs(t)), angle))
            target *= step
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="desgap stb", description="loop gain of the block, broken at pg")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cell", default="bandgap")
    parser.add_argument("--nodeset", default=str(nodeset.COMMITTED))
    parser.add_argument("--plain", action="store_true", help="a plain break instead of Tian's probe")
    args = parser.parse_args(argv)
    for name in ("netlist", "header", "dir"):
        if not getattr(args, name):
            print(f"desgap stb: no --{name} and no SIGNOFF_{name.upper()}", file=sys.stderr)
            return 2
    try:
        text = Path(args.netlist).read_text()
        nodeset_file = None
        if args.nodeset and Path(args.nodeset).is_file():
            nodeset_file = nodeset.for_netlist(text, args.dir, args.nodeset)
        found, points, moved, kept = probe(text, args.header, args.dir, args.cell, nodeset_file, args.plain)
    except (OSError, LoopError, spice.SpiceError, kit.KitError, nodeset.NodesetError) as error:
        print(f"desgap stb: {error}", file=sys.stderr)
        return 1
    print(f"loop broken at {NET}: {len(moved)} gates moved ({' '.join(moved)}), kept {' '.join(kept) or 'none'}")
    table = Path(args.dir) / "bode.txt"
    table.write_text("".join(f"{f:.6g} {g:.3f} {p:.2f}\n" for f, g, p in bode(points, 4)))
    if not found.negative:
        print(f"desgap stb: the loop is positive at DC ({found.dc_db:.1f} dB)", file=sys.stderr)
        return 1
    print(f"loop sign: negative feedback at DC, {found.dc_db:.1f} dB")
    if not found.phase_crossing:
        print(f"note: the phase stays above -180 degrees up to {STOP_HZ:g} Hz, so gm_db is a lower bound")
    print(f"pm_deg = {found.pm_deg:.2f}")
    print(f"gm_db = {found.gm_db:.2f}")
    print(f"ugf_hz = {found.ugf_hz:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
