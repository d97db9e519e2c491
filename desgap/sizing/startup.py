from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from desgap import benches, loop, spice
from desgap.sizing.core import SizingError

# The copies MK and MM carry a 24th of a branch source's current each, a quarter of its width six
# times in series. MM feeds the diode MS5, and MS2, three units of MS5 with RS below it, sinks from s
# against MK. Below the release MS2 takes about three times MK's current and holds s low, so MS3
# pulls pg down and MSB adds to the amplifier's tail. Above it MS2 is held near n Vt ln 3 / RS and MK
# lifts s. That current is PTAT over rppd, as I0 is, so the release tracks I0 over the corners.
COPY_DIVIDER = 4
COPY_SERIES = 6
SINK_UNITS = 3
SENSE = {"type": "nmos", "w": 20.0, "l": 2.0, "ng": 2}
RESISTOR = {"type": "rppd", "w": 0.5, "l": 14.25, "series": 26}
# 0.1 pF on s keeps it low while the diode node d5 charges at power-up
HOLD = {"type": "cmim", "w": 8.0, "l": 8.0}
# At zero current nothing flows, so MKF holds s low while vref is below about half a volt. MKS senses
# vref against a pull-up of 20 short devices in series, each in a well tied to its source, because
# a shared well in that stack stalled the startup bench at -40 C ("timestep too small").
PULL_UP = {"type": "pmos", "w": 0.3, "l": 10.0, "ng": 1, "series": 20, "bulk": "source"}
SENSE_VREF = {"type": "nmos", "w": 5.0, "l": 1.0, "ng": 1}
HOLD_LOW = {"type": "nmos", "w": 0.3, "l": 5.0, "ng": 1}
SWITCH = {"type": "pmos", "w": 1.0, "l": 2.0, "ng": 1}
# near the release the pair sees only (1 - I / I0) Vt ln 8, so the tail gets a boost while s is low
BOOST = {"type": "pmos", "w": 2.0, "l": 5.0, "ng": 1}


# The release is taken as the current rises, as at power-up, and must reach I0 / 2 with the sizing's
# margin. The comparator has hysteresis, so it may let go only above I0 and then stay off as the loop
# brings the current back, which the closed loop shows: MS3 must then carry under a hundredth of I0.
LEAST_RELEASE = 0.5 / 0.9
SWITCH_SHARE = 0.01
AFTER_RELEASE_UA = 1.0
SWEEP_SPAN = (0.3, 1.6)
SUPPLY_US = 10.0
SETTLE_US = 20.0
RAMP_US = 100.0
STEP_US = 0.1
TEMPERATURE_STEP = 5.0
# The shift of vref is a few uV at most, below what reltol=1e-4 resolves, so those two points are
# solved a hundred times tighter.
PRECISE = ".option reltol=1e-6"


def devices(source):
    """The start-up's devices for a branch source `source`, its copies on the 10 nm grid."""
    width = round(source["w"] / COPY_DIVIDER + 1e-9, 2)
    copy = {"type": "pmos", "w": width, "l": source["l"], "ng": 1, "series": COPY_SERIES}
    return {"MK": dict(copy), "MM": dict(copy), "MS5": dict(SENSE), "MS2": dict(SENSE, units=SINK_UNITS),
            "RS": dict(RESISTOR), "CS": dict(HOLD), "MKP": dict(PULL_UP), "MKS": dict(SENSE_VREF),
            "MKF": dict(HOLD_LOW), "MS3": dict(SWITCH), "MSB": dict(BOOST)}


def with_devices(values):
    """The design values with this start-up's devices, and without any device that no cell uses."""
    from desgap import netlist

    used = {name for _, members in netlist.CELLS.values() for name, _ in members}
    kept = {name: device for name, device in values["devices"].items() if name in used}
    return dict(values, devices=dict(kept, **devices(values["devices"]["MA"])))


