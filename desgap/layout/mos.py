from dataclasses import dataclass, field

import klayout.db as db

from desgap import spice
from desgap.layout import layers as L
from desgap.layout import rings
from desgap.layout.devices import label, pcell, rect, snap, square, um

PCELLS = {"sg13_hv_pmos": ("pmosHV", "pmos"), "sg13_hv_nmos": ("nmosHV", "nmos")}
DUMMY = "D"

# the PCells draw broken devices below 0.3 um or off the 10 nm grid, and longer than 10 um
LEAST_FINGER = 0.3
FINGER_GRID = 0.01
LONGEST = 10.0

# separate diffusions, close enough that the PCells' wells and thick oxide merge
PIECE_GAP = 1.0

# gate head above the Activ: the PCell's poly ends 0.18 um past it, the contacts sit 0.25 um
# past it (0.14 um from Activ is the least), and the head's Metal1 clears the drain strips by 0.2 um
POLY_END = 0.18
HEAD_CONTACT = 0.25
HEAD_TOP = 0.48
HEAD_METAL = (0.20, 0.46)
CONTACT = 0.16
CONTACT_PITCH = 0.36
POLY_ENCLOSURE = 0.07

RISER = 0.26
VIA = 0.19
TRACK = 0.30
TRACK_PITCH = 0.60
CHANNEL_GAP = 0.50
SPINE_PITCH = 0.60
SPINE_GAP = 0.60
# a port on one track still gets a spine, long enough for Metal3's least area (M3.d)
SHORTEST_SPINE = 1.0

THICK_OXIDE_OVER_POLY = 0.34
RING_WIDTH = 0.60
RING_MARGIN = 1.20
NWELL_OVER_RING = 0.31
GROUP_GAP = 3.0

THICK_OXIDE = (44, 0)
PSD_OVER_HEAD = 0.10


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    """One instance line of a cell's schematic."""

    name: str
    nets: tuple
    model: str
    params: dict

    @property
    def kind(self):
        return PCELLS[self.model][1] if self.model in PCELLS else self.model


def instances(lines):
    """The instances of a subcircuit's lines as written by desgap.netlist."""
    found = []
    for line in lines:
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        positional = [word for word in words[1:] if "=" not in word]
        found.append(Instance(words[0][1:], tuple(positional[:-1]), positional[-1], params))
    return found


def microns(text):
    try:
        return spice.parse_number(text) * 1e6
    except ValueError as error:
        raise LayoutError(str(error)) from None


@dataclass(frozen=True)
class Piece:
    """One PCell of a MOS instance: `fingers` gates of `finger` um each."""

    instance: str
    kind: str
    finger: float
    length: float
    fingers: int
    drain: str
    gate: str
    source: str

    @property
    def width(self):
        return round(self.finger * self.fingers, 4)


