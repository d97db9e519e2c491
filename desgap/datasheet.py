import csv
import json
import math
import os
import re
import statistics
import tomllib
from pathlib import Path

from desgap import design, spec
from desgap.sizing.rules import STOPPED

VALUES = Path("build/signoff/bandgap/spec/values.csv")
SIZING = Path("build/bandgap/sizing.json")
NOISE = Path("build/bandgap/noise.json")
REPORT = Path("build/signoff/bandgap/report.json")
SCHEMATIC = Path("doc/bandgap.schematic.csv")
ROUTES = Path("build/gds/bandgap.routes.json")
SIGNOFF = Path("signoff/bandgap.toml")
OUT = Path("doc/bandgap.rst")
PICTURES = Path("doc/layout")

# the spellings of signoff's "where" column in values.csv: the corner alone, the corner with the
# row's conditions, one mismatch sample, or signoff's own statistic over the samples
WHERE = re.compile(
    r"(?P<corner>\w+)(?: sample (?P<sample>\d+)|, (?P<statistic>\S+) of \d+ samples|(?: \w+=\S+)+)?"
)


class DatasheetError(RuntimeError):
    pass


def _read_json(path, what, writer="the step that writes it"):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no {what}; run {writer} first") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    except OSError as error:
        raise DatasheetError(f"{path}: unreadable ({error.strerror})") from None


def read_values(path=VALUES, what="signoff values", writer="`signoff run signoff/bandgap.toml`"):
    """signoff's per-corner values as {row: [(where, value, unit, netlist)]}."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no {what}; run {writer} first") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"{path}: unreadable ({error})") from None
    found = {}
    for number, row in enumerate(rows, 2):
        # a short line leaves fields None, and a long one files its rest under None
        if None in row or None in row.values():
            raise DatasheetError(f"{path}:{number}: not a row of values: {row}")
        try:
            value = float(row["value"])
            found.setdefault(row["row"], []).append((row["where"], value, row["unit"], row["netlist"]))
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{path}:{number}: not a row of values: {row}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {row['row']} = {row['value']} is not a measured value")
    if not found:
        raise DatasheetError(f"{path}: no values")
    return found


def read_schematic(path=SCHEMATIC):
    """The schematic values that `make schematic-values` gathered from signoff's benches, as read_values gives."""
    return read_values(path, "schematic values", "`make schematic-values`")


