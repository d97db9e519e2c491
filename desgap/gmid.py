"""Each gm/ID table holds one device at one MOS process, over temperature, drawn length and
|VDS|, with |VGS| swept from zero to the top of the sweep and the source tied to the bulk.
Widths, currents, capacitances and noise are per um of drawn width at the table's finger
width, so a device of the same finger width and any finger count scales with W. The noise
columns are the model's own drain-current contributions, thermal (white) noise and flicker
noise at 10 kHz, both in A^2/Hz per um.

The kit's model is fitted for L from 0.45 um (nmos) or 0.40 um (pmos) to 10 um and W from
0.3 um to 10 um per finger. The 15 um and 20 um rows of the full table lie outside that
range and are the model's own extrapolation. At 20 um, -40 C and 0.8 V the nmos gds even
turns negative near |VGS| = 1.5 V, so gm/gds is interpolated linearly and keeps the model's
sign. Fingers much narrower than the table's 5 um are not covered by the per-um scaling.
"""

import argparse
import json
import math
import os
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from desgap import kit, spice

COLUMNS = (
    "vgs",
    "id_per_um",
    "gm_id",
    "gm_gds",
    "cgg_per_um",
    "ft",
    "thermal_per_um",
    "flicker_per_um",
    "vdsat",
    "vth",
)
# interpolated in the logarithm, since they span decades along the sweep and scale as powers of L
LOGARITHMIC = {"id_per_um", "cgg_per_um", "ft", "thermal_per_um", "flicker_per_um"}
POSITIVE = ("id_per_um", "cgg_per_um", "thermal_per_um", "flicker_per_um")
SAVED = ("ids", "gm", "gds", "cgg", "sid", "sfl", "vdss", "vth", "lp_ef")
FLICKER_HZ = 1e4
MODEL_LENGTHS = {kit.NMOS: (0.45, 10.0), kit.PMOS: (0.40, 10.0)}


class GmidError(RuntimeError):
    pass


@dataclass(frozen=True)
class Grid:
    devices: tuple
    processes: tuple
    temperatures: tuple
    lengths: dict
    vds: tuple
    vgs_stop: float
    vgs_step: float
    width: float = 5.0
    fingers: int = 1

    def runs(self):
        return [(d, p, t) for d in self.devices for p in self.processes for t in self.temperatures]

    def points(self):
        count = round(self.vgs_stop / self.vgs_step) + 1
        if abs((count - 1) * self.vgs_step - self.vgs_stop) > 1e-9:
            raise GmidError(f"the VGS step {self.vgs_step} V does not divide {self.vgs_stop} V")
        return count


LENGTHS = (0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 5.0, 7.0, 10.0, 15.0, 20.0)
FULL = Grid(
    devices=(kit.NMOS, kit.PMOS),
    processes=kit.MOS_PROCESSES,
    temperatures=(-40.0, 27.0, 125.0),
    lengths={kit.NMOS: (0.45,) + LENGTHS, kit.PMOS: (0.40,) + LENGTHS},
    vds=(0.3, 0.5, 0.8, 1.2, 1.6, 2.0, 2.6, 3.3),
    vgs_stop=3.3,
    vgs_step=0.01,
)
FIXTURE = Grid(
    devices=(kit.NMOS,),
    processes=("tt",),
    temperatures=(27.0,),
    lengths={kit.NMOS: (1.0, 2.0)},
    vds=(0.8, 1.5),
    vgs_stop=2.0,
    vgs_step=0.02,
)

# the operating points that the amplifier sizing reads at its default targets, for its tests
SIZING = Grid(
    devices=(kit.NMOS, kit.PMOS),
    processes=("tt",),
    temperatures=(27.0, 125.0),
    lengths={kit.NMOS: (10.0, 20.0), kit.PMOS: (3.0, 10.0)},
    vds=(0.5, 0.8, 2.2),
    vgs_stop=2.0,
    vgs_step=0.02,
)


def model_range(device, lengths):
    low, high = MODEL_LENGTHS[device]
    text = f"The model is fitted for L from {low:.2f} um to {high:g} um and W from 0.3 um to 10 um per finger."
    outside = [f"{length:g} um" for length in lengths if not low <= length <= high]
    if outside:
        return f"{text} The rows at L = {' and '.join(outside)} lie outside it."
    return f"{text} Every row lies inside it."


def file_name(device, process):
    return f"{device}_{process}.json"


def run_name(device, process, temp):
    return f"{device}_{process}_{temp:+.0f}C".replace("+", "p").replace("-", "m")


def instance(index, device):
    return f"@n.xl{index}.n{device}"