def pieces(instance, count):
    """Split a MOS instance into `count` equal PCells, or fail naming the instance and the reason."""
    if instance.model not in PCELLS:
        raise LayoutError(f"{instance.name}: {instance.model} is not a MOS device of the kit")
    width = microns(instance.params["w"])
    length = microns(instance.params["l"])
    fingers = int(instance.params.get("ng", "1"))
    finger = width / fingers
    if fingers % count:
        raise LayoutError(f"{instance.name}: {fingers} fingers do not split into {count} equal pieces")
    if finger < LEAST_FINGER - 1e-9:
        raise LayoutError(f"{instance.name}: a finger of {finger:.4g} um is under the PCell's {LEAST_FINGER} um")
    if abs(finger / FINGER_GRID - round(finger / FINGER_GRID)) > 1e-6:
        raise LayoutError(f"{instance.name}: a finger of {finger:.6g} um is off the 10 nm grid")
    if length > LONGEST + 1e-9:
        raise LayoutError(f"{instance.name}: a length of {length:g} um is over the PCell's {LONGEST:g} um")
    drain, gate, source = instance.nets[:3]
    kind = PCELLS[instance.model][1]
    return [Piece(instance.name, kind, round(finger, 4), length, fingers // count, drain, gate, source)
            for _ in range(count)]


@dataclass
class Drawn:
    """A piece or a dummy placed in a row, with the nets of its diffusion columns."""

    piece: Piece
    x: float
    cell: object
    columns: list = field(default_factory=list)
    head: tuple = ()


@dataclass
class Block:
    """A drawn part other than a MOS row: its cell, height, and pins (net, x, y, layer) in its own frame."""

    name: str
    cell: object
    width: float
    height: float
    pins: list


@dataclass
class Row:
    tokens: list
    dummy: str | None = None
    block: Block | None = None


@dataclass
class Group:
    """Rows inside one tap ring: tap "n" puts them in one NWell tied by the ring to `net`."""

    name: str
    tap: str
    net: str
    rows: list
    hole: tuple = ()


class Cell:
    """A MOS cell: groups stacked upwards, each row with its source and drain tracks below and its
    gate tracks above, and Metal3 spines at the left that join each net's tracks and carry the ports."""

    def __init__(self, layout, name, schematic, ports, split=None):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name
        self.ports = list(ports)
        self.instances = {i.name: i for i in instances(schematic)}
        self.queues = {}
        for instance in self.instances.values():
            if instance.model in PCELLS:
                count = (split or {}).get(self._device(instance.name), 1)
                self.queues.setdefault(instance.name, []).extend(pieces(instance, count))
                self.queues.setdefault(self._device(instance.name), [])
        for instance in self.instances.values():
            if instance.model in PCELLS:
                device = self._device(instance.name)
                if device != instance.name:
                    self.queues[device].extend(self.queues[instance.name])
        self.like = {token: queue[0] for token, queue in self.queues.items() if queue}
        self.taken = set()
        self.pcells = {}
        self.tracks = []
        self.groups = []
        self.drawn = []

    @staticmethod
    def _device(name):
        return name.rsplit("_", 1)[0] if "_" in name and name.rsplit("_", 1)[1].isdigit() else name

    def take(self, token):
        queue = self.queues.get(token)
        if queue is None:
            raise LayoutError(f"{self.name}: no MOS device or instance {token} in the schematic")
        while queue and id(queue[0]) in self.taken:
            queue.pop(0)
        if not queue:
            raise LayoutError(f"{self.name}: the pattern places more pieces of {token} than the schematic has")
        piece = queue.pop(0)
        self.taken.add(id(piece))
        return piece

    def pcell(self, piece):
        name, _ = PCELLS["sg13_hv_pmos" if piece.kind == "pmos" else "sg13_hv_nmos"]
        key = (name, piece.finger, piece.length, piece.fingers)
        if key not in self.pcells:
            self.pcells[key] = pcell(self.layout, name, w=f"{piece.width:g}u", l=f"{piece.length:g}u",
                                     ng=piece.fingers)
        return self.pcells[key]

    # rows

    def draw_row(self, row, x0, y0):
        """Place a row's pieces from x0 with their Activ from y0 up; gives the drawn pieces and the row's top."""
        placed = []
        x = x0
        tokens = row.tokens
        for index, token in enumerate(tokens):
            if token == DUMMY:
                neighbour = tokens[index + 1] if index == 0 else tokens[index - 1]
                like = self.like.get(neighbour)
                if like is None or row.dummy is None:
                    raise LayoutError(f"{self.name}: a dummy needs a device beside it and a net to tie to")
                piece = Piece(DUMMY, like.kind, like.finger, like.length, 1, row.dummy, row.dummy, row.dummy)
            else:
                piece = self.take(token)
            cell = self.pcell(piece)
            self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y0))))
            drawn = Drawn(piece, x, cell)
            metal = sorted((s.dbbox() for s in cell.shapes(self.layout.layer(*L.METAL1)).each()),
                           key=lambda b: b.left)
            for column, box in enumerate(metal):
                net = piece.source if column % 2 == 0 else piece.drain
                drawn.columns.append((net, x + box.center().x))
            poly = [s.dbbox() for s in cell.shapes(self.layout.layer(*L.GATPOLY)).each()]
            left, right = min(b.left for b in poly), max(b.right for b in poly)
            drawn.head = (x + left, x + right)
            self._gate_head(x + left, x + right, y0 + piece.finger)
            placed.append(drawn)
            x += cell.dbbox_per_layer(self.layout.layer(*L.ACTIV)).width() + PIECE_GAP
        self.drawn.extend(d for d in placed if d.piece.instance != DUMMY)
        top = y0 + max(d.piece.finger for d in placed) + HEAD_TOP
        return placed, top, x - PIECE_GAP

    def _gate_head(self, left, right, y):
        """Poly across every finger past the Activ end, contacted to a Metal1 strip."""
        rect(self.cell, L.GATPOLY, left, y + POLY_END - 0.005, right, y + HEAD_TOP)
        rect(self.cell, L.METAL1, left, y + HEAD_METAL[0], right, y + HEAD_METAL[1])
        span = right - left - 2 * POLY_ENCLOSURE
        count = int((span - CONTACT) // CONTACT_PITCH) + 1
        first = left + POLY_ENCLOSURE + (span - (CONTACT + (count - 1) * CONTACT_PITCH)) / 2
        for i in range(count):
            a = snap(first + i * CONTACT_PITCH)
            rect(self.cell, L.CONT, a, y + HEAD_CONTACT, a + CONTACT, y + HEAD_CONTACT + CONTACT)

    # tracks

    def channel_up(self, nets, bottom):
        """Metal2 tracks for `nets` stacked up from y = bottom; gives {net: y} and the channel's top."""
        ys = {}
        y = bottom + CHANNEL_GAP + TRACK / 2
        for net in nets:
            ys[net] = y
            y += TRACK_PITCH
        return ys, y - TRACK_PITCH + TRACK / 2 + CHANNEL_GAP

    def riser(self, x, y1, y2, layer=L.METAL1, width=RISER):
        rect(self.cell, layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))

    def track(self, net, y, x):
        self.tracks.append((net, y, x))

    # groups

    def draw_group(self, group, x0, y0):
        """Draw a group's rows upwards from y0 inside its ring; gives the group's outer top."""
        hole_left = x0 + RING_WIDTH
        hole_bottom = y0 + RING_WIDTH
        start = hole_left + RING_MARGIN
        y = hole_bottom + RING_MARGIN
        right = start
        oxide = []
        first = True
        for row in group.rows:
            if row.block is not None:
                nets = list(dict.fromkeys(pin[0] for pin in row.block.pins))
                if first and group.net not in nets:
                    nets.insert(0, group.net)
                below, _ = self.channel_up(nets[::-1], y)
                base = max(below.values()) + TRACK / 2 + CHANNEL_GAP
                self.cell.insert(db.CellInstArray(row.block.cell.cell_index(), db.Trans(um(start), um(base))))
                for net, px, py, layer in row.block.pins:
                    x = start + px
                    if layer == L.METAL3:
                        self.riser(x, base + py, below[net] - TRACK / 2, L.METAL3, TRACK)
                        square(self.cell, L.VIA2, x, below[net], VIA)
                    else:
                        self.riser(x, base + py, below[net] - VIA / 2 - 0.05)
                        square(self.cell, L.VIA1, x, below[net], VIA)
                    self.track(net, below[net], x)
                if first:
                    self.track(group.net, below[group.net], x0 + RING_WIDTH / 2)
                right = max(right, start + row.block.width)
                y = base + row.block.height
                first = False
                continue

            # source and drain tracks below, gate tracks above
            kinds = set()
            nets_below, nets_above = [], []
            preview = self._preview(row)
            for piece in preview:
                kinds.add(piece.kind)
                for net in (piece.source, piece.drain):
                    if net not in nets_below:
                        nets_below.append(net)
                if piece.gate not in nets_above:
                    nets_above.append(piece.gate)
            if first and group.net not in nets_below:
                nets_below.insert(0, group.net)
            below, _ = self.channel_up(nets_below[::-1], y)
            base = max(below.values()) + TRACK / 2 + CHANNEL_GAP + POLY_END
            placed, top, row_right = self.draw_row(row, start, base)
            above, y = self.channel_up(nets_above, top)
            for drawn in placed:
                for net, x in drawn.columns:
                    self.riser(x, base + 0.005, below[net] - VIA / 2 - 0.05)
                    square(self.cell, L.VIA1, x, below[net], VIA)
                    self.track(net, below[net], x)
                x = snap((drawn.head[0] + drawn.head[1]) / 2)
                net = drawn.piece.gate
                self.riser(x, base + drawn.piece.finger + HEAD_METAL[0], above[net] + VIA / 2 + 0.05)
                square(self.cell, L.VIA1, x, above[net], VIA)
                self.track(net, above[net], x)
            if first:
                self.track(group.net, below[group.net], x0 + RING_WIDTH / 2)
            oxide.append((start, base, row_right, top, kinds))
            right = max(right, row_right)
            first = False

        hole = (hole_left, hole_bottom, right + RING_MARGIN, y + RING_MARGIN)
        group.hole = hole
        ring = rings.draw_ring(self.cell, hole, tap="p" if group.tap == "p" else "n", width=RING_WIDTH)
        self.ties.append((group.net, ring))
        for x1, y1, x2, y2, kinds in oxide:
            self._implants(x1, y1, x2, y2, kinds)
        if group.tap == "n":
            e = NWELL_OVER_RING
            rect(self.cell, L.NWELL, ring.outer[0] - e, ring.outer[1] - e, ring.outer[2] + e, ring.outer[3] + e)
        self.groups.append(group)
        return ring.outer[3] + (NWELL_OVER_RING if group.tap == "n" else 0)

    def _preview(self, row):
        """The pieces a row will take, without taking them."""
        counts = {}
        found = []
        for token in row.tokens:
            if token == DUMMY:
                found.append(Piece(DUMMY, "", 0, 0, 1, row.dummy, row.dummy, row.dummy))
                continue
            if token not in self.queues:
                raise LayoutError(f"{self.name}: no MOS device or instance {token} in the schematic")
            queue = [p for p in self.queues[token] if id(p) not in self.taken]
            n = counts.get(token, 0)
            if n >= len(queue):
                raise LayoutError(f"{self.name}: the pattern places more pieces of {token} than the schematic has")
            counts[token] = n + 1
            found.append(queue[n])
        return found

    def _implants(self, x1, y1, x2, y2, kinds):
        """One thick-oxide box over a row, and pSD over a PMOS row's gate heads."""
        e = 0.62
        rect(self.cell, THICK_OXIDE, x1 - e, y1 - e, x2 + e, y2 + THICK_OXIDE_OVER_POLY)
        if "pmos" in kinds:
            rect(self.cell, L.PSD, x1 - 0.18, y1 - 0.40, x2 + 0.18, y2 + PSD_OVER_HEAD)

    # spines

    def finish(self, groups):
        """Draw every group, then the Metal3 spines left of them, the tracks, ring ties and port labels."""
        self.ties = []
        y = 0.0
        for group in groups:
            y = self.draw_group(group, 0.0, y) + GROUP_GAP

        missing = [name for name, queue in self.queues.items()
                   if name in self.instances and any(id(p) not in self.taken for p in queue)]
        if missing:
            raise LayoutError(f"{self.name}: the pattern leaves {', '.join(sorted(missing))} unplaced")

        spans = {}
        for net, ty, _ in self.tracks:
            low, high = spans.get(net, (ty, ty))
            spans[net] = (min(low, ty), max(high, ty, min(low, ty) + SHORTEST_SPINE))
        order = sorted(spans, key=lambda n: (spans[n][0], n))
        lanes = []
        spine_x = {}
        for net in order:
            low, high = spans[net]
            multi = net in self.ports or len({round(t[1], 3) for t in self.tracks if t[0] == net}) > 1
            if not multi:
                continue
            for lane, end in enumerate(lanes):
                if end + TRACK_PITCH <= low:
                    lanes[lane] = high
                    break
            else:
                lanes.append(high)
                lane = len(lanes) - 1
            spine_x[net] = -SPINE_GAP - NWELL_OVER_RING - TRACK / 2 - lane * SPINE_PITCH

        # tracks from their spine to their last pin
        runs = {}
        for net, ty, x in self.tracks:
            key = (net, round(ty, 4))
            low, high = runs.get(key, (x, x))
            runs[key] = (min(low, x), max(high, x))
        for (net, ty), (low, high) in runs.items():
            if net in spine_x:
                low = min(low, spine_x[net])
                square(self.cell, L.VIA2, spine_x[net], ty, VIA)
            rect(self.cell, L.METAL2, low - TRACK / 2, ty - TRACK / 2, high + TRACK / 2, ty + TRACK / 2)
            if net not in self.ports:
                label(self.cell, L.METAL2_LABEL, net, high, ty)
        for net, x in spine_x.items():
            low, high = spans[net]
            high = max(high, low + SHORTEST_SPINE)
            self.riser(x, low - TRACK / 2, high + TRACK / 2, L.METAL3, TRACK)
            if net in self.ports:
                label(self.cell, L.METAL3_LABEL, net, x, high)
        absent = [port for port in self.ports if port not in spine_x]
        if absent:
            raise LayoutError(f"{self.name}: ports {', '.join(absent)} reach no device")

        # each ring to its supply where that net's track crosses the ring's left side
        for net, ring in self.ties:
            ys = [ty for (n, ty) in runs if n == net and ring.hole[1] < ty < ring.hole[3]]
            if not ys:
                raise LayoutError(f"{self.name}: no {net} track crosses the ring at x = {ring.outer[0]:.2f} um")
            x = (ring.outer[0] + ring.hole[0]) / 2
            for ty in ys:
                square(self.cell, L.VIA1, x, ty, VIA)
        return self.cell
