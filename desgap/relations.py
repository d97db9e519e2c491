import argparse
import json
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from desgap import kit, spice, tc

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

AREA_RATIO = 8
ROOM_KELVIN = 300.0
NOMINAL = 27.0
LOW, HIGH = -40.0, 125.0
FINE_STEP = 1.0
CORE_STEP = 5.0

CORNER = "tt"
PROBE_CURRENT = 1e-6
BRANCH_CURRENT = 5e-6
PLAN_UNITS = 24
PLAN_CURRENT = BRANCH_CURRENT / PLAN_UNITS
R1 = 11e3
RESISTOR_WIDTH = 1.0
CALIBRATION_LENGTHS = (10.0, 50.0)
STUDY_UNITS = (1, 4, 16, 24)
RATIO_BRACKET = (5.0, 9.0)
SEARCH_COUNT = 20

STRETCH_WINDOW = (1.15, 1.25)
COMMAND = "python3 -m desgap.relations --out build/relations.json --doc doc/relations.rst"

PRIMER = "Bandgap reference: CTAT and PTAT combined into a temperature-independent voltage"
PRACTICE = "Fundamentals and engineering value of the bandgap voltage reference"

DOCUMENTS = {
    "vt_300_v": {"value": 25.9e-3, "source": PRIMER, "section": "1"},
    "vt_slope_v_per_k": {"value": 0.086e-3, "source": PRIMER, "section": "1"},
    "vbe_slope_range_v_per_k": {"value": [-2e-3, -1.5e-3], "source": PRIMER, "section": "1"},
    "vbe_slope_v_per_k": {"value": -1.5e-3, "source": PRIMER, "section": "3"},
    "vbe_range_v": {"value": [0.6, 0.75], "source": PRIMER, "section": "2"},
    "vbe_sum_v": {"value": 0.7, "source": PRIMER, "section": "3"},
    "vg0_range_v": {"value": [1.12, 1.2], "source": PRIMER, "section": "2"},
    "gain": {"value": 17.2, "source": PRIMER, "section": "3"},
    "gain_vt_v": {"value": 0.45, "source": PRIMER, "section": "3"},
    "vref_range_v": {"value": [1.2, 1.25], "source": PRIMER, "section": "3"},
    "area_ratio": {"value": 8, "source": PRACTICE, "section": "2.1"},
    "ratio": {"value": 9.5, "source": PRACTICE, "section": "2.1"},
}


class RelationsError(RuntimeError):
    pass


def kelvin(celsius):
    return celsius + ZERO_CELSIUS


def thermal_voltage(temperature_kelvin):
    return BOLTZMANN * temperature_kelvin / CHARGE


def delta_vbe(temperature_kelvin, ratio=AREA_RATIO):
    """Vt ln N of a pair at equal current and N times the area."""
    return thermal_voltage(temperature_kelvin) * math.log(ratio)


def ptat_gain(vbe_slope, vt_slope=BOLTZMANN / CHARGE):
    """The K that cancels the Vbe slope with K times the Vt slope."""
    if vbe_slope >= 0 or vt_slope <= 0:
        raise RelationsError(f"a Vbe slope of {vbe_slope} V/K and a Vt slope of {vt_slope} V/K do not cancel")
    return -vbe_slope / vt_slope


def cell_ratio(gain, ratio=AREA_RATIO):
    """R2/R1 of the ideal three-branch cell, where vref = Vbe3 + (R2/R1) Vt ln N."""
    return gain / math.log(ratio)


def cell_gain(resistor_ratio, ratio=AREA_RATIO):
    return resistor_ratio * math.log(ratio)


def document_relations():
    vt_slope = BOLTZMANN / CHARGE
    quoted = DOCUMENTS["gain"]["value"]
    slope = DOCUMENTS["vbe_slope_v_per_k"]["value"]
    rounded_vt = DOCUMENTS["vt_300_v"]["value"]
    gain = ptat_gain(slope, DOCUMENTS["vt_slope_v_per_k"]["value"])
    document_ratio = DOCUMENTS["ratio"]["value"]
    return {
        "vt_300_v": thermal_voltage(ROOM_KELVIN),
        "vt_slope_v_per_k": vt_slope,
        "delta_vbe_300_v": delta_vbe(ROOM_KELVIN),
        "delta_vbe_rounded_vt_v": rounded_vt * math.log(AREA_RATIO),
        "delta_vbe_slope_v_per_k": vt_slope * math.log(AREA_RATIO),
        "gain": gain,
        "gain_vt_v": quoted * rounded_vt,
        "vref_sum_v": DOCUMENTS["vbe_sum_v"]["value"] + quoted * rounded_vt,
        "cell_ratio_quoted_gain": cell_ratio(quoted),
        "cell_ratio_gain": cell_ratio(gain),
        "brokaw_ratio_quoted_gain": cell_ratio(quoted) / 2,
        "gain_for_document_ratio": cell_gain(document_ratio),
        "vbe_slope_for_document_ratio_v_per_k": -cell_gain(document_ratio) * vt_slope,
    }


