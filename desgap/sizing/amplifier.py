import math
from dataclasses import dataclass, replace

from desgap import gmid, kit
from desgap.sizing import startup

# cap_cmim of the kit, 1.5 fF/um^2 of plate, at most 5625 um^2 a device (MIM.g)
CMIM_DENSITY = 1.5e-15
CMIM_LARGEST = 5625.0

FINGER = 10.0
STACK_LENGTH = 10.0
# the layout draws fingers on the 10 nm grid, and the branch sources in two fingers each, so that
# the mirror can interleave MA, MB, MC and MR about one centroid
FINGER_GRID = 0.01
MIRROR = ("MA", "MB", "MC", "MR", "MT")
MIRROR_FINGERS = 2


class AmplifierError(ValueError):
    pass


@dataclass(frozen=True)
class Targets:
    """Operating points that the amplifier and the branch sources are sized to, at I0."""

    source_gm_id: float = 4.0
    source_length: float = 10.0
    pair_gm_id: float = 20.0
    pair_length: float = 3.0
    load_gm_id: float = 6.0
    load_length: float = 20.0
    tail_units: int = 2
    compensation_pf: float = 5.0

    def scaled(self, **changes):
        return replace(self, **changes)


def _fingers(width, least=1):
    return max(least, math.ceil(width / FINGER - 1e-9))


def _on_grid(width, fingers):
    """The total width nearest to `width` whose fingers are whole steps of the drawing grid."""
    steps = max(1, round(width / fingers / FINGER_GRID))
    return round(steps * FINGER_GRID * fingers, 2)


def _mos(kind, width, length, units=1, least_fingers=1):
    """A device dict of `units` equal instances, split into fingers of at most 10 um on the grid."""
    fingers = _fingers(width, least_fingers)
    if length > STACK_LENGTH + 1e-9:
        series = math.ceil(length / STACK_LENGTH - 1e-9)
        if units != 1:
            raise AmplifierError("a stacked device has one unit")
        return {"type": kind, "w": _on_grid(width, fingers), "l": round(length / series, 2), "ng": fingers,
                "series": series}
    device = {"type": kind, "w": _on_grid(width, fingers), "l": round(length, 2), "ng": fingers}
    if units > 1:
        device["units"] = units
    return device


def drawable(devices):
    """The MOS devices with the mirror's fingers and every finger on the grid, the rest unchanged."""
    result = {}
    for name, device in devices.items():
        device = dict(device)
        if device["type"] in ("pmos", "nmos"):
            least = MIRROR_FINGERS if name in MIRROR else 1
            device["ng"] = max(device.get("ng", 1), least)
            device["w"] = _on_grid(device["w"], device["ng"])
        result[name] = device
    return result


def capacitor(pf):
    """Equal square cap_cmim units of at least `pf` picofarads together, each side on a 0.1 um grid."""
    area = pf * 1e-12 / CMIM_DENSITY
    units = max(1, math.ceil(area / CMIM_LARGEST - 1e-9))
    while True:
        side = math.ceil(math.sqrt(area / units) * 10 - 1e-6) / 10
        if side * side <= CMIM_LARGEST:
            break
        units += 1
    device = {"type": "cmim", "w": side, "l": side}
    if units > 1:
        device["units"] = units
    return device


def compensation_pf(device):
    return device["w"] * device["l"] * device.get("units", 1) * CMIM_DENSITY * 1e12


def with_compensation(values, pf):
    """A copy of the design values with the compensation capacitor of `pf` picofarads."""
    return dict(values, devices=dict(values["devices"], CC=capacitor(pf)))


def size(tables, i0, targets=Targets(), corner=None):
    """Device sizes of the mirror, the amplifier and the start-up for branch current `i0` in A.

    `tables` is the folder of gm/ID tables. Widths come from the tables at tt and 27 C, but the
    nMOS loads are sized at 125 C, where their gate voltage is highest and the input pair, which
    sits on top of them, has least room.
    """
    if not i0 > 0:
        raise AmplifierError(f"the branch current must be positive, not {i0}")
    corner = corner or kit.corners()["tt"]
    pmos = gmid.load(tables, kit.PMOS, corner.process)
    nmos = gmid.load(tables, kit.NMOS, corner.process)

    # branch sources, MR, tail and the start-up copy share one unit
    source = pmos.at(targets.source_gm_id, targets.source_length, corner.vdd - 1.1)
    unit = _mos("pmos", source.width(i0), targets.source_length, least_fingers=MIRROR_FINGERS)

    # input pair, each side at I0 from a tail of tail_units sources
    side = i0 * targets.tail_units / 2
    pair = pmos.at(targets.pair_gm_id, targets.pair_length, 0.5)
    pair_width = pair.width(side)
    pair_device = _mos("pmos", pair_width / 2, targets.pair_length, units=2)

    # mirror load, and the second stage at the load's current density so that o1 sits at d1
    load = nmos.at(targets.load_gm_id, targets.load_length, 0.8, temp=125.0)
    load_device = _mos("nmos", load.width(side), targets.load_length)
    second_device = _mos("nmos", load.width(i0), targets.load_length)

    # the pair's bulk is VDD, whose body effect lifts its gate-source voltage above the tables'
    # values; that is the headroom above the load, so the datasheet's operating point reports it
    room = {"load_vgs_125": load.vgs}

    devices = {
        "MA": dict(unit),
        "MB": dict(unit),
        "MC": dict(unit),
        "MR": dict(unit),
        "MT": dict(unit, units=targets.tail_units),
        "MP1": dict(pair_device),
        "MP2": dict(pair_device),
        "MN1": dict(load_device),
        "MN2": dict(load_device),
        "M2": dict(second_device),
        "CC": capacitor(targets.compensation_pf),
        **startup.devices(unit),
    }
    points = {"source": source, "pair": pair, "load": load}
    return devices, points, room
