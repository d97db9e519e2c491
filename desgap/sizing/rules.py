from dataclasses import dataclass

from desgap.sizing.amplifier import Targets

# bounds that keep each rule inside what the tables and the headroom allow
PAIR_GM_ID_MAX = 22.0
SOURCE_GM_ID_MIN = 3.0
LOAD_GM_ID_MIN = 5.0
LENGTH_MAX = {"source": 20.0, "pair": 10.0, "load": 30.0}
FLICKER_SHARE = 0.5
CURRENT_STEP = 1.1
STOPPED = "no rule helps any further"

GROUPS = {
    "MP1": "pair",
    "MP2": "pair",
    "MA": "source",
    "MB": "source",
    "MC": "source",
    "MR": "source",
    "MT": "source",
    "MN1": "load",
    "MN2": "load",
    "M2": "load",
    "R1": "core",
    "R2": "core",
    "Q1": "core",
    "Q2": "core",
    "Q3": "core",
}


@dataclass(frozen=True)
class Step:
    targets: Targets
    i0: float
    rule: str
    stopped: bool = False


def supply_estimate(i0, targets, worst_factor):
    """Supply current in A at the worst corner: three branches, the tail and the second stage."""
    return (3 + targets.tail_units + 1) * i0 * worst_factor


def next_step(ranking, targets, i0, supply_limit, worst_factor):
    """One rule applied to the largest noise contributor that a rule can still help.

    `ranking` is a list of (device, share of output power, flicker share of its own power),
    largest first. Contributors that no rule moves any further are passed over, and when none is
    left the step says it stopped, naming the bound that stopped it.
    """
    if not ranking:
        raise ValueError("an empty noise ranking")
    bounds = []
    for device, share, flicker in ranking:
        group = GROUPS.get(device)
        if group is None:
            continue

        if group == "core":
            larger = i0 * CURRENT_STEP
            if supply_estimate(larger, targets, worst_factor) <= supply_limit:
                return Step(targets, larger, f"{device} leads: I0 raised to {larger * 1e6:.2f} uA")
            bounds.append(f"{device}: the supply budget holds I0 at {i0 * 1e6:.2f} uA")
            continue

        length = getattr(targets, f"{group}_length")
        gm_id = getattr(targets, f"{group}_gm_id")
        if flicker > FLICKER_SHARE:
            longer = min(length * 1.25, LENGTH_MAX[group])
            if longer > length + 1e-9:
                changed = targets.scaled(**{f"{group}_length": round(longer, 2)})
                return Step(changed, i0, f"{device} leads with flicker noise: {group} length {longer:.2f} um")
            bounds.append(f"{device}: {group} length at its bound of {LENGTH_MAX[group]} um")
            continue

        if group == "pair":
            if gm_id < PAIR_GM_ID_MAX:
                changed = targets.scaled(pair_gm_id=min(gm_id + 1.0, PAIR_GM_ID_MAX))
                return Step(changed, i0, f"{device} leads with thermal noise: pair gm/ID {changed.pair_gm_id:g}")
            bounds.append(f"{device}: pair gm/ID at its bound of {PAIR_GM_ID_MAX:g}")
            continue

        floor = SOURCE_GM_ID_MIN if group == "source" else LOAD_GM_ID_MIN
        if gm_id > floor:
            lower = max(gm_id - 0.5, floor)
            changed = targets.scaled(**{f"{group}_gm_id": lower})
            return Step(changed, i0, f"{device} leads with thermal noise: {group} gm/ID {lower:g}")
        bounds.append(f"{device}: {group} gm/ID at its bound of {floor:g}")
    return Step(targets, i0, f"{STOPPED}: " + "; ".join(bounds), stopped=True)