class SearchError(RuntimeError):
    pass


GOLDEN = (math.sqrt(5) - 1) / 2


@dataclass
class Minimum:
    x: float
    value: float
    low: float
    high: float
    points: list = field(default_factory=list)


class _Search:
    def __init__(self, key, low, high):
        if not (math.isfinite(low) and math.isfinite(high) and low < high):
            raise SearchError(f"{key}: the bracket [{low}, {high}] is empty")
        self.key = key
        self.start = (low, high)
        self.low, self.high = low, high
        self.left = high - GOLDEN * (high - low)
        self.right = low + GOLDEN * (high - low)
        self.left_value = self.right_value = None
        self.points = []
        self.asked = None

    def ask(self):
        if self.left_value is None:
            self.asked = "left"
            return self.left
        if self.right_value is None:
            self.asked = "right"
            return self.right
        if self.left_value <= self.right_value:
            self.high, self.right, self.right_value = self.right, self.left, self.left_value
            self.left = self.high - GOLDEN * (self.high - self.low)
            self.left_value = None
            self.asked = "left"
            return self.left
        self.low, self.left, self.left_value = self.left, self.right, self.right_value
        self.right = self.low + GOLDEN * (self.high - self.low)
        self.right_value = None
        self.asked = "right"
        return self.right

    def tell(self, x, value):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SearchError(f"{self.key}: no finite value at {x}: {value!r}")
        setattr(self, f"{self.asked}_value", value)
        self.points.append((x, value))

    def minimum(self):
        if self.low == self.start[0] or self.high == self.start[1]:
            raise SearchError(
                f"{self.key}: the minimum lies at an end of the bracket [{self.start[0]}, {self.start[1]}], "
                f"so it may be outside it"
            )
        x, value = min(self.points, key=lambda point: point[1])
        return Minimum(x, value, self.low, self.high, list(self.points))


def golden_section(evaluate, brackets, count):
    """Minimise unimodal functions side by side, with `count` evaluations each.

    `brackets` maps a key to (low, high). `evaluate` takes {key: x} and returns {key: value}, so
    one call can run one point of every search in parallel. A minimum that never leaves an end of
    its bracket is an error, since the search cannot tell it from one beyond.
    """
    if isinstance(count, bool) or not isinstance(count, int) or count < 3:
        raise SearchError(f"a golden-section search needs a whole count of at least 3, not {count!r}")
    searches = {key: _Search(key, low, high) for key, (low, high) in brackets.items()}
    for _ in range(count):
        asked = {key: search.ask() for key, search in searches.items()}
        values = evaluate(dict(asked))
        for key, x in asked.items():
            if key not in values:
                raise SearchError(f"{key}: no value returned at {x}")
            searches[key].tell(x, values[key])
    return {key: search.minimum() for key, search in searches.items()}


MODEL_PARAMETERS = ("nf", "ea")


def model_parameters(folder=None):
    """NF and EA of the npn13G2 model card, read from the kit's HBT model file."""
    path = (folder or kit.models_folder()) / "sg13g2_hbt_mod.lib"
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise RelationsError(f"{path}: no such model file") from None
    start = text.lower().find(f".subckt {kit.NPN.lower()} ")
    end = text.lower().find(".ends", start)
    if start < 0 or end < 0:
        raise RelationsError(f"{path}: no subcircuit {kit.NPN}")
    found = {}
    for line in text[start:end].splitlines():
        words = line.lstrip("+ ").replace("=", " = ").split()
        if len(words) >= 3 and words[1] == "=" and words[0].lower() in MODEL_PARAMETERS:
            found[words[0].lower()] = spice.parse_number(words[2].strip("'"))
    missing = [name for name in MODEL_PARAMETERS if name not in found]
    if missing:
        raise RelationsError(f"{path}: {kit.NPN} sets no {', '.join(missing)}")
    return {"file": path.name, **found}


def temperatures(step):
    count = round((HIGH - LOW) / step)
    return [LOW + i * step for i in range(count + 1)]


def header(title, corner=CORNER):
    lines = [title] + kit.corners()[corner].model_lines()
    return "\n".join(lines)


def units(name, node, count):
    return "\n".join(f"X{name}_{i} {node} {node} 0 0 {kit.NPN} Nx=1" for i in range(1, count + 1))


def ptat(current):
    return f"I={current:.6e}*(temper+{ZERO_CELSIUS})/({NOMINAL}+{ZERO_CELSIUS})"


def sweep_command(step):
    return f"dc temp {LOW:g} {HIGH:g} {step:g}"


