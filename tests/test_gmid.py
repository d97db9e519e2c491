import json
import math
from pathlib import Path

import numpy as np
import pytest

from desgap import gmid, kit, spice

CASES = Path(__file__).parent / "cases" / "gmid"
FIXTURE = CASES / gmid.file_name(kit.NMOS, "tt")


@pytest.fixture(scope="module")
def table():
    return gmid.load(CASES, kit.NMOS, "tt")


def rows(table, length, vds):
    return table.branch(0, table.axes["lengths_um"].index(length), table.axes["vds"].index(vds))


def column(name):
    return gmid.COLUMNS.index(name)


def test_fixture_says_how_it_was_made(table):
    assert table.command == "python3 -m desgap.gmid extract --fixture --out tests/cases/gmid"
    assert table.axes == {"temperatures": [27.0], "lengths_um": [1.0, 2.0], "vds": [0.8, 1.5]}


def test_table_row_is_returned_at_a_table_point(table):
    row = rows(table, 1.0, 0.8)[10]
    point = table.at(row[column("gm_id")], 1.0, 0.8)
    for name in ("vgs", "id_per_um", "gm_gds", "thermal_per_um", "flicker_per_um"):
        assert getattr(point, name) == pytest.approx(row[column(name)], rel=1e-9)


def test_between_neighbouring_rows(table):
    curve = rows(table, 1.0, 0.8)
    upper, lower = curve[20], curve[21]
    target = (upper[column("gm_id")] + lower[column("gm_id")]) / 2
    point = table.at(target, 1.0, 0.8)
    for name in ("vgs", "id_per_um", "gm_gds", "cgg_per_um", "thermal_per_um", "flicker_per_um"):
        low, high = sorted((upper[column(name)], lower[column(name)]))
        assert low < getattr(point, name) < high, name


def test_between_lengths_and_drain_voltages(table):
    target = 12.0
    corners = {(l, v): table.at(target, l, v) for l in (1.0, 2.0) for v in (0.8, 1.5)}
    # id_per_um falls with L while gm_gds rises, so both orders of neighbours are crossed
    assert corners[(1.0, 0.8)].id_per_um > corners[(2.0, 0.8)].id_per_um
    assert corners[(1.0, 0.8)].gm_gds < corners[(2.0, 0.8)].gm_gds
    for name in ("id_per_um", "gm_gds", "vgs"):
        for v in (0.8, 1.5):
            low, high = sorted(getattr(corners[(l, v)], name) for l in (1.0, 2.0))
            assert low < getattr(table.at(target, 1.4, v), name) < high, name
        for l in (1.0, 2.0):
            low, high = sorted(getattr(corners[(l, v)], name) for v in (0.8, 1.5))
            assert low < getattr(table.at(target, l, 1.1), name) < high, name


@pytest.mark.parametrize(
    "gm_id, l, vds, temp, match",
    [
        (40.0, 1.0, 0.8, 27.0, "gm/ID = 40 is outside"),
        (0.1, 1.0, 0.8, 27.0, "gm/ID = 0.1 is outside"),
        (10.0, 0.9, 0.8, 27.0, "L = 0.9 is outside"),
        (10.0, 2.1, 0.8, 27.0, "L = 2.1 is outside"),
        (10.0, 1.0, 0.7, 27.0, "VDS = 0.7 is outside"),
        (10.0, 1.0, 1.6, 27.0, "VDS = 1.6 is outside"),
        (10.0, 1.0, 0.8, 30.0, "temperature = 30 is outside"),
        (math.nan, 1.0, 0.8, 27.0, "finite"),
    ],
)
def test_point_outside_is_refused(table, gm_id, l, vds, temp, match):
    with pytest.raises(gmid.GmidError, match=match):
        table.at(gm_id, l, vds, temp)


def test_top_of_the_range_is_the_peak(table):
    peak = min(rows(table, l, v)[0][column("gm_id")] for l in (1.0, 2.0) for v in (0.8, 1.5))
    table.at(peak, 1.5, 1.1)
    with pytest.raises(gmid.GmidError, match="outside the swept range"):
        table.at(peak * 1.01, 1.5, 1.1)