def _sensed(text):
    """The flat block with 0 V sources in MA's drain, MS3's drain and the start-up's supply."""
    devices, ports = loop.flatten(text, "bandgap")
    lines = []
    found = set()
    for device in devices:
        nodes = list(device.nodes)
        if device.name == "XMA_xmirror":
            lines.append(f"Vsense_branch sense_branch {loop.outside(nodes[0])} 0")
            nodes[0] = "sense_branch"
            found.add("MA")
        elif device.name == "XMS3_xstartup":
            lines.append(f"Vsense_switch sense_switch {loop.outside(nodes[0])} 0")
            nodes[0] = "sense_switch"
            found.add("MS3")
        elif device.name.endswith("_xstartup"):
            nodes = ["vdd_startup" if n == f"{loop.DUT}.vdd" else n for n in nodes]
        lines += loop.outside_lines([loop.Device(device.name, device.kind, nodes, device.rest)], ports)
    missing = {"MA", "MS3"} - found
    if missing:
        raise SizingError(f"the netlist has no {' or '.join(sorted(missing))} to sense the release by")
    return lines + ["VDD vdd 0 {vdd}", "Vsense_startup vdd vdd_startup 0"]


def _header(corner, temp):
    return [*corner.model_lines(), f".option seed=1 {benches.options()}".rstrip(), f".temp {temp:g}",
            f".param vdd={corner.vdd}"]


def sweep_deck(text, corner, temp):
    """pg held by a source that falls slowly from near VDD, so the branch current rises through the release.

    A transient from every node at 0 V stands in for a dc sweep, whose first point fails to converge
    with the branches nearly off. The supply and pg rise together from 0 V first, because a step to
    full supply stalls the solver in the kick's stack. The ramp is slow against the start-up's own
    nodes, so each point is an operating point, and the release is seen rising as it happens at power-up.
    """
    high, low = corner.vdd - SWEEP_SPAN[0], corner.vdd - SWEEP_SPAN[1]
    return "\n".join([
        "bandgap start-up release",
        *_header(corner, temp),
        *[line for line in _sensed(text) if not line.startswith("VDD ")],
        f"VDD vdd 0 pwl(0 0 {SUPPLY_US:g}u {corner.vdd})",
        f"Vforce xdut.pg 0 pwl(0 0 {SUPPLY_US:g}u {high:.4f} {SETTLE_US:g}u {high:.4f} {SETTLE_US + RAMP_US:g}u {low:.4f})",
        ".option method=gear",
        ".control",
        f"tran {STEP_US:g}u {SETTLE_US + RAMP_US:g}u 0 {STEP_US:g}u uic",
        "wrdata release.txt i(vsense_branch) i(vsense_switch)",
        ".endc",
        ".end",
    ]) + "\n"