def require_netlist(found, netlist, path):
    """Fail unless every value was simulated on `netlist`, as signoff's netlist column names it."""
    for row, entries in found.items():
        for where, _, _, other in entries:
            if other != netlist:
                raise DatasheetError(f"{path}: {row} at {where} is from the {other} netlist, not the {netlist} one")


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(str(c).ljust(w) for c, w in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(c).ljust(w) for c, w in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def corner_table(extracted, schematic, specification):
    """Each row at each of its corners after extraction and on the schematic, and the difference of the two."""
    corners = list(specification.corners)
    rows = []
    for row in specification.rows.values():
        after = corner_figures(row, extracted.get(row.name), corners)
        before = corner_figures(row, schematic.get(row.name), corners)
        runs = row_corners(row, specification.corners)
        for corner in corners:
            if corner in runs or after[corner] is not None or before[corner] is not None:
                rows.append([row.name, corner, _limit(row), _shown(after[corner]), _shown(before[corner]),
                             _delta(after[corner], before[corner])])
    return table(["Row", "Corner", "Limit", "Extracted", "Schematic", "Delta"], rows)


def row_corners(row, corners):
    """The corners at which signoff runs a row: a row of samples at the first typical corner, any other at each."""
    if not row.samples:
        return list(corners)
    typical = [name for name, c in corners.items() if (c.process, c.res, c.cap, c.hbt) == ("tt", "typ", "typ", "typ")]
    return typical[:1] or list(corners)[:1]


def corner_figures(row, found, corners):
    """The row's figure at each corner, None where `found` has no value there."""
    if not found:
        return dict.fromkeys(corners)
    placed = _place(row, found, corners)
    return {corner: _cell(row, placed[corner], corner) if placed[corner] else None for corner in corners}


def _shown(value):
    return "not run" if value is None else f"{value:.4g}"


def _delta(extracted, schematic):
    if extracted is None or schematic is None:
        return "none"
    return f"{extracted - schematic:+.3g}"


def _place(row, found, corners):
    """The row's values by corner, as (where, match, value, netlist); a value that fits no corner is an error."""
    placed = {corner: [] for corner in corners}
    for where, value, _, netlist in found:
        match = WHERE.fullmatch(where)
        if not match or match["corner"] not in placed:
            raise DatasheetError(f"{row.name}: where {where!r} names no corner of the specification")
        if match["statistic"] and not row.statistic:
            raise DatasheetError(f"{row.name}: where {where!r} gives a statistic to a row of single values")
        if row.statistic and not (match["sample"] or match["statistic"]):
            raise DatasheetError(f"{row.name}: where {where!r} gives no sample to a row of the {row.statistic} of samples")
        placed[match["corner"]].append((where, match, value, netlist))
    return placed


def _cell(row, entries, corner):
    given = [entry for entry in entries if entry[1]["statistic"]]
    for where, match, _, _ in given:
        if match["statistic"] != row.statistic:
            raise DatasheetError(f"{row.name}: where {where!r} gives a statistic the row does not ask for")
    if given:
        if len(given) > 1:
            raise DatasheetError(f"{row.name}: {len(given)} figures at {corner}: {', '.join(w for w, *_ in given)}")
        return given[0][2]

    # without signoff's figure, the statistic comes from the samples of one netlist
    netlists = sorted({netlist for *_, netlist in entries})
    if row.statistic and len(netlists) > 1:
        raise DatasheetError(f"{row.name}: samples of {' and '.join(netlists)} at {corner} in one statistic")
    return _worst(row, [value for _, _, value, _ in entries])


def _limit(row):
    parts = []
    if row.minimum is not None:
        parts.append(f">= {row.minimum:g}")
    if row.maximum is not None:
        parts.append(f"<= {row.maximum:g}")
    return (" ".join(parts) or row.statistic) + (f" {row.unit}" if row.unit else "")


def _worst(row, measured):
    """The value with the least margin to the row's limits, or the row's statistic over the samples."""
    if row.statistic:
        if row.statistic != "sigma":
            raise DatasheetError(f"{row.name}: no figure from signoff, and the {row.statistic} of samples is not computed here")
        if len(measured) < 2:
            raise DatasheetError(f"{row.name}: a sigma needs two samples or more, got {len(measured)}")
        # sample sigma (n - 1), as signoff reports it
        return statistics.stdev(sorted(measured))
    if row.minimum is None and row.maximum is None:
        raise DatasheetError(f"{row.name}: neither a limit nor a statistic")
    # equal margins on either side of a window go to the lower value, whatever the order
    return min(measured, key=lambda value: (_margin(row, value), value))


def _margin(row, value):
    margins = []
    if row.minimum is not None:
        margins.append(value - row.minimum)
    if row.maximum is not None:
        margins.append(row.maximum - value)
    return min(margins)


def capacitor_text(device):
    """The drawn capacitor in words, one cap_cmim or several equal units."""
    units = device.get("units", 1)
    if not isinstance(units, int) or isinstance(units, bool) or units < 1:
        raise DatasheetError(f"a capacitor of {units!r} units")
    size = f"{device['w']:g} um by {device['l']:g} um"
    return f"{units} cap_cmim units of {size}" if units > 1 else f"a cap_cmim of {size}"


def _configuration(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no signoff configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML ({error})") from None


def library(path=SIGNOFF):
    """The [library] cells of the signoff configuration and the pattern of their GDS paths."""
    found = _configuration(path).get("library", {})
    cells, pattern = found.get("cells"), found.get("layout")
    if not cells or not isinstance(cells, list) or not all(isinstance(cell, str) and cell for cell in cells):
        raise DatasheetError(f"{path}: [library] names no cells")
    if not isinstance(pattern, str) or "{cell}" not in pattern:
        raise DatasheetError(f"{path}: [library] has no layout path with {{cell}}")
    return cells, pattern


def top_layout(name, path=SIGNOFF):
    """The GDS of the top cell, from its [[cell]] entry in the signoff configuration."""
    found = _configuration(path).get("cell", [])
    entries = [entry for entry in (found if isinstance(found, list) else [])
               if isinstance(entry, dict) and entry.get("name") == name]
    if len(entries) != 1 or not isinstance(entries[0].get("layout"), str):
        raise DatasheetError(f"{path}: no single [[cell]] {name} with a layout")
    return Path(entries[0]["layout"])


def read_figures(path=REPORT):
    report = _read_json(path, "signoff report")
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise DatasheetError(f"{path}: no figures in the signoff report")
    return figures


def _figure(figures, cell, name):
    key = f"{cell}.{name}"
    value = figures.get(key)
    if value is None:
        raise DatasheetError(f"{cell}: signoff's report has no {key}; run `signoff run signoff/bandgap.toml` "
                             "on the drawn cell")
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise DatasheetError(f"{cell}: {key} = {value!r} is not a figure")
    return float(value)


def layout_table(cells, sizes, figures):
    """Each cell's size from its GDS beside signoff's area and wiring capacitance, in the order of `cells`."""
    rows = []
    for cell in cells:
        if cell not in sizes:
            raise DatasheetError(f"{cell}: no size from its GDS")
        width, height = sizes[cell]
        area, wiring = _figure(figures, cell, "area_um2"), _figure(figures, cell, "wiring_fF")

        # signoff's area is the cell's box, so another area means the GDS changed after the run
        if not math.isclose(area, width * height, rel_tol=1e-6, abs_tol=1e-3):
            raise DatasheetError(f"{cell}: the GDS measures {width:.2f} um by {height:.2f} um, {width * height:.1f} um^2, "
                                 f"but signoff's run found {area:.1f} um^2; run `signoff run signoff/bandgap.toml` again")
        rows.append([cell, f"{width:.2f} x {height:.2f}", f"{area:.1f}", f"{wiring:.1f}"])
    return table(["Cell", "Size (um)", "Area (um^2)", "Wiring (fF)"], rows)


def layout_section(layouts, figures):
    """The table of the drawn cells, given as {cell: GDS}, and the GDS of each, found before any picture is drawn."""
    from desgap.layout import picture

    sizes, sources = {}, {}
    for cell, gds in layouts.items():
        gds = Path(gds)
        if not gds.is_file():
            raise DatasheetError(f"{cell}: no layout at {gds}; run `desgap layout` first")
        try:
            sizes[cell] = picture.size(gds, cell)
        except picture.PictureError as error:
            raise DatasheetError(f"{cell}: {error}") from None
        sources[cell] = gds
    return layout_table(list(layouts), sizes, figures), sources


RETURN_FIELDS = ("route_ohm", "stacks", "stacks_ohm", "total_ohm")


def vss_return(path=ROUTES):
    """The npn array's VSS return that `desgap layout` computed from the drawn route, checked for sense."""
    routes = _read_json(path, "routes of the top cell", "`desgap layout`")
    found = routes.get("vss_return") if isinstance(routes, dict) else None
    if not isinstance(found, dict):
        raise DatasheetError(f"{path}: no vss_return; run `desgap layout` again")
    for key in RETURN_FIELDS:
        value = found.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise DatasheetError(f"{path}: vss_return {key} = {value!r} is not a resistance or a count")
    if not isinstance(found["stacks"], int):
        raise DatasheetError(f"{path}: vss_return stacks = {found['stacks']!r} is not a count")

    # each figure is rounded to a milliohm before it is written
    if not math.isclose(found["total_ohm"], found["route_ohm"] + found["stacks_ohm"], abs_tol=2e-3):
        raise DatasheetError(f"{path}: vss_return total_ohm {found['total_ohm']} is not route_ohm {found['route_ohm']} "
                             f"and stacks_ohm {found['stacks_ohm']} in series")
    return {key: found[key] for key in RETURN_FIELDS}


def return_table(found):
    return table(["Part of the return", "Resistance (ohm)"], [
        ["VSS route from the pad to the two straps", f"{found['route_ohm']:.3f}"],
        [f"{found['stacks']} via stacks from the ring to the straps, in parallel", f"{found['stacks_ohm']:.3f}"],
        ["Total", f"{found['total_ohm']:.3f}"],
    ])


def layout_pictures(sources, pictures=PICTURES, document=OUT):
    """A picture a cell rendered into `pictures`, and the image directives of `document` that show them."""
    from desgap.layout import picture

    blocks = []
    for cell, gds in sources.items():
        try:
            drawn = picture.render(gds, cell, Path(pictures) / f"{cell}.png")
        except picture.PictureError as error:
            raise DatasheetError(f"{cell}: {error}") from None
        target = Path(os.path.relpath(drawn, Path(document).parent)).as_posix()
        blocks.append(f"{cell}\n{'~' * len(cell)}\n\n.. image:: {target}\n   :alt: layout of {cell}\n")
    return "\n".join(blocks)


def device_table(devices):
    rows = []
    for name, d in devices.items():
        rows.append([name, d["type"], f"{d['w']:g}", f"{d['l']:g}", d.get("ng", ""), d.get("units", 1), d.get("series", 1)])
    return table(["Device", "Type", "W (um)", "L (um)", "Fingers", "Units", "In series"], rows)


def noise_table(found, count=8):
    rows = [
        [entry["rank"], entry["name"], entry["cell"], f"{entry['nv']:.1f}", f"{entry['share'] * 100:.1f}",
         f"{entry['flicker_share'] * 100:.0f}"]
        for entry in found["devices"][:count]
    ]
    return table(["Rank", "Device", "Cell", "nV/rtHz", "Share (%)", "Flicker (%)"], rows)


def operating_point(netlist_text, simulator):
    """Node voltages, supply current and saturation margins at tt and 27 C, from one operating-point run."""
    from desgap import kit, nodeset

    control = ["let idd = -i(vdd) * 1e6", 'echo "idd_ua = $&idd"']
    for i, node in enumerate(NODES):
        name = node if node == "vref" else f"xdut.{node}"
        control += [f"let node{i} = v({name})", f'echo "node{i} = $&node{i}"']
    for i, (device, model) in enumerate(SATURATION):
        for quantity in ("vds", "vdss"):
            control += [f"let {quantity}{i} = abs(@n.xdut.{device}.{model}[{quantity}])",
                        f'echo "{quantity}{i} = $&{quantity}{i}"']
    deck = nodeset.operating_deck("operating point", netlist_text, kit.corners()["tt"], control,
                                  include=nodeset.COMMITTED)
    expect = ["idd_ua", *(f"node{i}" for i in range(len(NODES)))]
    expect += [f"{quantity}{i}" for i in range(len(SATURATION)) for quantity in ("vds", "vdss")]
    figures = simulator.run("datasheet_op", deck, expect=expect).figures

    saturation = {}
    for i, (device, _) in enumerate(SATURATION):
        vds, vdsat = figures[f"vds{i}"], figures[f"vdss{i}"]
        saturation[device.split(".")[-1]] = {"vds": vds, "vdsat": vdsat, "margin": vds - vdsat}
    return {
        "nodes": {node: figures[f"node{i}"] for i, node in enumerate(NODES)},
        "supply_ua": figures["idd_ua"],
        "saturation": saturation,
    }


def operating_table(point):
    rows = [[f"v({node}) (V)", f"{value:.4f}"] for node, value in point["nodes"].items()]
    rows.append(["supply current (uA)", f"{point['supply_ua']:.4f}"])
    return table(["Node or current", "Value"], rows)


def saturation_table(point):
    rows = [
        [device, f"{found['vds']:.4f}", f"{found['vdsat']:.4f}", f"{found['margin']:.4f}"]
        for device, found in point["saturation"].items()
    ]
    return table(["Device", "|VDS| (V)", "|VDSAT| (V)", "|VDS| - |VDSAT| (V)"], rows)


NODES = ["vref", "x", "y", "pg", "tail", "xamp.o1", "xamp.d1", "xstartup.s"]

# one unit of each amplifier and mirror device whose saturation margin the operating point reports
SATURATION = [
    ("xamp.xmp1_1", "nsg13_hv_pmos"),
    ("xamp.xmn1_1", "nsg13_hv_nmos"),
    ("xamp.xm2_1", "nsg13_hv_nmos"),
    ("xmirror.xmt_1", "nsg13_hv_pmos"),
    ("xmirror.xmb", "nsg13_hv_pmos"),
    ("xmirror.xmc", "nsg13_hv_pmos"),
]


PROSE = """\
.. Generated by ``desgap datasheet`` from designs/bandgap.json, {sizing}, {noise}, signoff's
   {values} and {report}, {schematic}, {routes}, and the GDS of the library and the top cell.
   Edit desgap/datasheet.py, not this file.

Bandgap reference
=================

The block is a Brokaw-style three-branch reference on IHP SG13G2. Three equal PMOS sources on the
gate node pg feed the diode-connected npn13G2 device Q1 at node x, the resistor R1 in series with
Q2 at node y, and the resistor R2 in series with Q3 at the output. A two-stage error amplifier holds x
and y equal, so the branch current is the PTAT current dVbe / R1 and the output is
Vbe3 + (R2 / R1) dVbe. Q1 and Q3 have n units and Q2 has 8n, each unit its own instance. A start-up
circuit pulls pg down until a copy of the branch current exceeds a weak sink, and then lets go.

Ports
-----

{ports}

Sizes
-----

The sizes below are written by ``desgap size``, which sized the amplifier by gm/ID look-up in the kit's
tables, iterated on the noise ranking at the worst corner, searched R2/R1 for the least worst TC over
the eight corners of the specification, and chose n from 40 mismatch samples. {choice}

{core}

{devices}

Operating point
---------------

One operating-point run at tt and 27 C of the schematic (netlist/bandgap.spice), made by ``desgap datasheet``.

{operating}

The saturation margin of one unit of each amplifier and mirror device is its |VDS| less the drain
saturation voltage that the PSP model reports at the same bias.

{saturation}

Noise at 10 kHz
---------------

The ranking of the worst case, {noise_case}, from ``desgap noise``. Shares are of the output noise power.

{ranking}

Loop stability
--------------

The loop is broken at pg, where MR and the second stage M2 drive the gates of the branch sources,
the tail and the start-up's copies. ``desgap stb`` flattens the netlist, moves those gates to a node of
their own and measures the loop gain by Tian's two injections between the two nodes. The compensation
capacitor Cc from o1 to VSS sets the dominant pole. ``desgap size`` chose it from the probe at every
corner and temperature of the phase_margin row, aiming at {pm_target:g} degrees on the schematic so that
{extraction:g} degrees are left for extraction. Its search, on the cases of least margin:

{compensation}

Cc is {cc_pf:.1f} pF, {cc_drawn}, the price of the margin in area.
The capacitor carries no DC and so leaves the supply current unchanged. The worst output noise at
10 kHz is {noise_after:.1f} nV/rtHz, against {noise_before:.1f} nV/rtHz in the sizing's last noise step
with 5 pF. The supply rejection at 1 kHz is {psrr:.1f} dB at worst ({psrr_where}), about what it was
with 5 pF, so the loop gain at 1 kHz does not set it. The loop gain at tt and 27 C and at the case of
least margin, from runs of ``desgap stb`` made by ``desgap datasheet`` (build/bandgap/datasheet/loop):

{bode}

Start-up
--------

The start-up pulls pg down through MS3 and adds to the amplifier's tail through MSB while its node s is
low. MK, a copy of a branch source at a 24th of its current, drives s against MS2, which mirrors a second
copy MM through the diode MS5 at three times its current but is held by RS below it near n Vt ln 3 / RS.
Below the release MS2 wins and s stays low. Above it MK lifts s, and MS3 and MSB turn off. The release
current is PTAT over rppd, as I0 is, so its ratio to I0 moves little over the corners. The boost matters
because near the release the input pair sees only (1 - I/I0) Vt ln 8 and passes little of its tail to
o1. At zero current nothing flows through the copies, so MKF holds s low while vref is below about half a
volt, and 0.1 pF on s keeps it low while MS5's gate charges at power-up. ``desgap size`` measures the
release at every corner and temperature of the settling row, with pg held by a source that falls slowly
from near VDD, as the branch current at which MS3 carries less than a hundredth of it. The comparator
has hysteresis. Rising, it lets go at the current in the table, which at some cold corners lies a little
above I0, and it stays off as the loop then brings the current back to I0, as the closed loop's current
in MS3 shows:

{release}

After release the start-up draws the copies' currents and the pull-up of vref's detector, and MS3 and
MSB are off. vref at tt and 27 C moves by {vref_shift} when the start-up is removed from a converged
operating point, solved with reltol 1e-6.

The slowest settling of signoff's runs is {slowest_us:.1f} us at {slowest_where}. vref at that case,
from the startup bench run again by ``desgap datasheet`` (build/bandgap/datasheet), which read
{waveform_us:.1f} us:

{waveform}

Layout
------

``desgap layout`` draws the cells of the library below into build/gds, and the top cell {top}, which
places them and wires them with the block's own router. The size is the bounding box of each cell in
its GDS. The area and the wiring capacitance are the figures that ``signoff run signoff/bandgap.toml``
found in the LVS and the extraction of each cell ({report}).

{layout}

The return current of the npn array leaves its ptap ring through via stacks up to two Metal4 straps,
and the VSS route takes it from the straps to the VSS pad. ``desgap layout`` computes the resistance of
that path from the drawn route and stacks with the kit's typical sheet and via resistances, 0.088 ohm
per square on Metal2 to Metal5 and 9 ohm a cut, because signoff's extraction gives the wires to an
npn13G2 no resistance and so no simulated row includes this drop ({routes}).

{vss_return}

Each picture shows every level of the cell's hierarchy in {colours}, drawn from its GDS by
``desgap datasheet``.

{pictures}

Specification
-------------

Each row at each of its corners, the worst value over the row's conditions. The extracted figures are
from ``signoff run signoff/bandgap.toml`` on the netlist extracted from the layout of {top} ({values}).
The schematic figures are from ``make schematic-values``, which runs each bench with
``signoff sim signoff/bandgap.toml BENCH --schematic`` ({schematic}). The delta is the extracted
figure less the schematic one, in the row's unit. A figure that its run did not give reads "not run",
and its delta "none". The mismatch row gives the worst of its 40 samples at tt, and the vref_sigma row
gives the sample sigma of vref at 27 C that signoff computes over the same samples. signoff/pending
lists every open row with its reason.

{corners}

Open items
----------

{open_items}

Sizing history
--------------

Each candidate of the last ``desgap size`` run, with the worst of its own mismatch samples at tt,
tslow_pfast and tfast_pslow.

{candidates}

The noise steps of each candidate, on the worst case of the noise ranking.

{history}
"""


def loop_runs(netlist_text, worst_case, folder="build/bandgap/datasheet/loop"):
    """The probe's Bode points at tt and 27 C and at the case of least margin, each with its margins."""
    from desgap import kit, loop, nodeset

    corners = kit.corners()
    found = {}
    for corner, temp in [("tt", 27.0), worst_case]:
        where = Path(folder) / f"{corner}_{temp:g}"
        header = loop.write_header(corners[corner], temp, "10p", where / "header.spice")
        margins, points, _, _ = loop.probe(netlist_text, header, where, nodeset_file=nodeset.COMMITTED)
        found[(corner, temp)] = (margins, loop.bode(points, 1))
    return found


def bode_table(runs):
    cases = list(runs)
    frequencies = [f for f, _, _ in runs[cases[0]][1] if 10 <= f <= 1.01e7]
    header = ["Frequency (Hz)"] + [f"{c} {t:g} C: |T| (dB), phase (deg)" for c, t in cases]
    rows = []
    for f in frequencies:
        row = [f"{f:.0e}"]
        for case in cases:
            gain, phase = next((g, p) for freq, g, p in runs[case][1] if abs(freq / f - 1) < 1e-3)
            row.append(f"{gain:.1f}, {phase:.1f}")
        rows.append(row)
    rows.append(["crossover"] + [f"{runs[c][0].ugf_hz / 1e3:.0f} kHz, margin {runs[c][0].pm_deg:.1f} deg" for c in cases])
    return table(header, rows)


def compensation_table(record):
    rows = [[f"{s['pf']:g}", f"{s['pm_deg']:.1f}", f"{s['corner']}, {s['temp']:g} C", f"{s['ugf_khz']:.0f}"]
            for s in record["search"]]
    return table(["Cc (pF)", "Least margin (deg)", "Where", "Crossover (kHz)"], rows)


def worst_loop_case(record):
    name = min(record["phase_margin"], key=lambda k: (record["phase_margin"][k]["pm_deg"], k))
    corner, temp = name.split()
    return corner, float(temp)


# the release cases that the plan names, then the least and the greatest over every case
RELEASE_CASES = [("ff_lv", -40), ("ss_lv", -40), ("ff_hv", 125)]
WAVEFORM_TIMES_US = [0, 1, 2, 5, 10, 15, 20, 30, 40, 60, 80]


def release_table(record):
    release = record["startup"]["release"]
    least = min(release, key=lambda k: (release[k]["ratio"], k))
    greatest = max(release, key=lambda k: (release[k]["ratio"], k))
    drawing = max(release, key=lambda k: (release[k]["startup_ua"], k))
    cases = [(f"{c} {t:g}", "") for c, t in RELEASE_CASES]
    cases += [(least, "least release"), (greatest, "greatest release"), (drawing, "most after release")]
    rows = []
    for key, label in cases:
        corner, temp = key.split()
        entry = release[key]
        rows.append([f"{corner}, {temp} C" + (f", {label}" if label else ""), f"{entry['release_ua']:.2f}",
                     f"{entry['i0_ua']:.2f}", f"{entry['ratio']:.3f}", f"{entry['switch_ua'] * 1e3:.3f}",
                     f"{entry['startup_ua']:.3f}"])
    return table(["Case", "Release (uA)", "I0 (uA)", "Release / I0", "MS3 at I0 (nA)", "Start-up after release (uA)"],
                 rows)


def shift_text(uv):
    # the operating points print vref to 0.1 uV
    return "less than 0.1 uV" if abs(uv) < 0.1 else f"{uv:.1f} uV"


def slowest_settling(measured):
    """The settling case of signoff's values with the longest time, as (corner, {condition: value}, time)."""
    entries = measured.get("settling")
    if not entries:
        raise DatasheetError("signoff's values hold no settling row")
    where, value, _, _ = max(entries, key=lambda e: (e[1], e[0]))
    corner, *conditions = where.split()
    return corner, dict(c.split("=", 1) for c in conditions), value


def waveform(netlist_text, corner, conditions, simulator):
    """vref against time from the startup bench at one case, sampled at WAVEFORM_TIMES_US."""
    from desgap import benches, kit

    temp = float(conditions.pop("temp"))
    deck = benches.deck("startup", netlist_text, kit.corners()[corner], temp=temp, **conditions)
    deck = deck.replace("let vend =", "wrdata waveform.txt v(vref)\nlet vend =", 1)
    result = simulator.run("datasheet_startup", deck, expect=["settle_us"])
    rows = result.table("waveform.txt", 2)
    samples = []
    for moment in WAVEFORM_TIMES_US:
        row = min(rows, key=lambda r: abs(r[0] - moment * 1e-6))
        samples.append([f"{moment:g}", f"{row[1]:.4f}"])
    return samples, result.figures["settle_us"]


def open_items(candidates, chosen, limit):
    worst = {c: chosen["mismatch"][c]["worst"] for c in ("tt", "tslow_pfast", "tfast_pslow")}
    tried = ", ".join(str(c["units"]) for c in candidates)
    slow = ", ".join(f"{c['mismatch']['tslow_pfast']['worst']:.1f}" for c in candidates)
    over = [c for c in ("tslow_pfast", "tfast_pslow") if worst[c] > limit]
    verdict = (f"The samples at {' and '.join(over)} exceed the row's {limit:g} ppm/C, so the case stays open."
               if over else f"Both stay within the row's {limit:g} ppm/C.")
    return (
        "The specification holds the mismatch samples at tt only. ``desgap size`` draws 40 samples of its own, apart "
        "from the ones that signoff checks, at tt and at the two crossing corners. For the committed design the worst "
        f"of them is {worst['tt']:.1f} ppm/C at tt, {worst['tslow_pfast']:.1f} ppm/C at tslow_pfast and "
        f"{worst['tfast_pslow']:.1f} ppm/C at tfast_pslow. {verdict} The optimum R2/R1 moves with the npn13G2 "
        "corner, because its saturation current shifts Vbe and with it the slope that the PTAT term must cancel, so a "
        f"single drawn ratio sits between two optima and leaves {chosen['worst_tc']:.1f} ppm/C before any mismatch. "
        f"The worst sample at tslow_pfast is {slow} ppm/C for n = {tried}.\n\n"
        "The output level of about 1.04 V is below the stretch window of 1.15 V to 1.25 V, as the relations study "
        "predicts for the plain three-branch cell (doc/relations.rst). The supply rejection keeps only about 5 dB "
        "of margin. The input pair's bulk is on VDD, for headroom above the nMOS loads, and that is a path from the "
        "supply into the loop which no run has isolated yet."
    )


def sizing_candidate(sizing, values):
    """The candidate of the last sizing run that is the committed design, and whether that run chose it."""
    from desgap import netlist

    digest = netlist.digest(values)
    candidates = sizing.get("candidates")
    if not isinstance(candidates, list) or "chosen_units" not in sizing:
        raise DatasheetError("the sizing report has no candidates and no choice")
    found = [c for c in candidates if c.get("netlist_digest") == digest]
    if not found:
        raise DatasheetError("no candidate of the last sizing run is the committed design; run `desgap size`")
    chosen = sizing["chosen_units"]
    if chosen is not None and chosen != found[-1]["units"]:
        raise DatasheetError(f"the last sizing run chose n = {chosen}, not the committed design's n = {found[-1]['units']}")
    return found[-1], chosen is not None


def _rule(text):
    # the bound of every contributor stays in the sizing report
    return text.partition(":")[0] if text.startswith(STOPPED) else text


def choice(chosen, taken):
    if taken:
        return ""
    misses = "; ".join(chosen["misses"]) or "nothing"
    return (
        f"The last run found no unit count that meets every budget and wrote no design. The committed design "
        f"is that run's candidate with n = {chosen['units']}, and the figures below are that candidate's. It misses "
        f"{misses}. The sizing history lists every candidate."
    )


def write(out=OUT, values_path=VALUES, sizing_path=SIZING, noise_path=NOISE, report_path=REPORT, pictures=PICTURES,
          schematic_path=SCHEMATIC, routes_path=ROUTES, simulator=None):
    from desgap import netlist as netlist_writer
    from desgap import spice
    from desgap.layout import picture, top

    specification = spec.load()
    values = design.load()
    sizing = _read_json(sizing_path, "sizing report")
    found_noise = _read_json(noise_path, "noise ranking")
    measured = read_values(values_path)
    require_netlist(measured, "layout", values_path)
    schematic = read_schematic(schematic_path)
    require_netlist(schematic, "schematic", schematic_path)
    returned = vss_return(routes_path)
    cells, pattern = library()
    layouts = {cell: Path(pattern.format(cell=cell)) for cell in cells}
    layouts[top.NAME] = top_layout(top.NAME)
    layout, sources = layout_section(layouts, read_figures(report_path))
    simulator = simulator or spice.Simulator("build/bandgap/datasheet", jobs=1, runs=2)
    point = operating_point(netlist_writer.block(values, "`desgap datasheet`"), simulator)

    from desgap.layout import resistor_array

    resistors = resistor_array.plan(values["r1_ohm"], values["ratio"])
    chosen, taken = sizing_candidate(sizing, values)
    core = table(
        ["Quantity", "Value"],
        [
            ["n (units of Q1 and Q3; Q2 has 8n)", values["units"]],
            ["R1", f"{resistors.r1.resistance / 1e3:.3f} kOhm, {resistors.r1.series} in series x {resistors.r1.parallel}"],
            ["R2", f"{resistors.r2.resistance / 1e3:.3f} kOhm, {resistors.r2.series} in series x {resistors.r2.parallel}"],
            ["rppd unit", f"w {resistors.unit.width:g} um, l {resistors.unit.length:g} um, {resistors.unit.resistance:.1f} Ohm"],
            ["R2/R1 searched, drawn", f"{values['ratio']:.4f}, {resistors.ratio:.4f}"],
            ["Worst schematic TC over the corners at the drawn ratio", f"{chosen['worst_tc']:.1f} ppm/C"],
            ["Worst of 40 mismatch samples at tt, tslow_pfast, tfast_pslow",
             ", ".join(f"{chosen['mismatch'][c]['worst']:.1f}" for c in ("tt", "tslow_pfast", "tfast_pslow")) + " ppm/C"],
        ],
    )
    operating = operating_table(point)
    ports = table(["Port", "Direction", "Description"], [
        ["VDD", "supply", "2.97 V to 3.63 V"],
        ["VSS", "ground", "substrate and every guard ring"],
        ["VREF", "output", "reference voltage, capacitive load of 1 pF to 10 pF"],
    ])
    candidates = table(["n", "Drawn R2/R1", "Worst TC (ppm/C)", "Worst mismatch sample (ppm/C)", "Budgets missed"], [
        [c["units"], f"{c['drawn_ratio']:.4f}", f"{c['worst_tc']:.1f} at {c['tc_corner']}",
         ", ".join(f"{c['mismatch'][k]['worst']:.1f}" for k in ("tt", "tslow_pfast", "tfast_pslow")),
         "; ".join(c["misses"]) or "none"]
        for c in sizing["candidates"]
    ])
    history = table(["n", "Noise step", "I0 (uA)", "Noise (nV/rtHz)", "Supply (uA)", "Rule"], [
        [c["units"], s["step"], f"{s['i0_ua']:.2f}", f"{s['noise_nv']:.1f}", f"{s['supply_ua']:.1f}", _rule(s["rule"])]
        for c in sizing["candidates"] for s in c["noise_steps"] if "noise_nv" in s
    ])
    from desgap.sizing import amplifier, stability

    record = chosen.get("loop")
    if not record:
        raise DatasheetError("the committed candidate has no loop record; run `desgap size --loop`")
    block_text = netlist_writer.block(values, "`desgap datasheet`")
    runs = loop_runs(block_text, worst_loop_case(record))
    slow_corner, slow_conditions, slow_us = slowest_settling(measured)
    samples, waveform_us = waveform(block_text, slow_corner, dict(slow_conditions), simulator)
    cc_pf = amplifier.compensation_pf(values["devices"]["CC"])
    pictured = layout_pictures(sources, pictures, out)
    colours = "the kit's layer colours" if picture.layer_properties() else "KLayout's default layer colours"
    text = PROSE.format(
        pm_target=stability.PHASE_MARGIN_TARGET,
        extraction=stability.PHASE_MARGIN_TARGET - specification.rows["phase_margin"].minimum,
        compensation=compensation_table(record), cc_pf=cc_pf, cc_drawn=capacitor_text(values["devices"]["CC"]),
        noise_before=chosen["noise_steps"][-1]["noise_nv"], noise_after=record["noise_nv"],
        psrr=record["psrr_db"], psrr_where=record["psrr_where"], bode=bode_table(runs),
        release=release_table(record),
        vref_shift=shift_text(record["startup"]["vref_shift_uv"]),
        slowest_us=slow_us, slowest_where=f"{slow_corner} " + " ".join(f"{k}={v}" for k, v in slow_conditions.items()),
        waveform_us=waveform_us, waveform=table(["Time (us)", "vref (V)"], samples),
        sizing=sizing_path, noise=noise_path, values=values_path, ports=ports, core=core,
        devices=device_table(values["devices"]), operating=operating, saturation=saturation_table(point),
        noise_case=f"{found_noise['corner']} at {found_noise['temp']:g} C with {found_noise['cload'] * 1e12:g} pF, "
                   f"{found_noise['total_nv']:.1f} nV/rtHz",
        ranking=noise_table(found_noise), top=top.NAME, schematic=schematic_path, routes=routes_path,
        vss_return=return_table(returned), corners=corner_table(measured, schematic, specification),
        history=history, candidates=candidates,
        open_items=open_items(sizing["candidates"], chosen, specification.rows["tc_mismatch"].maximum),
        choice=choice(chosen, taken), report=report_path, layout=layout, pictures=pictured, colours=colours,
    )
    Path(out).write_text(text)
    return out