def test_width_for_a_current(table):
    point = table.at(12.0, 1.5, 1.1)
    assert point.width(5e-6) == pytest.approx(5e-6 / point.id_per_um)
    with pytest.raises(gmid.GmidError, match="positive"):
        point.width(0.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="no such gm/ID table"):
        gmid.load(tmp_path, kit.NMOS, "tt")


def test_unknown_device_and_process_fail():
    with pytest.raises(gmid.GmidError, match="device"):
        gmid.load(CASES, kit.NPN, "tt")
    with pytest.raises(gmid.GmidError, match="process"):
        gmid.load(CASES, kit.NMOS, "typ")


def test_corner_picks_its_process():
    assert gmid.load(CASES, kit.NMOS, kit.Corner("tt")).process == "tt"
    with pytest.raises(gmid.GmidError, match="sg13_hv_nmos_ss.json: no such"):
        gmid.load(CASES, kit.NMOS, kit.Corner("ss_lv", process="ss", vdd=2.97))


def garble(data, how):
    if how == "no curves":
        del data["curves"]
    elif how == "short curve":
        data["curves"][0][1][0].pop()
    elif how == "word in curve":
        data["curves"][0][0][1][5][2] = "x"
    elif how == "columns":
        data["columns"] = data["columns"][::-1]
    elif how == "falling axis":
        data["lengths_um"] = [2.0, 1.0]
    elif how == "negative current":
        data["curves"][0][0][0][3][1] = -1e-9
    elif how == "not finite":
        data["curves"][0][0][0][3][4] = math.inf
    elif how == "grid":
        data["vds"] = [0.8, 1.5, 2.0]
    return data


GARBLES = [
    ("no curves", "no curves"),
    ("short curve", "not a regular array"),
    ("word in curve", "not a regular array"),
    ("columns", "columns"),
    ("falling axis", "lengths_um does not rise"),
    ("negative current", "not positive"),
    ("not finite", "not finite"),
    ("grid", "do not fit the grid"),
]


@pytest.mark.parametrize("how, match", GARBLES)
def test_garbled_table_fails(tmp_path, how, match):
    data = garble(json.loads(FIXTURE.read_text()), how)
    path = tmp_path / FIXTURE.name
    path.write_text(json.dumps(data))
    with pytest.raises(gmid.GmidError, match=match):
        gmid.load(tmp_path, kit.NMOS, "tt")


def test_truncated_table_fails(tmp_path):
    (tmp_path / FIXTURE.name).write_text(FIXTURE.read_text()[:5000])
    with pytest.raises(gmid.GmidError, match="not a gm/ID table"):
        gmid.load(tmp_path, kit.NMOS, "tt")


def test_wrong_device_in_file_fails(tmp_path):
    data = json.loads(FIXTURE.read_text())
    data["device"] = kit.PMOS
    (tmp_path / FIXTURE.name).write_text(json.dumps(data))
    with pytest.raises(gmid.GmidError, match="holds sg13_hv_pmos tt"):
        gmid.load(tmp_path, kit.NMOS, "tt")


def synthetic(tmp_path, lengths, currents, gm_ids):
    """A table of one temperature and one VDS whose curves are given row by row."""
    curves = []
    for length, current, gm_id in zip(lengths, currents, gm_ids):
        curve = []
        for vgs, (i, g) in enumerate(zip(current, gm_id)):
            curve.append([0.1 * vgs, i, g, 100.0 * length, 1e-15, 1e8, 1e-26, 1e-25, 0.1, 0.5])
        curves.append([curve])
    data = {
        "command": "made in the test",
        "device": kit.NMOS,
        "process": "tt",
        "width_um": 5.0,
        "temperatures": [27.0],
        "lengths_um": lengths,
        "vds": [0.8],
        "columns": list(gmid.COLUMNS),
        "curves": [curves],
    }
    (tmp_path / FIXTURE.name).write_text(json.dumps(data))
    return gmid.load(tmp_path, kit.NMOS, "tt")