def operating_deck(text, corner, temp, nodeset_file=None, with_startup=True, precise=False):
    """The closed loop: I0 in MA, the start-up's supply current and vref, with or without the start-up.

    The point is reached by a temperature sweep out from the nodeset's 27 C, as in the dc bench. A
    direct operating point at 125 C fell into gmin stepping that ran for minutes without an end.
    """
    sensed = _sensed(text)
    if not with_startup:
        sensed = [line for line in sensed if not line.split()[0].lower().endswith("_xstartup")
                  and not line.startswith("Vsense_switch")] + ["Vsense_switch sense_switch 0 0"]
    lines = ["bandgap start-up after release", *_header(corner, 27.0), *sensed]
    if precise:
        lines.append(PRECISE)
    if nodeset_file:
        lines.append(f".include {Path(nodeset_file).resolve()}")
    if temp == 27:
        lines += [".control", "op", "let branch = i(vsense_branch)", "let supply = i(vsense_startup)",
                  "let switch = i(vsense_switch)", "let out = v(vref)"]
    else:
        step = TEMPERATURE_STEP if temp > 27 else -TEMPERATURE_STEP
        lines += [".control", f"dc temp 27 {temp:g} {step:g}", "let last = length(v(vref)) - 1",
                  "let branch = i(vsense_branch)[last]", "let supply = i(vsense_startup)[last]",
                  "let switch = i(vsense_switch)[last]", "let out = v(vref)[last]"]
    # vref is printed as its excess over 1 V in uV, because echo keeps six digits
    lines += ["let excess = (out - 1) * 1e6", 'echo "i0 = $&branch"', 'echo "startup = $&supply"',
              'echo "switch = $&switch"', 'echo "vref_excess_uv = $&excess"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def release_current(rows):
    """The branch current at which MS3's current falls below a hundredth of it, rising through the sweep.

    `rows` are (time, branch current, MS3 current) with MS3 current positive into VSS, and the
    rows before the ramp starts are left out. The
    search takes the last crossing, so a switch that turns on again later is not passed over.
    """
    if len(rows) < 2:
        raise SizingError("fewer than two points in the release sweep")
    on = [abs(switch) >= abs(branch) / 100 for _, branch, switch in rows]
    if not on[0]:
        raise SizingError("the start-up is already off at the top of the sweep, so no release was seen")
    if on[-1]:
        raise SizingError(f"the start-up is still on at {abs(rows[-1][1]) * 1e6:.2f} uA, the end of the sweep")
    last = max(i for i, state in enumerate(on) if state)
    (_, b1, s1), (_, b2, s2) = rows[last], rows[last + 1]
    f1, f2 = abs(s1) - abs(b1) / 100, abs(s2) - abs(b2) / 100
    share = f1 / (f1 - f2)
    return abs(b1) + share * (abs(b2) - abs(b1))


def measure(text, corners, temps, folder, nodeset_file=None, jobs=None):
    """Release current, I0 and the start-up's supply current at every corner and temperature."""
    simulator = spice.Simulator(Path(folder), jobs=jobs, runs=2 * len(corners) * len(temps))
    cases = [(name, temp) for name in corners for temp in temps]

    def one(case):
        name, temp = case
        tag = f"{name}_{temp:g}".replace("-", "m")
        swept = simulator.run(f"release_{tag}", sweep_deck(text, corners[name], temp))
        rows = [(row[0], row[1], row[3]) for row in swept.table("release.txt", 4) if row[0] >= SETTLE_US * 1e-6]
        closed = simulator.run(f"closed_{tag}", operating_deck(text, corners[name], temp, nodeset_file),
                               expect=["i0", "startup", "switch", "vref_excess_uv"])
        i0 = abs(closed.figures["i0"])
        release = release_current(rows)
        return case, {"release_ua": release * 1e6, "i0_ua": i0 * 1e6, "ratio": release / i0,
                      "startup_ua": closed.figures["startup"] * 1e6,
                      "switch_ua": abs(closed.figures["switch"]) * 1e6,
                      "vref": 1 + closed.figures["vref_excess_uv"] * 1e-6}

    with ThreadPoolExecutor(max_workers=max(1, jobs or 1)) as pool:
        return dict(pool.map(one, cases))


def vref_shift(text, corner, folder, nodeset_file=None):
    """vref with the start-up less vref without it, in V, from two operating points at 27 C."""
    simulator = spice.Simulator(Path(folder), jobs=2, runs=2)
    decks = {"with": operating_deck(text, corner, 27.0, nodeset_file, precise=True),
             "without": operating_deck(text, corner, 27.0, nodeset_file, with_startup=False, precise=True)}
    results = simulator.run_all(decks, expect=["vref_excess_uv"])
    return (results["with"].figures["vref_excess_uv"] - results["without"].figures["vref_excess_uv"]) * 1e-6


def judge(found):
    """Each way in which the start-up misses: a release below I0/2 with margin, MS3 still on in the
    closed loop, or too much current after release."""
    misses = []
    least = min(found, key=lambda c: (found[c]["ratio"], c))
    on = max(found, key=lambda c: (found[c]["switch_ua"] / found[c]["i0_ua"], c))
    drawing = max(found, key=lambda c: (found[c]["startup_ua"], c))
    if found[least]["ratio"] < LEAST_RELEASE:
        misses.append(f"release at {found[least]['ratio']:.3f} I0 at {least[0]} {least[1]:g} C, below {LEAST_RELEASE:.3f}")
    if found[on]["switch_ua"] >= SWITCH_SHARE * found[on]["i0_ua"]:
        misses.append(f"MS3 still carries {found[on]['switch_ua']:.3f} uA at I0 at {on[0]} {on[1]:g} C")
    if found[drawing]["startup_ua"] >= AFTER_RELEASE_UA:
        misses.append(f"{found[drawing]['startup_ua']:.3f} uA after release at {drawing[0]} {drawing[1]:g} C")
    return misses
