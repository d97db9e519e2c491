import math
import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from desgap.layout import layers as L
from desgap.netlist import MOS_MODELS

THICK_GATE_OX = (44, 0)
RES = (24, 0)
POLY_RES = (128, 0)
KINDS = {model: kind for kind, model in MOS_MODELS.items()}
SKIPPED_MODELS = ("cap_cmim", "rppd")
PARAMETERS = ("w", "l", "ng", "m")

WIDTH_TOLERANCE = 0.005
LENGTH_DIGITS = 3
SUFFIXES = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3, "k": 1e9}


class ReadbackError(ValueError):
    pass


@dataclass(frozen=True)
class Mos:
    """One gate finger read from a layout; lengths in um, `centre` the middle of its gate area."""

    kind: str
    w: float
    l: float
    drain: str
    gate: str
    source: str
    bulk: str
    centre: tuple

    def key(self):
        return _key(self.kind, self.drain, self.gate, self.source, self.bulk)


@dataclass(frozen=True)
class Instance:
    """One MOS instance of a schematic subcircuit; `w` is the total over its `ng` fingers."""

    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    ng: int

    def key(self):
        return _key(self.kind, self.drain, self.gate, self.source, self.bulk)


def _key(kind, drain, gate, source, bulk):
    # drain and source swap freely, so the key keeps them in sorted order
    return (kind, *sorted((drain, source)), gate, bulk)


def _describe(key):
    kind, first, second, gate, bulk = key
    return f"{kind} {first}/{second} gate {gate} bulk {bulk}"


def _net_name(net):
    if net is None:
        return "(open)"
    return net.name or net.expanded_name()


def _terminal(device, name):
    return _net_name(device.net_for_terminal(device.device_class().terminal_id(name)))


def read_cell(cell):
    """Every MOS gate finger of `cell` as extracted by KLayout, with label-named terminal nets."""
    layout = cell.layout()

    # a flat extraction, so that labels inside subcells name the nets without a subcircuit prefix
    l2n = db.LayoutToNetlist(cell.name, layout.dbu)

    def shapes(spec, kind):
        index = layout.find_layer(*spec)
        return kind() if index is None else kind(cell.begin_shapes_rec(index))

    def drawn(spec, name):
        region = shapes(spec, db.Region)
        l2n.register(region, name)
        return region

    activ = drawn(L.ACTIV, "activ")

    # a resistor body is no conductor, as in the kit's deck
    poly = shapes(L.GATPOLY, db.Region) - shapes(RES, db.Region) - shapes(POLY_RES, db.Region)
    l2n.register(poly, "poly")

    contact = drawn(L.CONT, "contact")
    psd = drawn(L.PSD, "psd")
    nwell = drawn(L.NWELL, "nwell")
    thick = drawn(THICK_GATE_OX, "thick_gate_ox")
    metals = [drawn(L.METAL1, "metal1"), drawn(L.METAL2, "metal2"), drawn(L.METAL3, "metal3")]
    vias = [drawn(L.VIA1, "via1"), drawn(L.VIA2, "via2")]
    labels = []
    for i, spec in enumerate((L.METAL1_LABEL, L.METAL2_LABEL, L.METAL3_LABEL)):
        labels.append(shapes(spec, db.Texts))
        l2n.register(labels[-1], f"label{i + 1}")

    # the substrate is the cell's extent outside the NWell, as the kit's deck takes it
    pwell = db.Region(cell.bbox().enlarged(1000, 1000)) - nwell
    pactiv = activ & psd
    nactiv = activ - psd
    pgate = pactiv & poly & nwell & thick
    ngate = (nactiv & poly & thick) - nwell
    psd_fet = (pactiv & nwell).interacting(pgate) - pgate
    nsd_fet = (nactiv - nwell).interacting(ngate) - ngate
    ntap = (nactiv & nwell) - poly
    ptap = (pactiv - nwell) - poly

    # poly over Activ that neither class takes would otherwise drop out of the comparison unseen
    stray = (activ & poly) - pgate - ngate
    if not stray.is_empty():
        places = ", ".join(f"({box.center().x:g}, {box.center().y:g})"
                           for box in (polygon.bbox().to_dtype(layout.dbu) for polygon in stray.each_merged()))
        raise ReadbackError(f"{cell.name}: gate area that is no HV PMOS or NMOS at {places}")

    for region, name in (
        (pwell, "pwell"), (pgate, "pgate"), (ngate, "ngate"), (psd_fet, "psd_fet"), (nsd_fet, "nsd_fet"),
        (ntap, "ntap"), (ptap, "ptap"),
    ):
        l2n.register(region, name)

    pmos = db.DeviceExtractorMOS4Transistor(MOS_MODELS["pmos"])
    nmos = db.DeviceExtractorMOS4Transistor(MOS_MODELS["nmos"])
    l2n.extract_devices(pmos, {"SD": psd_fet, "G": pgate, "tG": poly, "W": nwell})
    l2n.extract_devices(nmos, {"SD": nsd_fet, "G": ngate, "tG": poly, "W": pwell})

    # connectivity from diffusion and poly up to Metal3
    for region in (poly, contact, nwell, pwell, psd_fet, nsd_fet, ntap, ptap, *metals, *vias):
        l2n.connect(region)
    l2n.connect(nwell, ntap)
    l2n.connect(pwell, ptap)
    for region in (ntap, ptap, psd_fet, nsd_fet, poly):
        l2n.connect(region, contact)
    l2n.connect(contact, metals[0])
    for i, via in enumerate(vias):
        l2n.connect(metals[i], via)
        l2n.connect(via, metals[i + 1])
    for metal, text in zip(metals, labels):
        l2n.connect(metal, text)
    l2n.extract_netlist()

    top = l2n.netlist().circuit_by_name(cell.name)
    if top is None:
        raise ReadbackError(f"{cell.name}: the extraction gave no circuit for the cell")

    # a label on two unconnected nets would make an open look like one net
    pieces = defaultdict(int)
    for net in top.each_net():
        for name in filter(None, (net.name or "").split(",")):
            pieces[name] += 1
    split = sorted(name for name, count in pieces.items() if count > 1)
    if split:
        raise ReadbackError(f"{cell.name}: labels on unconnected metal: {', '.join(split)}")

    devices = []
    for device in top.each_device():
        centre = device.trans.disp
        devices.append(Mos(
            KINDS[device.device_class().name],
            round(device.parameter("W"), 6),
            round(device.parameter("L"), 6),
            _terminal(device, "D"),
            _terminal(device, "G"),
            _terminal(device, "S"),
            _terminal(device, "B"),
            (round(centre.x, 6), round(centre.y, 6)),
        ))
    devices.sort(key=lambda d: (d.centre[0], d.centre[1], d.kind))
    return devices