@pytest.mark.parametrize(
    "currents", [([1e-7, 1e-6, 1e-5], [1e-8, 1e-7, 1e-6]), ([1e-8, 1e-7, 1e-6], [1e-7, 1e-6, 1e-5])]
)
def test_neighbours_in_both_orders(tmp_path, currents):
    table = synthetic(tmp_path, [1.0, 4.0], currents, [[20.0, 10.0, 5.0]] * 2)
    low, high = sorted(currents[0][1:2] + currents[1][1:2])
    at_ten = table.at(10.0, 2.0, 0.8)
    assert low < at_ten.id_per_um < high
    # halfway in log L between 1 and 4 um, so the geometric mean of the two currents
    assert at_ten.id_per_um == pytest.approx(math.sqrt(low * high))
    assert at_ten.gm_gds == pytest.approx(250.0)


@pytest.mark.parametrize("gm_id", [[30.0, 20.0, 10.0, 5.0], [5.0, 20.0, 10.0, 5.0]])
def test_branch_starts_at_the_peak(tmp_path, gm_id):
    # the first row is the off side when it lies below the peak, and then it is never used
    current = [1e-9, 1e-8, 1e-7, 1e-6]
    table = synthetic(tmp_path, [1.0], [current], [gm_id])
    assert table.at(20.0, 1.0, 0.8).id_per_um == pytest.approx(1e-8)
    if gm_id[0] > 20.0:
        assert table.at(25.0, 1.0, 0.8).id_per_um == pytest.approx(math.sqrt(1e-9 * 1e-8))
    else:
        with pytest.raises(gmid.GmidError, match="outside the swept range 5 to 20"):
            table.at(25.0, 1.0, 0.8)


def test_branch_ends_where_gm_id_stops_falling(tmp_path):
    table = synthetic(tmp_path, [1.0], [[1e-9, 1e-8, 1e-7, 1e-6]], [[20.0, 10.0, 12.0, 5.0]])
    table.at(10.0, 1.0, 0.8)
    with pytest.raises(gmid.GmidError, match="outside the swept range 10 to 20"):
        table.at(6.0, 1.0, 0.8)


def test_lookup_command(capsys):
    arguments = ["--gm-id", "12", "--l", "1.5", "--vds", "1.1", "--current", "5e-6"]
    status = gmid.main(["lookup", "--table", str(CASES), *arguments])
    figures = spice.parse_figures(capsys.readouterr().out, "lookup")
    assert status == 0
    assert figures["gm_id"] == 12
    assert figures["w_um"] == pytest.approx(5e-6 / figures["id_per_um"], rel=1e-5)


def test_lookup_command_refuses(capsys):
    status = gmid.main(["lookup", "--table", str(CASES), "--gm-id", "12", "--l", "3", "--vds", "1.1"])
    assert status == 1
    assert "L = 3 is outside" in capsys.readouterr().err


def test_extraction_remakes_the_fixture(tmp_path, capsys):
    folders = ["--out", str(tmp_path / "out"), "--work", str(tmp_path / "runs")]
    status = gmid.main(["extract", "--fixture", *folders, "--jobs", "1"])
    assert status == 0
    assert "1 ngspice runs" in capsys.readouterr().out
    made = json.loads((tmp_path / "out" / FIXTURE.name).read_text())
    committed = json.loads(FIXTURE.read_text())
    assert {k: v for k, v in made.items() if k not in ("curves", "command")} == {
        k: v for k, v in committed.items() if k not in ("curves", "command")
    }
    assert np.allclose(made["curves"], committed["curves"], rtol=1e-5, atol=0)