def deck(title, body, control):
    lines = [header(title), *body, ".control", "set wr_singlescale", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistor_deck(lengths=CALIBRATION_LENGTHS, width=RESISTOR_WIDTH):
    body, measures = [], []
    for index, length in enumerate(lengths, 1):
        body += [f"V{index} r{index} 0 1", f"XR{index} r{index} 0 0 {kit.RESISTOR} w={width}u l={length}u"]
        measures.append(f"let r{index} = -1/i(v{index})")
    control = ["op", *measures, *(f'echo "r{index} = $&r{index}"' for index in range(1, len(lengths) + 1))]
    vectors = " ".join(f"r{index}" for index in range(1, len(lengths) + 1))
    control += [sweep_command(FINE_STEP), *measures, f"wrdata resistor.txt {vectors}"]
    return deck("rppd calibration", body, control)


VBE_CASES = (("probe_fixed", PROBE_CURRENT, False), ("probe_ptat", PROBE_CURRENT, True),
             ("plan_fixed", PLAN_CURRENT, False), ("plan_ptat", PLAN_CURRENT, True))


def vbe_deck():
    body = []
    for name, current, proportional in VBE_CASES:
        source = f"B{name} 0 {name} {ptat(current)}" if proportional else f"I{name} 0 {name} {current:.6e}"
        body += [source, units(f"Q{name}", name, 1)]
    vectors = " ".join(f"v({name})" for name, _, _ in VBE_CASES)
    return deck("npn13G2 unit Vbe", body, [sweep_command(FINE_STEP), f"wrdata vbe.txt {vectors}"])


PAIR_CASES = (("probe", PROBE_CURRENT), ("plan", PLAN_CURRENT))


def pair_deck():
    """Q1 of one unit and Q2 of eight at the same current per device, with one point at 300 K."""
    body = [f".options temp={ROOM_KELVIN - ZERO_CELSIUS:.2f}"]
    differences = [f"let d{name} = v({name}1) - v({name}8)" for name, _ in PAIR_CASES]
    control = ["op", *differences]
    for name, current in PAIR_CASES:
        body += [f"I{name}1 0 {name}1 {current:.6e}", units(f"Q{name}1", f"{name}1", 1)]
        body += [f"I{name}8 0 {name}8 {current:.6e}", units(f"Q{name}8", f"{name}8", AREA_RATIO)]
        control.append(f'echo "delta_vbe_{name} = $&d{name}"')
    vectors = " ".join(f"d{name}" for name, _ in PAIR_CASES)
    control += [sweep_command(FINE_STEP), *differences, f"wrdata pair.txt {vectors}"]
    return deck("npn13G2 8:1 pair", body, control)


# the amplifier saturates at +-10 mV, so the mirrors never pass 10 uA and Newton cannot wander off
# to huge node voltages, which it does from the -40 C start of the sweep with an unbounded amplifier
AMPLIFIER_GAIN = 1e4
AMPLIFIER_SWING = 10e-3
MIRROR_GM = 1e-3
CORE_FIGURES = ("vref", "current", "ratio", "r1", "offset")
CURRENT_WINDOW = (0.5, 1.5)
RATIO_TOLERANCE = 1e-4


STARTUP_CURRENT = 1e-6
STARTUP_SCALE = 0.5e-6


def startup_current(branch_current):
    return STARTUP_CURRENT * math.exp(-((branch_current / STARTUP_SCALE) ** 2))


def core_deck(count, ratio, tc1, tc2, resistance=R1):
    # the mirrors give a smooth max(I, 0), so no branch can run backwards into a negative solution
    current = f"{MIRROR_GM:g}*(v(ctrl)+sqrt(v(ctrl)*v(ctrl)+1e-12))/2"
    mirror = f"I={current}"
    body = [
        f"Bamp ctrl 0 V={AMPLIFIER_SWING:g}*tanh({AMPLIFIER_GAIN:g}*(v(x)-v(y))/{AMPLIFIER_SWING:g})",
        f"Ba 0 x {mirror}",
        f"Bb 0 y {mirror}",
        f"Bc 0 vref {mirror}",
        # a state of almost no current also solves the cell, so x gets a start-up current that fades
        # as exp(-(I/0.5 uA)^2) with the branch current; core_point checks that it is negligible
        f"Bstart 0 x I={STARTUP_CURRENT:g}*exp(-({current})*({current})/{STARTUP_SCALE ** 2:g})",
        units("Q1", "x", count),
        f"R1 y q2 {resistance:.9g} tc1={tc1:.9g} tc2={tc2:.9g}",
        units("Q2", "q2", AREA_RATIO * count),
        f"R2 vref q3 {resistance * ratio:.9g} tc1={tc1:.9g} tc2={tc2:.9g}",
        units("Q3", "q3", count),
    ]
    control = [
        "op",
        f"let current = {current}",
        "let ratio = (v(vref) - v(q3)) / (v(y) - v(q2))",
        "let r1 = (v(y) - v(q2)) / current",
        "let offset = v(x) - v(y)",
        'echo "vref = $&v(vref)"',
        'echo "current = $&current"',
        'echo "ratio = $&ratio"',
        'echo "r1 = $&r1"',
        'echo "offset = $&offset"',
        sweep_command(CORE_STEP),
        f"let current = {current}",
        "wrdata core.txt v(vref) current",
    ]
    return deck(f"three-branch core n={count} ratio={ratio:.6f}", body, control)


def figures(result, names):
    missing = [name for name in names if name not in result.figures]
    if missing:
        raise RelationsError(f"{result.folder}: no value printed for {', '.join(missing)}")
    return {name: result.figures[name] for name in names}


def sweep(result, file, columns, step):
    rows = result.table(file, columns)
    expected = temperatures(step)
    found = [row[0] for row in rows]
    if len(found) != len(expected) or any(abs(a - b) > 1e-6 for a, b in zip(found, expected)):
        raise RelationsError(
            f"{result.folder / file}: {len(found)} temperatures from {found[0]:g} to {found[-1]:g}, "
            f"expected {len(expected)} from {LOW:g} to {HIGH:g} in steps of {step:g}"
        )
    return rows


def at(rows, column, celsius):
    for row in rows:
        if abs(row[0] - celsius) < 1e-6:
            return row[column]
    raise RelationsError(f"no point at {celsius} C")


def slope(rows, column, celsius, step=FINE_STEP):
    return (at(rows, column, celsius + step) - at(rows, column, celsius - step)) / (2 * step)


FIT_TOLERANCE = 1e-5


def resistor_figures(result, lengths=CALIBRATION_LENGTHS, resistance=R1):
    """The rppd length for `resistance` at 27 C and the temperature coefficients of that device.

    R is linear in l at every temperature, so two lengths give the device of any length.
    """
    values = figures(result, ["r1", "r2"])
    (l1, l2), (r1, r2) = lengths, (values["r1"], values["r2"])
    if not r2 > r1 > 0:
        raise RelationsError(f"{result.folder}: rppd of {l1} um and {l2} um measure {r1} and {r2} ohm")
    length = l1 + (resistance - r1) * (l2 - l1) / (r2 - r1)

    rows = sweep(result, "resistor.txt", 3, FINE_STEP)
    offsets = numpy.array([row[0] - NOMINAL for row in rows])
    values = numpy.array([row[1] + (row[2] - row[1]) * (length - l1) / (l2 - l1) for row in rows])
    second, first, nominal = numpy.polyfit(offsets, values, 2)
    fitted = nominal + first * offsets + second * offsets**2
    residual = float(numpy.max(numpy.abs(fitted / values - 1)))
    if residual > FIT_TOLERANCE:
        raise RelationsError(f"{result.folder}: a quadratic misses rppd by {residual:.1e} of its value")
    return {
        "run": result.name,
        "width_um": RESISTOR_WIDTH,
        "length_um": length,
        "resistance_27_ohm": float(nominal),
        "tc1_per_k": float(first / nominal),
        "tc2_per_k2": float(second / nominal),
        "fit_residual": residual,
    }


def vbe_figures(result):
    rows = sweep(result, "vbe.txt", 1 + len(VBE_CASES), FINE_STEP)
    found = {"run": result.name, "corner": CORNER}
    for column, (name, current, proportional) in enumerate(VBE_CASES, 1):
        vbe, gradient = at(rows, column, NOMINAL), slope(rows, column, NOMINAL)
        found[name] = {
            "current_a": current,
            "ptat": proportional,
            "vbe_27_v": vbe,
            "slope_27_v_per_k": gradient,
            "mean_slope_v_per_k": (at(rows, column, HIGH) - at(rows, column, LOW)) / (HIGH - LOW),
            "extrapolated_0k_v": vbe - gradient * kelvin(NOMINAL),
            "gain": ptat_gain(gradient),
        }
    return found


def pair_figures(result):
    names = [f"delta_vbe_{name}" for name, _ in PAIR_CASES]
    point = figures(result, names)
    rows = sweep(result, "pair.txt", 1 + len(PAIR_CASES), FINE_STEP)
    found = {"run": result.name, "corner": CORNER}
    for column, (name, current) in enumerate(PAIR_CASES, 1):
        value = point[f"delta_vbe_{name}"]
        if not 0 < value < 0.2:
            raise RelationsError(f"{result.folder}: dVbe of {value} V at 300 K is no pair at work")
        found[name] = {
            "current_a": current,
            "delta_vbe_300_v": value,
            "delta_vbe_low_v": at(rows, column, LOW),
            "delta_vbe_27_v": at(rows, column, NOMINAL),
            "delta_vbe_high_v": at(rows, column, HIGH),
            "slope_27_v_per_k": slope(rows, column, NOMINAL),
        }
    return found


def core_point(result, ratio):
    values = figures(result, CORE_FIGURES)
    rows = sweep(result, "core.txt", 3, CORE_STEP)
    lowest = min(row[2] for row in rows)
    if not CURRENT_WINDOW[0] <= values["current"] / BRANCH_CURRENT <= CURRENT_WINDOW[1]:
        raise RelationsError(f"{result.folder}: branch current {values['current']:.3e} A at 27 C, not the cell's")
    if startup_current(lowest) > 1e-12 * lowest:
        raise RelationsError(f"{result.folder}: the start-up current is not negligible at {lowest:.3e} A")
    if abs(values["ratio"] / ratio - 1) > RATIO_TOLERANCE:
        raise RelationsError(f"{result.folder}: R2/R1 measures {values['ratio']}, not {ratio}")
    return {
        "run": result.name,
        "ratio": ratio,
        "tc_ppm": tc.box_curve([row[0] for row in rows], [row[1] for row in rows]),
        "vref_27_v": values["vref"],
        "current_27_a": values["current"],
        "r1_ohm": values["r1"],
        "offset_v": values["offset"],
    }


def run_count(searches=SEARCH_COUNT, studies=STUDY_UNITS):
    return 3 + searches * len(studies)


def study(simulator, searches=SEARCH_COUNT, studies=STUDY_UNITS, bracket=RATIO_BRACKET):
    devices = simulator.run_all({"resistor": resistor_deck(), "vbe": vbe_deck(), "pair": pair_deck()})
    resistor = resistor_figures(devices["resistor"])
    found = {
        "model": model_parameters(),
        "resistor": resistor,
        "vbe": vbe_figures(devices["vbe"]),
        "pair": pair_figures(devices["pair"]),
    }

    points = {count: [] for count in studies}

    def evaluate(asked):
        names = {count: f"core_n{count}_{len(points[count]) + 1:02d}" for count in asked}
        decks = {
            names[count]: core_deck(count, ratio, resistor["tc1_per_k"], resistor["tc2_per_k2"])
            for count, ratio in asked.items()
        }
        results = simulator.run_all(decks)
        values = {}
        for count, ratio in asked.items():
            point = core_point(results[names[count]], ratio)
            points[count].append(point)
            values[count] = point["tc_ppm"]
        return values

    minima = golden_section(evaluate, {count: bracket for count in studies}, searches)
    found["core"] = core_table(minima, points)
    found["search"] = {"method": "golden section", "bracket": list(bracket), "count": searches}
    found["stretch"] = stretch_record(found["core"])
    return found


def core_table(minima, points):
    """The optimum of each unit count, from its search minimum and the points the search ran."""
    core = {}
    for count, minimum in minima.items():
        best = next(point for point in points[count] if point["ratio"] == minimum.x)
        core[str(count)] = {
            "units": [count, AREA_RATIO * count, count],
            "unit_current_a": best["current_27_a"] / count,
            "optimum": best,
            "gain": cell_gain(best["ratio"]),
            "bracket": [minimum.low, minimum.high],
            "runs": len(points[count]),
            "points": points[count],
        }
    return core


def stretch_record(core, window=STRETCH_WINDOW):
    """Whether the output at the optimum ratio of any unit count lies in the window, ends included."""
    if not core:
        raise RelationsError("no core entry to hold against the stretch window")
    low, high = window
    outputs = [entry["optimum"]["vref_27_v"] for entry in core.values()]
    highest = max(outputs)
    return {
        "window_v": [low, high],
        "highest_vref_v": highest,
        "reached": any(low <= vref <= high for vref in outputs),
        "shortfall_v": low - highest,
    }


def document_values():
    return {key: dict(entry) for key, entry in DOCUMENTS.items()}


def millivolts(value, digits=2):
    return f"{value * 1e3:.{digits}f} mV"


def volts(value, digits=3):
    return f"{value:.{digits}f} V"


def per_kelvin(value, digits=3):
    return f"{value * 1e3:+.{digits}f} mV/K"


def table(widths, header, rows):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def section(title, level="-"):
    return [title, level * len(title), ""]


def core_rows(core):
    rows = []
    for entry in core.values():
        best = entry["optimum"]
        rows.append([
            ":".join(str(u) for u in entry["units"]),
            f"{entry['unit_current_a'] * 1e6:.3g} uA",
            f"{best['ratio']:.3f}",
            f"{(entry['bracket'][1] - entry['bracket'][0]) / 2:.4f}",
            f"{entry['gain']:.2f}",
            volts(best["vref_27_v"], 4),
            f"{best['tc_ppm']:.2f}",
            best["run"],
        ])
    return rows


def stretch_paragraph(stretch, activation_energy):
    low, high = stretch["window_v"]
    verdict = "reaches" if stretch["reached"] else "does not reach"
    opening = f"The plain three-branch cell {verdict} the stretch window of {low:.2f} V to {high:.2f} V."
    if stretch["highest_vref_v"] >= low:
        return f"{opening} Its highest output at the optimum ratio is {volts(stretch['highest_vref_v'], 4)}."
    return (
        f"{opening} At the optimum ratio its output stays at least {stretch['shortfall_v'] * 1e3:.0f} mV below "
        "the window for every n in the table. The zero-TC output follows the Vbe extrapolated to 0 K, which lies "
        "below the documents' silicon value at both currents of the Vbe table. The npn13G2 model card sets the "
        f"activation energy of the saturation current to EA = {activation_energy:g} eV, and the plan attributes "
        "the low level to the narrower bandgap of the SiGe base. A larger ratio would raise the output only by "
        "giving up TC, and this study does not make that trade. A scaled output stays the rival design of the "
        "stretch row."
    )


def render(data):
    documents = data["documents"]
    recomputed = data["recomputed"]
    kit_data = data["kit"]
    vbe, pair, core = kit_data["vbe"], kit_data["pair"], kit_data["core"]
    resistor = kit_data["resistor"]
    model = kit_data["model"]
    plan = vbe["plan_fixed"]
    plan_ptat = vbe["plan_ptat"]
    probe_fixed, probe_ptat = vbe["probe_fixed"], vbe["probe_ptat"]
    first_order = -plan_ptat["slope_27_v_per_k"] / pair["plan"]["slope_27_v_per_k"]

    def value(key):
        return documents[key]["value"]

    def analytic(temperature_kelvin, emission=1.0):
        return millivolts(emission * delta_vbe(temperature_kelvin))

    plan_na = f"{PLAN_CURRENT * 1e9:.1f} nA"
    primer, practice = f"*{PRIMER}*", f"*{PRACTICE}*"

    lines = [f".. Generated by ``{COMMAND}``. Edit desgap/relations.py, not this file.", ""]
    lines += ["Reference relations", "===================", ""]
    lines += [
        "This page recomputes the relations of the reference documents and sets them beside the kit's own "
        f"figures. Every kit figure comes from batch ngspice at the {data['corner']} corner of the specification "
        f"(typical npn13G2 and rppd models), made by ``{COMMAND}``. Each table names the run that made its "
        f"figures, and the run folders lie in build/relations/. The command makes {data['runs']} runs in all.",
        "",
    ]

    lines += section("The documents' relations")
    lines += [
        f"The primer ({primer}) gives the slopes of Vbe and Vt and derives K from them, and "
        f"{practice} gives the resistor ratio of its Brokaw cell. The table recomputes each relation with the "
        "exact thermal voltage kT/q.",
        "",
    ]
    lines += table(
        [34, 22, 22, 22],
        ["Relation", "Documents", "Recomputed", "Source"],
        [
            ["Vt at 300 K", millivolts(value("vt_300_v"), 1), millivolts(recomputed["vt_300_v"]), "primer, section 1"],
            ["dVt/dT", per_kelvin(value("vt_slope_v_per_k")), per_kelvin(recomputed["vt_slope_v_per_k"], 4),
             "primer, section 1"],
            ["dVbe = Vt ln 8 at 300 K", f"{millivolts(recomputed['delta_vbe_rounded_vt_v'])} from the rounded Vt",
             millivolts(recomputed["delta_vbe_300_v"]), "primer, section 2"],
            ["d(dVbe)/dT = (k/q) ln 8", "", per_kelvin(recomputed["delta_vbe_slope_v_per_k"], 4), "primer, section 2"],
            [f"K for a Vbe slope of {value('vbe_slope_v_per_k') * 1e3:.1f} mV/K", f"{value('gain'):.1f}",
             f"{recomputed['gain']:.2f}", "primer, section 3"],
            ["K Vt at 300 K", f"about {value('gain_vt_v'):.2f} V", volts(recomputed["gain_vt_v"]), "primer, section 3"],
            [f"Vref = {value('vbe_sum_v'):.1f} V + K Vt", f"{value('vref_range_v')[0]:.2f} V to "
             f"{value('vref_range_v')[1]:.2f} V", volts(recomputed["vref_sum_v"]), "primer, section 3"],
            ["R2/R1 of the Brokaw cell, N = 8", f"about {value('ratio'):.1f}", "", "practice, section 2.1"],
        ],
    )
    lines += [
        f"The primer's K is {(1 - value('gain') / recomputed['gain']) * 100:.1f} % below the value its own slopes "
        "give. Its own sum of Vbe and K Vt also lies below the output it quotes.",
        "",
        "In the three-branch cell of this project the amplifier holds x and y equal, so one current "
        "dVbe/R1 flows in every branch, and vref = Vbe3 + (R2/R1) dVbe with dVbe = Vt ln 8. Comparing "
        "this with vref = Vbe + K Vt gives R2/R1 = K / ln 8 for an ideal cell, which is "
        f"{recomputed['cell_ratio_quoted_gain']:.2f} for the quoted K and {recomputed['cell_ratio_gain']:.2f} "
        f"for the recomputed one. In the two-transistor Brokaw cell both collector currents cross the "
        f"shared emitter resistor, which doubles the PTAT term, so the same K needs a ratio of "
        f"{recomputed['brokaw_ratio_quoted_gain']:.2f} there. The document states {value('ratio'):.1f} without its "
        "equation, and neither relation gives it from K = 17.2. In the three-branch cell it would mean "
        f"K = {recomputed['gain_for_document_ratio']:.2f}, or a Vbe slope of "
        f"{per_kelvin(recomputed['vbe_slope_for_document_ratio_v_per_k'], 2)}. The value belongs to the "
        "document's own topology and resistor naming, and the project uses none of the documents' ratios.",
        "",
    ]

    lines += section("Vbe of one npn13G2 unit")
    lines += [
        "One unit with Nx = 1, base tied to collector, runs at a fixed current and at a PTAT current "
        "I(T) = I(27 C) T / 300.15 K. The plan's current per unit is "
        f"{BRANCH_CURRENT * 1e6:.0f} uA over {PLAN_UNITS} units, {plan_na}. Slopes are central "
        "differences over 26 C to 28 C, and the extrapolation to 0 K follows the tangent at 27 C. "
        f"K is the Vbe slope over k/q. All figures come from run ``{vbe['run']}``.",
        "",
    ]
    lines += table(
        [28, 18, 18, 18, 18],
        ["Figure", "Documents", f"{PROBE_CURRENT * 1e6:.0f} uA", plan_na, "Run"],
        [
            ["Vbe at 27 C", f"{value('vbe_range_v')[0]:.2f} V to {value('vbe_range_v')[1]:.2f} V",
             volts(probe_fixed["vbe_27_v"], 4), volts(plan["vbe_27_v"], 4), vbe["run"]],
            ["Vbe slope at 27 C, fixed current",
             f"{value('vbe_slope_range_v_per_k')[1] * 1e3:.1f} to {value('vbe_slope_range_v_per_k')[0] * 1e3:.0f} mV/K",
             per_kelvin(probe_fixed["slope_27_v_per_k"]), per_kelvin(plan["slope_27_v_per_k"]), vbe["run"]],
            ["Vbe slope at 27 C, PTAT current", "", per_kelvin(probe_ptat["slope_27_v_per_k"]),
             per_kelvin(plan_ptat["slope_27_v_per_k"]), vbe["run"]],
            ["Mean Vbe slope, -40 C to 125 C, fixed current", "", per_kelvin(probe_fixed["mean_slope_v_per_k"]),
             per_kelvin(plan["mean_slope_v_per_k"]), vbe["run"]],
            ["Vbe extrapolated to 0 K, fixed current",
             f"{value('vg0_range_v')[0]:.2f} V to {value('vg0_range_v')[1]:.1f} V",
             volts(probe_fixed["extrapolated_0k_v"]), volts(plan["extrapolated_0k_v"]), vbe["run"]],
            ["K from the slope at PTAT current", f"{value('gain'):.1f}", f"{probe_ptat['gain']:.2f}",
             f"{plan_ptat['gain']:.2f}", vbe["run"]],
        ],
    )

    lines += section("dVbe of the 8:1 pair")
    lines += [
        "Q1 of one unit and Q2 of eight units carry the same current per device, so each unit of Q2 runs at "
        "an eighth of Q1's density. The point at 300 K is an operating point at 26.85 C, and the other rows "
        f"come from the sweep of the same run, ``{pair['run']}``. The analytic columns are Vt ln 8 and "
        f"NF Vt ln 8, with the emission coefficient NF = {model['nf']:g} of the npn13G2 model card in "
        f"{model['file']}.",
        "",
    ]
    lines += table(
        [24, 15, 15, 15, 15, 16],
        ["Figure", "Vt ln 8", "NF Vt ln 8", f"{PROBE_CURRENT * 1e6:.0f} uA per device", f"{plan_na} per device",
         "Run"],
        [
            ["dVbe at -40 C", analytic(kelvin(LOW)), analytic(kelvin(LOW), model["nf"]),
             millivolts(pair["probe"]["delta_vbe_low_v"]), millivolts(pair["plan"]["delta_vbe_low_v"]), pair["run"]],
            ["dVbe at 300 K", millivolts(recomputed["delta_vbe_300_v"]), analytic(ROOM_KELVIN, model["nf"]),
             millivolts(pair["probe"]["delta_vbe_300_v"]), millivolts(pair["plan"]["delta_vbe_300_v"]), pair["run"]],
            ["dVbe at 125 C", analytic(kelvin(HIGH)), analytic(kelvin(HIGH), model["nf"]),
             millivolts(pair["probe"]["delta_vbe_high_v"]), millivolts(pair["plan"]["delta_vbe_high_v"]), pair["run"]],
            ["d(dVbe)/dT at 27 C", per_kelvin(recomputed["delta_vbe_slope_v_per_k"], 4),
             per_kelvin(recomputed["delta_vbe_slope_v_per_k"] * model["nf"], 4),
             per_kelvin(pair["probe"]["slope_27_v_per_k"], 4), per_kelvin(pair["plan"]["slope_27_v_per_k"], 4),
             pair["run"]],
        ],
    )

    lines += section("Ideal-amplifier core")
    search = kit_data["search"]
    lines += [
        "The study deck is the three-branch cell of the plan with ideal elements around the kit's devices. "
        f"A behavioural amplifier of gain {AMPLIFIER_GAIN:g} compares x with y and sets one current for three "
        "ideal mirrors, so the branches carry equal currents and x sits "
        f"{core[str(STUDY_UNITS[-1])]['optimum']['offset_v'] * 1e6:.2f} uV above y at 27 C. "
        "Q1 has n units at x, Q2 has 8n units below R1 at y, and Q3 has n units below R2 at vref, each unit "
        "its own npn13G2 instance with Nx = 1.",
        "",
        f"R1 is {R1 / 1e3:.0f} kOhm at 27 C, so the branch current is about {BRANCH_CURRENT * 1e6:.0f} uA, and "
        "R2 is R2/R1 times R1. Both are linear resistors with the temperature coefficients of an rppd of "
        f"{resistor['width_um']:.0f} um by {resistor['length_um']:.3f} um, the device that makes {R1 / 1e3:.0f} "
        f"kOhm at 27 C. Run ``{resistor['run']}`` sweeps that rppd, and a quadratic fit gives "
        f"tc1 = {resistor['tc1_per_k'] * 1e6:.1f} ppm/K and tc2 = {resistor['tc2_per_k2'] * 1e6:.3f} ppm/K², "
        f"within {resistor['fit_residual']:.0e} of the model at every point. The ratio then holds at "
        "every temperature, as it does for the identical series and parallel units of bg_res. The rppd model "
        "itself stays out of the loop, because its internal nodes kept the ideal loop from converging at some "
        "ratios, and one such run hung in ngspice's transient operating point.",
        "",
        "A start-up current into x that fades to nothing at the operating point removes the zero-current "
        "solution of the ideal cell.",
        "",
        f"Each run sweeps -40 C to 125 C in {CORE_STEP:.0f} C steps and gives the box TC. With ideal mirrors "
        "Vbe3 and dVbe do not depend on R2, so vref is affine in R2/R1 at every temperature, and the box TC "
        "is then quasi-convex in the ratio with a single minimum. A golden-section search over "
        f"R2/R1 = {search['bracket'][0]:.1f} to {search['bracket'][1]:.1f} with {search['count']} runs for each n "
        "finds it, and the final bracket width bounds the ratio's error. The runs are named "
        "``core_n<n>_<step>``.",
        "",
    ]
    rows = core_rows(core)
    rows.append([
        "documents", "", f"{value('ratio'):.1f} in their own topology", "", f"{value('gain'):.1f}",
        f"{value('vref_range_v')[0]:.2f} V to {value('vref_range_v')[1]:.2f} V", "", "",
    ])
    lines += table(
        [12, 12, 12, 12, 10, 14, 12, 16],
        ["Q1:Q2:Q3 units", "Q3 current per unit", "Optimum R2/R1", "Bracket half-width", "K = (R2/R1) ln 8",
         "vref at 27 C", "Box TC (ppm/C)", "Run at the optimum"],
        rows,
    )
    lines += [
        "These runs replace the plan's probes, which found ratios of about 6.1 for 1:8:1 units and 7.45 for "
        "16:128:16. At the plan's density the first-order ratio, the PTAT-current Vbe slope over the pair's "
        f"d(dVbe)/dT, is {first_order:.3f}. It differs from the box optimum at n = {PLAN_UNITS} because the "
        "cell's current is dVbe/R1 with rppd's own temperature coefficient rather than exactly PTAT, and because "
        "the box method weighs the curvature of Vbe over the whole span rather than the slope at 27 C.",
        "",
    ]

    lines += section("The stretch window")
    lines += [stretch_paragraph(kit_data["stretch"], model["ea"]), ""]
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="desgap relations", description="Recompute the reference relations from the kit.")
    parser.add_argument("--out", type=Path, default=Path("build/relations.json"))
    parser.add_argument("--doc", type=Path, default=Path("doc/relations.rst"))
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    started = time.monotonic()
    runs = arguments.out.parent / arguments.out.stem
    simulator = spice.Simulator(runs, jobs=arguments.jobs, runs=run_count())
    try:
        kit_data = study(simulator)
    except (spice.SpiceError, RelationsError, SearchError, tc.TcError, kit.KitError) as error:
        print(f"relations: {error}", file=sys.stderr)
        return 1

    data = {
        "command": COMMAND,
        "corner": CORNER,
        "runs": simulator.started,
        "run_folder": str(runs),
        "seconds": round(time.monotonic() - started, 1),
        "documents": document_values(),
        "recomputed": document_relations(),
        "kit": kit_data,
    }
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(json.dumps(data, indent=2) + "\n")
    arguments.doc.parent.mkdir(parents=True, exist_ok=True)
    arguments.doc.write_text(render(data))
    print(f"relations: {simulator.started} runs in {data['seconds']} s, {arguments.out}, {arguments.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