def read_gds(path, name):
    path = Path(path)
    if not path.is_file():
        raise ReadbackError(f"{path}: no such layout file")
    layout = db.Layout()
    layout.read(str(path))
    if not layout.has_cell(name):
        raise ReadbackError(f"{path}: no cell {name}")
    return read_cell(layout.cell(name))


def _microns(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?m?", text.strip(), re.I)
    if match is None:
        raise ReadbackError(f"{where}: {text!r} is not a length")
    number, suffix = match.groups()
    if suffix is None:
        return float(number) * 1e6
    if suffix.lower() == "meg":
        return float(number) * 1e12
    return float(number) * SUFFIXES[suffix.lower()]


def _lines(path):
    """The file's lines with continuation lines joined, each with the number of its first line."""
    joined = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not joined:
                raise ReadbackError(f"{path}:{number}: a continuation line with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
        else:
            joined.append((number, stripped))
    return joined


def _instance(words, where):
    positional = [word for word in words[1:] if "=" not in word]
    if not positional:
        raise ReadbackError(f"{where}: an instance without a model")
    model = positional[-1]
    nets = positional[:-1]
    if model in SKIPPED_MODELS:
        return None
    if model not in KINDS:
        raise ReadbackError(f"{where}: unknown model {model!r}")
    if len(nets) != 4:
        raise ReadbackError(f"{where}: {model} takes four nets, the line has {len(nets)}")
    params = {}
    for word in words[1:]:
        if "=" not in word:
            continue
        key, value = word.split("=", 1)
        key = key.lower()
        if key not in PARAMETERS or not value:
            raise ReadbackError(f"{where}: unknown parameter {word!r}")
        params[key] = value
    for required in ("w", "l"):
        if required not in params:
            raise ReadbackError(f"{where}: {model} without {required}")
    try:
        ng = int(params.get("ng", "1"))
        multiplier = int(params.get("m", "1"))
    except ValueError as error:
        raise ReadbackError(f"{where}: ng and m must be whole numbers") from error
    width = _microns(params["w"], where)
    length = _microns(params["l"], where)
    if ng < 1 or multiplier < 1 or width <= 0 or length <= 0:
        raise ReadbackError(f"{where}: w, l, ng and m must be positive")
    drain, gate, source, bulk = nets
    return Instance(words[0][1:], KINDS[model], drain, gate, source, bulk,
                    width * multiplier, length, ng * multiplier)


def read_subcircuit(path, name):
    """The MOS instances of subcircuit `name` in the SPICE file at `path`; capacitors and resistors are left out."""
    path = Path(path)
    if not path.is_file():
        raise ReadbackError(f"{path}: no such netlist file")
    found = None
    instances = []
    for number, line in _lines(path):
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if found is None:
            if head == ".subckt" and len(words) >= 2 and words[1] == name:
                found = number
            continue
        if head == ".ends":
            if len(words) > 1 and words[1] != name:
                raise ReadbackError(f"{where}: .ends {words[1]} closes {name}")
            if not instances:
                raise ReadbackError(f"{path}: subcircuit {name} has no MOS instance")
            return instances
        if head.startswith("x") and len(head) > 1:
            instance = _instance(words, where)
            if instance is not None:
                instances.append(instance)
            continue
        raise ReadbackError(f"{where}: cannot read {line!r} inside {name}")
    if found is None:
        raise ReadbackError(f"{path}: no subcircuit {name}")
    raise ReadbackError(f"{path}:{found}: subcircuit {name} has no .ends")


@dataclass
class Match:
    """One group of parallel schematic instances on the same nets, against the layout fingers on them."""

    key: tuple
    instances: list
    w: float
    l: tuple
    ng: int
    drawn_w: float = 0.0
    drawn_l: tuple = ()
    fingers: int = 0

    def differences(self):
        where = f"{'+'.join(self.instances)} ({_describe(self.key)})"
        found = []
        if self.fingers == 0:
            return [f"{where}: no layout device"]
        if abs(self.drawn_w - self.w) > WIDTH_TOLERANCE * self.w:
            found.append(f"{where}: W {self.drawn_w:.4g} um drawn, {self.w:.4g} um in the schematic "
                         f"({100 * (self.drawn_w / self.w - 1):+.2f} %)")
        if self.drawn_l != self.l:
            found.append(f"{where}: L {_lengths(self.drawn_l)} um drawn, {_lengths(self.l)} um in the schematic")
        if self.fingers != self.ng:
            found.append(f"{where}: {self.fingers} fingers drawn, {self.ng} in the schematic")
        return found


def _lengths(values):
    return "/".join(f"{value:g}" for value in values)


@dataclass
class Comparison:
    """The layout's MOS fingers against a schematic: matched groups, layout groups on nets the schematic
    has no instance on (`extra`), and fingers with drain, gate and source on one net (`dummies`)."""

    matches: list = field(default_factory=list)
    extra: dict = field(default_factory=dict)
    dummies: list = field(default_factory=list)

    def missing(self):
        return [match for match in self.matches if match.fingers == 0]

    def differences(self):
        found = [line for match in self.matches for line in match.differences()]
        for key, devices in self.extra.items():
            width = sum(device.w for device in devices)
            found.append(f"layout {_describe(key)}: {len(devices)} fingers, W {width:.4g} um, "
                         f"no schematic instance")
        return found


def compare(devices, instances):
    """Match layout fingers to schematic instances by kind, nets and bulk; parallel devices are merged."""
    schematic = defaultdict(list)
    for instance in instances:
        schematic[instance.key()].append(instance)
    drawn = defaultdict(list)
    dummies = []
    for device in devices:
        # shorted fingers are dummies, which LVS purges as well
        if device.drain == device.gate == device.source:
            dummies.append(device)
        else:
            drawn[device.key()].append(device)

    comparison = Comparison(dummies=dummies)
    for key, group in schematic.items():
        pieces = drawn.pop(key, [])
        comparison.matches.append(Match(
            key,
            [instance.name for instance in group],
            sum(instance.w for instance in group),
            tuple(sorted({round(instance.l, LENGTH_DIGITS) for instance in group})),
            sum(instance.ng for instance in group),
            sum(piece.w for piece in pieces),
            tuple(sorted({round(piece.l, LENGTH_DIGITS) for piece in pieces})),
            len(pieces),
        ))
    comparison.extra = dict(drawn)
    return comparison


def check(comparison, name="layout"):
    """Raise with every difference of a comparison, one a line."""
    found = comparison.differences()
    if found:
        raise ReadbackError(f"{name} does not match its schematic:\n  " + "\n  ".join(found))


def centroids(devices, drains, gate=None):
    """The W-weighted mean gate centre of the fingers on each net of `drains`, as {net: (x, y)}.

    KLayout names the two diffusion terminals of a finger at random, so a finger counts for a net when
    either its drain or its source is on it. `gate` narrows every group to fingers with that gate net.
    """
    found = {}
    for net in drains:
        group = [
            device for device in devices
            if net in (device.drain, device.source) and (gate is None or device.gate == gate)
        ]
        if not group:
            raise ReadbackError(f"no MOS finger on net {net}" + (f" with gate {gate}" if gate else ""))
        total = sum(device.w for device in group)
        found[net] = (
            sum(device.w * device.centre[0] for device in group) / total,
            sum(device.w * device.centre[1] for device in group) / total,
        )
    return found


def largest_offset(points, names=None):
    """The largest distance in um between any two of the named centroids, all of them by default."""
    names = list(points) if names is None else list(names)
    unknown = [name for name in names if name not in points]
    if unknown:
        raise ReadbackError(f"no centroid for {', '.join(unknown)}")
    if len(names) < 2:
        raise ReadbackError("an offset needs at least two centroids")
    return max(
        math.dist(points[a], points[b])
        for i, a in enumerate(names)
        for b in names[i + 1:]
    )