def deck(device, process, temp, grid):
    """One run: every length of the grid in parallel on shared gate and drain, swept at each VDS."""
    sign = -1 if device == kit.PMOS else 1
    lengths = grid.lengths[device]
    lines = [f"gm/ID {device} {process} {temp:g} C", f".temp {temp:g}"]
    lines += kit.Corner(process, process=process).model_lines()
    lines += ["vd d 0 0", "vg g 0 0"]
    for index, length in enumerate(lengths):
        lines.append(f"xl{index} d g 0 0 {device} w={grid.width:g}u l={length:g}u ng={grid.fingers}")
    vectors = {index: " ".join(f"{instance(index, device)}[{name}]" for name in SAVED) for index in range(len(lengths))}
    lines += [".control", "set wr_singlescale", "save " + " ".join(vectors.values())]
    for column, vds in enumerate(grid.vds):
        lines.append(f"alter vd dc={sign * vds:g}")
        lines.append(f"dc vg 0 {sign * grid.vgs_stop:g} {sign * grid.vgs_step:g}")
        for index in vectors:
            lines.append(f"wrdata l{index}_v{column}.txt {vectors[index]}")
    lines += [f'echo "sweeps = {len(grid.vds)}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def derive(rows, grid, where):
    """The table columns from the saved model quantities of one sweep."""
    raw = np.array(rows, dtype=float)
    if raw.shape[0] != grid.points():
        raise GmidError(f"{where}: {raw.shape[0]} sweep points, expected {grid.points()}")
    vgs, ids, gm, gds, cgg, sid, sfl, vdss, vth, ef = raw.T
    width = grid.width
    # gm and gds keep their sign, because leakage makes gm negative near VGS = 0 at -40 C
    for name, values in (("ids", ids), ("cgg", cgg), ("sid", sid), ("sfl", sfl)):
        if not np.all(values > 0):
            raise GmidError(f"{where}: {name} is not positive at every point of the sweep")
    columns = {
        "vgs": np.abs(vgs),
        "id_per_um": ids / width,
        "gm_id": gm / ids,
        "gm_gds": gm / gds,
        "cgg_per_um": cgg / width,
        "ft": gm / (2 * math.pi * cgg),
        "thermal_per_um": sid / width,
        "flicker_per_um": sfl / FLICKER_HZ**ef / width,
        "vdsat": vdss,
        "vth": vth,
    }
    return np.stack([columns[name] for name in COLUMNS], axis=-1)


def collect(result, device, grid):
    """Curves of one run, indexed by length and VDS."""
    curves = []
    for index in range(len(grid.lengths[device])):
        row = []
        for column in range(len(grid.vds)):
            file = f"l{index}_v{column}.txt"
            row.append(derive(result.table(file, 1 + len(SAVED)), grid, result.folder / file))
        curves.append(row)
    return curves


def rounded(value):
    if isinstance(value, list):
        return [rounded(item) for item in value]
    return float(f"{value:.7g}")


def dump(table):
    """JSON with one curve a line, so that a changed table reads as a diff of curves."""

    def nest(value, depth, indent):
        if depth == 3:
            return indent + json.dumps(value, separators=(",", ":"))
        inner = ",\n".join(nest(item, depth + 1, indent + " ") for item in value)
        return f"{indent}[\n{inner}\n{indent}]"

    lines = [f" {json.dumps(key)}: {json.dumps(value)}," for key, value in table.items() if key != "curves"]
    lines.append(' "curves":')
    lines.append(nest(table["curves"], 0, " "))
    return "{\n" + "\n".join(lines) + "\n}\n"


def extract(out, grid=FULL, jobs=None, work="build/gmid-runs", command=""):
    """Run the whole grid, one run per device, process and temperature, and write one file each."""
    out = Path(out)
    plan = grid.runs()
    simulator = spice.Simulator(work, jobs=jobs, runs=len(plan))
    decks = {run_name(*entry): deck(*entry, grid) for entry in plan}
    results = simulator.run_all(decks, expect=["sweeps"])

    # one file a device and process
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for device in grid.devices:
        for process in grid.processes:
            curves = [collect(results[run_name(device, process, temp)], device, grid) for temp in grid.temperatures]
            table = {
                "command": command,
                "device": device,
                "process": process,
                "width_um": grid.width,
                "fingers": grid.fingers,
                "flicker_hz": FLICKER_HZ,
                "model_range": model_range(device, grid.lengths[device]),
                "temperatures": list(grid.temperatures),
                "lengths_um": list(grid.lengths[device]),
                "vds": list(grid.vds),
                "columns": list(COLUMNS),
                "curves": rounded(np.array(curves).tolist()),
            }
            path = out / file_name(device, process)
            partial = path.with_suffix(".json.partial")
            partial.write_text(dump(table))
            os.replace(partial, path)
            written.append(path)
    return written, simulator.started


@dataclass(frozen=True)
class Point:
    device: str
    process: str
    temp: float
    l: float
    vds: float
    vgs: float
    id_per_um: float
    gm_id: float
    gm_gds: float
    cgg_per_um: float
    ft: float
    thermal_per_um: float
    flicker_per_um: float
    vdsat: float
    vth: float

    def width(self, current):
        """Drawn width in um that carries `current` amperes at this point."""
        if not current > 0:
            raise GmidError(f"the drain current must be positive, not {current}")
        return current / self.id_per_um


def bracket(axis, value, name, logarithmic=False):
    """The neighbouring grid indices and weights for value; a value off the grid is refused."""
    low, high = axis[0], axis[-1]
    if not low - 1e-12 <= value <= high + 1e-12:
        raise GmidError(f"{name} = {value:g} is outside the table's {name} range {low:g} to {high:g}")
    for index, grid_value in enumerate(axis):
        if math.isclose(value, grid_value, rel_tol=1e-9, abs_tol=1e-12):
            return [(index, 1.0)]
    upper = next(index for index, grid_value in enumerate(axis) if grid_value > value)
    a, b, x = axis[upper - 1], axis[upper], value
    if logarithmic:
        a, b, x = math.log(a), math.log(b), math.log(x)
    share = (x - a) / (b - a)
    return [(upper - 1, 1.0 - share), (upper, share)]


class Table:
    def __init__(self, path):
        self.path = Path(path)
        try:
            text = self.path.read_text()
        except FileNotFoundError:
            raise GmidError(f"{self.path}: no such gm/ID table (make it with python3 -m desgap.gmid extract)") from None
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise GmidError(f"{self.path}: not a gm/ID table: {error}") from None
        self.load(data)

    def load(self, data):
        where = self.path
        if not isinstance(data, dict):
            raise GmidError(f"{where}: not a gm/ID table")
        needed = ("command", "device", "process", "width_um", "temperatures", "lengths_um", "vds", "columns", "curves")
        missing = [key for key in needed if key not in data]
        if missing:
            raise GmidError(f"{where}: no {', '.join(missing)}")
        if list(data["columns"]) != list(COLUMNS):
            raise GmidError(f"{where}: columns {data['columns']} are not {list(COLUMNS)}")
        self.command = data["command"]
        self.device = data["device"]
        self.process = data["process"]
        self.width = data["width_um"]

        # grid axes
        self.axes = {}
        for key in ("temperatures", "lengths_um", "vds"):
            axis = data[key]
            if not (isinstance(axis, list) and axis and all(isinstance(v, (int, float)) for v in axis)):
                raise GmidError(f"{where}: {key} is not a list of numbers")
            if any(b <= a for a, b in zip(axis, axis[1:])):
                raise GmidError(f"{where}: {key} does not rise")
            self.axes[key] = [float(v) for v in axis]
        if min(self.axes["lengths_um"]) <= 0:
            raise GmidError(f"{where}: a length is not positive")

        # curves on the grid
        shape = (len(self.axes["temperatures"]), len(self.axes["lengths_um"]), len(self.axes["vds"]))
        try:
            curves = np.array(data["curves"], dtype=float)
        except (TypeError, ValueError):
            raise GmidError(f"{where}: the curves are not a regular array of numbers") from None
        if curves.ndim != 5 or curves.shape[:3] != shape or curves.shape[4] != len(COLUMNS) or curves.shape[3] < 2:
            raise GmidError(f"{where}: curves of shape {curves.shape} do not fit the grid {shape}")
        if not np.all(np.isfinite(curves)):
            raise GmidError(f"{where}: a table value is not finite")
        if not np.all(curves[..., [COLUMNS.index(name) for name in POSITIVE]] > 0):
            raise GmidError(f"{where}: a current, capacitance or noise value is not positive")
        self.curves = curves

    def branch(self, temp, length, vds):
        """The strong side of one curve, from the peak of gm/ID to where it stops falling."""
        curve = self.curves[temp, length, vds]
        gm_id = curve[:, COLUMNS.index("gm_id")]
        # the table's rounding can repeat the peak value, so the branch starts at its last copy
        start = len(gm_id) - 1 - int(np.argmax(gm_id[::-1]))
        falling = np.diff(gm_id[start:]) < 0
        end = start + (len(falling) if falling.all() else int(np.argmin(falling))) + 1
        branch = curve[start:end]
        if not np.all(branch[:, [COLUMNS.index(name) for name in LOGARITHMIC]] > 0):
            raise GmidError(f"{self.path}: a transit frequency is not positive above the gm/ID peak")
        return branch

    def on_curve(self, temp, length, vds, gm_id):
        curve = self.branch(temp, length, vds)
        target = curve[:, COLUMNS.index("gm_id")]
        if len(curve) < 2 or not target[-1] <= gm_id <= target[0]:
            node = (
                f"{self.axes['temperatures'][temp]:g} C, L = {self.axes['lengths_um'][length]:g} um, "
                f"VDS = {self.axes['vds'][vds]:g} V"
            )
            span = f"{target[-1]:.3g} to {target[0]:.3g}"
            raise GmidError(f"{self.path}: gm/ID = {gm_id:g} is outside the swept range {span} at {node}")
        values = {}
        for index, name in enumerate(COLUMNS):
            column = curve[:, index]
            if name in LOGARITHMIC:
                column = np.log(column)
            values[name] = float(np.interp(gm_id, target[::-1], column[::-1]))
        return values

    def at(self, gm_id, l, vds, temp=27.0):
        """The interpolated point at gm/ID, L in um, |VDS| in V and temperature in C."""
        for name, value in (("gm/ID", gm_id), ("L", l), ("VDS", vds), ("temperature", temp)):
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise GmidError(f"{name} must be a finite number, not {value!r}")

        # neighbours on every axis
        temps = bracket(self.axes["temperatures"], temp, "temperature")
        lengths = bracket(self.axes["lengths_um"], l, "L", logarithmic=True)
        drains = bracket(self.axes["vds"], vds, "VDS")

        # weighted sum over the neighbours
        sums = dict.fromkeys(COLUMNS, 0.0)
        for t, wt in temps:
            for length, wl in lengths:
                for v, wv in drains:
                    values = self.on_curve(t, length, v, gm_id)
                    for name in COLUMNS:
                        sums[name] += wt * wl * wv * values[name]
        values = {name: math.exp(sums[name]) if name in LOGARITHMIC else sums[name] for name in COLUMNS}
        values["gm_id"] = gm_id
        return Point(self.device, self.process, temp, l, vds, **values)


def load(folder, device, process):
    """The table of one device at one MOS process, or at the MOS process of a kit.Corner."""
    process = getattr(process, "process", process)
    if device not in (kit.NMOS, kit.PMOS):
        raise GmidError(f"no gm/ID tables for device {device!r}")
    if process not in kit.MOS_PROCESSES:
        raise GmidError(f"unknown MOS process {process!r}")
    table = Table(Path(folder) / file_name(device, process))
    if (table.device, table.process) != (device, process):
        raise GmidError(f"{table.path}: holds {table.device} {table.process}, not {device} {process}")
    return table


def lookup(folder, device, process, gm_id, l, vds, temp=27.0):
    return load(folder, device, process).at(gm_id, l, vds, temp)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="python3 -m desgap.gmid")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("extract", help="extract the gm/ID tables with ngspice")
    command.add_argument("--out", default="build/gmid")
    command.add_argument("--jobs", type=int, default=None, help="parallel runs (default all cores)")
    command.add_argument("--work", default="build/gmid-runs", help="folder of the run folders")
    command.add_argument("--fixture", action="store_true", help="the small test table: nmos, tt, 27 C, two lengths")
    command.add_argument("--sizing-fixture", action="store_true", help="the tables that the amplifier sizing tests read")
    command = commands.add_parser("lookup", help="print the table values at one point")
    command.add_argument("--table", default="build/gmid")
    command.add_argument("--device", default=kit.NMOS, choices=(kit.NMOS, kit.PMOS))
    command.add_argument("--process", default="tt", choices=kit.MOS_PROCESSES)
    command.add_argument("--temp", type=float, default=27.0)
    command.add_argument("--gm-id", type=float, required=True)
    command.add_argument("--l", type=float, required=True, help="drawn length in um")
    command.add_argument("--vds", type=float, required=True, help="|VDS| in V")
    command.add_argument("--current", type=float, help="drain current in A, to print the width")
    args = parser.parse_args(argv)

    try:
        if args.command == "extract":
            grid = SIZING if args.sizing_fixture else FIXTURE if args.fixture else FULL
            text = shlex.join(["python3", "-m", "desgap.gmid", *argv])
            written, runs = extract(args.out, grid, args.jobs, args.work, text)
            for path in written:
                print(f"wrote {path}")
            print(f"{runs} ngspice runs")
        else:
            point = lookup(args.table, args.device, args.process, args.gm_id, args.l, args.vds, args.temp)
            for name in COLUMNS:
                print(f"{name} = {getattr(point, name):.6g}")
            if args.current is not None:
                print(f"w_um = {point.width(args.current):.6g}")
    except (GmidError, spice.SpiceError, kit.KitError) as error:
        print(f"desgap.gmid {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
