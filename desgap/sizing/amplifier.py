import math
from dataclasses import dataclass, replace

from desgap import gmid, kit
from desgap.sizing import startup

# cap_cmim of the kit, 1.5 fF/um^2 of plate
CMIM_DENSITY = 1.5e-15

FINGER = 10.0
STACK_LENGTH = 10.0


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


def _fingers(width):
    return max(1, math.ceil(width / FINGER - 1e-9))


def _mos(kind, width, length, units=1):
    """A device dict of `units` equal instances, split into fingers of at most 10 um."""
    if length > STACK_LENGTH + 1e-9:
        series = math.ceil(length / STACK_LENGTH - 1e-9)
        if units != 1:
            raise AmplifierError("a stacked device has one unit")
        return {"type": kind, "w": round(width, 2), "l": round(length / series, 2), "ng": _fingers(width), "series": series}
    device = {"type": kind, "w": round(width, 2), "l": round(length, 2), "ng": _fingers(width)}
    if units > 1:
        device["units"] = units
    return device


def capacitor(pf):
    """A square cap_cmim of at least `pf` picofarads, its side on a 0.1 um grid."""
    side = math.ceil(math.sqrt(pf * 1e-12 / CMIM_DENSITY) * 10 - 1e-6) / 10
    return {"type": "cmim", "w": side, "l": side}


def compensation_pf(device):
    return device["w"] * device["l"] * CMIM_DENSITY * 1e12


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
    unit = _mos("pmos", source.width(i0), targets.source_length)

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