def test_failed_run_fails_the_extraction(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(gmid, "SAVED", gmid.SAVED[:-1] + ("nonesuch",))
    status = gmid.main(["extract", "--fixture", "--out", str(tmp_path / "out"), "--work", str(tmp_path / "runs")])
    assert status == 1
    assert "no such vector" in capsys.readouterr().err
    assert not (tmp_path / "out" / FIXTURE.name).exists()


def test_sized_device_meets_its_gm(table, tmp_path):
    gm_id, length, vds, current = 12.0, 1.5, 1.1, 5e-6
    point = table.at(gm_id, length, vds)
    width = point.width(current)
    fingers = max(1, round(width / table.width))
    device = f"@n.xm.n{kit.NMOS}"
    models = "\n".join(kit.Corner("tt").model_lines())
    # the drain current is read by a current-controlled source, so .noise gives its density in A/rtHz
    deck = f"""sized device
.temp 27
{models}
vd d 0 {vds}
vs s 0 0
vg g 0 dc 0 ac 1
xm d g s 0 {kit.NMOS} w={width:.6g}u l={length}u ng={fingers}
h1 out 0 vs 1
.control
save v(g) i(vs) {device}[gm] onoise_spectrum
dc vg 0 2 1m
meas dc vgs find v(g) when i(vs)={current}
alter vg dc=$&vgs
op
let gm = {device}[gm]
let id = i(vs)
echo "gm = $&gm"
echo "id = $&id"
noise v(out) vg lin 1 10k 10k
setplot noise1
let density = onoise_spectrum
echo "density = $&density"
.endc
.end
"""
    result = spice.Simulator(tmp_path / "runs", jobs=1, runs=1).run("sized", deck, expect=["gm", "id", "density"])
    assert result.figures["id"] == pytest.approx(current, rel=1e-3)
    assert result.figures["gm"] == pytest.approx(gm_id * current, rel=0.05)
    noise = (point.thermal_per_um + point.flicker_per_um) * width
    assert result.figures["density"] ** 2 == pytest.approx(noise, rel=0.05)


def test_table_point_matches_a_second_simulation(table, tmp_path):
    # the point at L = 2 um, VDS = 0.8 V and VGS = 0.56 V has gm/ID near 23 and about even
    # flicker and thermal noise, so a flicker column off by a factor of two or swapped with the
    # thermal one moves the share by more than 0.1
    length, vds = 2.0, 0.8
    curve = table.curves[0, table.axes["lengths_um"].index(length), table.axes["vds"].index(vds)]
    row = dict(zip(gmid.COLUMNS, curve[np.argmin(np.abs(curve[:, column("vgs")] - 0.56))]))
    width = table.width
    current = row["id_per_um"] * width
    gds = row["gm_id"] * current / row["gm_gds"]
    share = row["flicker_per_um"] / (row["flicker_per_um"] + row["thermal_per_um"])
    assert row["vgs"] == pytest.approx(0.56)
    assert 0.4 < share < 0.8

    # one device of the table's width, gds by finite difference, vth at an operating point and
    # the flicker share from the device's own .noise sources at 10 kHz. The threshold is the
    # model's own, because an extrapolated one differs from it by more than the 5 mV allowed.
    step = 0.01
    device = f"n.xm.n{kit.NMOS}"
    models = "\n".join(kit.Corner("tt").model_lines())
    deck = f"""one device at a table point
.temp 27
{models}
vd d 0 {vds}
vs s 0 0
vg g 0 dc {row["vgs"]:.6g} ac 1
xm d g s 0 {kit.NMOS} w={width:g}u l={length:g}u ng=1
h1 out 0 vs 1
.control
op
let id = i(vs)
let vth = @{device}[vth]
echo "id = $&id"
echo "vth = $&vth"
dc vd {vds - step:.6g} {vds + step:.6g} {step:.6g}
let gds = (i(vs)[2] - i(vs)[0]) / {2 * step:.6g}
echo "gds = $&gds"
noise v(out) vg lin 1 10k 10k 1
setplot noise1
print all
.endc
.end
"""
    result = spice.Simulator(tmp_path / "runs", jobs=1, runs=1).run("point", deck, expect=["id", "vth", "gds"])
    figures = result.figures
    assert figures["id"] == pytest.approx(current, rel=0.01)
    assert figures["gds"] == pytest.approx(gds, rel=0.05)
    assert abs(figures["vth"] - row["vth"]) < 0.005

    # PSP prints two flicker sources, one of them zero
    total = result.values[f"onoise_{device}"]
    flicker = result.values[f"onoise_{device}_flicker"]
    assert len(total) == 1 and len(flicker) == 2
    measured = sum(value**2 for value in flicker) / total[0] ** 2
    assert abs(measured - share) < 0.05
