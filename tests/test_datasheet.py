import json
import re
from pathlib import Path

import pytest

from desgap import benches, datasheet, kit, spec, spice

SPEC = spec.load()
HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text, name="values.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_worst_per_corner_in_both_orders(tmp_path):
    lines = [
        "tc,tt,12.5,ppm/C,schematic",
        "tc,tt sample 3,31.0,ppm/C,schematic",
        "psrr,ss_lv cload=1p temp=125,71.0,dB,schematic",
        "psrr,ss_lv cload=10p temp=-40,64.0,dB,schematic",
    ]
    for order in (lines, list(reversed(lines))):
        values = datasheet.read_values(write(tmp_path, "row,where,value,unit,netlist\n" + "\n".join(order) + "\n"))
        text = datasheet.corner_table(values, {}, SPEC)
        assert cell(text, "tc", "tt") == "31"
        assert cell(text, "psrr", "ss_lv") == "64"


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no signoff values"):
        datasheet.read_values(tmp_path / "absent.csv")


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\ntc,tt,lots,ppm/C,schematic\n",
    "row,where,value,unit,netlist\ntc,tt,nan,ppm/C,schematic\n",
    "row,where\n",
    "nothing\n",
])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write(tmp_path, text))


def test_rows_without_values_say_so(tmp_path):
    values = datasheet.read_values(write(tmp_path, "row,where,value,unit,netlist\ntc,tt,12.5,ppm/C,schematic\n"))
    text = datasheet.corner_table(values, {}, SPEC)
    assert "not run" in next(line for line in text.splitlines() if line.startswith("settling"))


def extracted_and_schematic(tmp_path, extracted, schematic):
    after = datasheet.read_values(write(tmp_path, HEADER + "\n".join(extracted) + "\n", "values.csv"))
    before = datasheet.read_schematic(write(tmp_path, HEADER + "\n".join(schematic) + "\n", "schematic.csv"))
    return datasheet.corner_table(after, before, SPEC)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("extracted, schematic, delta", [(44.5, 42.0, "+2.5"), (42.0, 44.5, "-2.5")])
def test_delta_is_extracted_less_schematic(tmp_path, order, extracted, schematic, delta):
    after = [f"supply_current,tt,{extracted},uA,layout", "psrr,ss_lv cload=1p temp=125,55.4,dB,layout",
             "psrr,ss_lv cload=10p temp=125,57.0,dB,layout"]
    before = [f"supply_current,tt,{schematic},uA,schematic", "psrr,ss_lv cload=1p temp=125,56.1,dB,schematic",
              "psrr,ss_lv cload=10p temp=125,55.8,dB,schematic"]
    text = extracted_and_schematic(tmp_path, after[::order], before[::order])
    supply = comparison(text, "supply_current", "tt")
    assert (supply["Extracted"], supply["Schematic"], supply["Delta"]) == (f"{extracted:g}", f"{schematic:g}", delta)

    # each side's worst case over the conditions, 55.4 dB less 55.8 dB
    psrr = comparison(text, "psrr", "ss_lv")
    assert (psrr["Extracted"], psrr["Schematic"], psrr["Delta"]) == ("55.4", "55.8", "-0.4")


def test_schematic_without_a_corner_or_a_row_says_so(tmp_path):
    after = ["supply_current,tt,44.5,uA,layout", "supply_current,ss_lv,40.5,uA,layout", "tc,tt,17.9,ppm/C,layout"]
    before = ["supply_current,tt,44.7,uA,schematic"]
    text = extracted_and_schematic(tmp_path, after, before)
    for row, corner in [("supply_current", "ss_lv"), ("tc", "tt")]:
        found = comparison(text, row, corner)
        assert found["Extracted"] not in ("", "not run")
        assert (found["Schematic"], found["Delta"]) == ("not run", "none")
    assert comparison(text, "supply_current", "tt")["Delta"] == "-0.2"


def test_extraction_without_a_corner_says_so(tmp_path):
    text = extracted_and_schematic(tmp_path, ["tc,tt,17.9,ppm/C,layout"], ["tc,tt,8.6,ppm/C,schematic",
                                                                         "tc,fs,8.6,ppm/C,schematic"])
    found = comparison(text, "tc", "fs")
    assert (found["Extracted"], found["Schematic"], found["Delta"]) == ("not run", "8.6", "none")


def test_rows_of_samples_stand_at_the_typical_corner_alone(tmp_path):
    text = extracted_and_schematic(tmp_path, ["tc,tt,17.9,ppm/C,layout"], ["tc,tt,8.6,ppm/C,schematic"])
    assert [line["Corner"] for line in columns(text) if line["Row"] == "tc_mismatch"] == ["tt"]
    assert [line["Corner"] for line in columns(text) if line["Row"] == "tc"] == list(SPEC.corners)


def test_missing_schematic_values_name_their_make_target(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="absent.csv: no schematic values; run `make schematic-values`"):
        datasheet.read_schematic(tmp_path / "absent.csv")


@pytest.mark.parametrize("text", [
    HEADER + "tc,tt,8.6,ppm/C,schematic\n" + HEADER + "psrr,tt cload=1p temp=27,56.5,dB,schematic\n",
    HEADER + "tc,tt,8.6\n",
    HEADER + "tc,tt,8.6,ppm/C,schematic,8.7\n",
    HEADER + "tc,tt,,ppm/C,schematic\n",
    "row,where,value,unit\ntc,tt,8.6,ppm/C\n",
    HEADER,
    "",
    "\x00\xff\xfe",
])
def test_garbled_schematic_values_fail(tmp_path, text):
    with pytest.raises(datasheet.DatasheetError, match="schematic.csv"):
        datasheet.read_schematic(write(tmp_path, text, "schematic.csv"))


@pytest.mark.parametrize("netlist, wanted", [("layout", "schematic"), ("schematic", "layout")])
def test_values_of_the_other_netlist_fail(tmp_path, netlist, wanted):
    values = values_of(tmp_path, ["tc,tt,8.6,ppm/C," + wanted, "psrr,tt cload=1p temp=27,56.5,dB," + netlist])
    with pytest.raises(datasheet.DatasheetError, match=f"psrr at tt cload=1p temp=27 is from the {netlist} netlist"):
        datasheet.require_netlist(values, wanted, "values.csv")
    datasheet.require_netlist(values_of(tmp_path, ["tc,tt,8.6,ppm/C," + wanted]), wanted, "values.csv")


def table_rows(text):
    rows = [line.split() for line in text.splitlines() if line and not line.startswith("=")]
    return rows[1:]


def values_of(tmp_path, lines):
    return datasheet.read_values(write(tmp_path, "row,where,value,unit,netlist\n" + "\n".join(lines) + "\n"))


def columns(text):
    """The lines of a simple table as dicts by heading, cut at the rule's columns."""
    lines = text.splitlines()
    spans = [match.span() for match in re.finditer(r"=+", lines[0])]
    cut = [[line[start:end if n < len(spans) - 1 else None].strip() for n, (start, end) in enumerate(spans)]
           for line in lines if line and not line.startswith("=")]
    return [dict(zip(cut[0], line)) for line in cut[1:]]


def comparison(text, row, corner):
    found = [line for line in columns(text) if line["Row"] == row and line["Corner"] == corner]
    assert len(found) <= 1
    return found[0] if found else None


def cell(text, row, corner):
    found = comparison(text, row, corner)
    return found["Extracted"] if found else ""


@pytest.fixture(scope="module")
def operating(tmp_path_factory):
    text = (kit.ROOT / "netlist" / "bandgap.spice").read_text()
    simulator = spice.Simulator(tmp_path_factory.mktemp("operating"), jobs=1, runs=2)
    point = datasheet.operating_point(text, simulator)
    corner = kit.corners()["tt"]
    bench = simulator.run("dc", benches.deck("dc", text, corner), expect=["vref_nom"])
    return point, bench.figures["vref_nom"], corner


def test_operating_point_amplifier_holds_x_and_y(operating):
    point, _, _ = operating
    assert abs(point["nodes"]["x"] - point["nodes"]["y"]) < 1e-3


def test_operating_point_vref_matches_the_dc_bench(operating):
    point, vref_nom, _ = operating
    assert point["nodes"]["vref"] == pytest.approx(vref_nom, abs=1e-4)


def test_operating_point_saturation_margin(operating):
    point, _, corner = operating
    # the branch C source has its drain on vref, about 2.3 V below its source on VDD
    device = point["saturation"]["xmc"]
    vds, vdsat = device["vds"], device["vdsat"]
    assert vds == pytest.approx(corner.vdd - point["nodes"]["vref"], abs=1e-3)
    assert 0.05 < vdsat < 1.0
    assert device["margin"] == pytest.approx(vds - vdsat, abs=1e-9)
    assert 0 < device["margin"] < vds

    # hand calculation from the printed table
    row = next(row for row in table_rows(datasheet.saturation_table(point)) if row[0] == "xmc")
    printed_vds, printed_vdsat, printed_margin = (float(word) for word in row[1:4])
    assert printed_margin == pytest.approx(printed_vds - printed_vdsat, abs=1.5e-4)
    assert printed_margin == pytest.approx(device["margin"], abs=1e-4)


@pytest.mark.parametrize("row, where", [
    ("supply_current", "tt"),
    ("psrr", "tt cload=1p temp=125"),
    ("tc_mismatch", "tt sample 3"),
])
def test_corner_table_places_signoff_spellings(tmp_path, row, where):
    values = values_of(tmp_path, [f"{row},{where},55.5,unit,schematic"])
    assert cell(datasheet.corner_table(values, {}, SPEC), row, "tt") == "55.5"


@pytest.mark.parametrize("where", ["corner=tt", "TT", "nocorner", "", "tt,sample 3", "tt cload"])
def test_corner_table_refuses_other_spellings(tmp_path, where):
    values = values_of(tmp_path, [f'supply_current,"{where}",44.4,uA,schematic'])
    with pytest.raises(datasheet.DatasheetError, match="supply_current") as error:
        datasheet.corner_table(values, {}, SPEC)
    assert repr(where) in str(error.value)


def two_sided(minimum, maximum):
    return spec.Row(name="window", figure="dc.vref", minimum=minimum, maximum=maximum, unit="V")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_two_sided_row_is_nearest_a_limit(order):
    # margins 0.01 V, 0.05 V and 0.001 V
    assert datasheet._worst(SPEC.rows["vref_window"], [1.16, 1.20, 1.249][::order]) == 1.249
    assert datasheet._worst(two_sided(1.15, 1.25), [1.20, 1.151][::order]) == 1.151


@pytest.mark.parametrize("order", [1, -1])
def test_worst_with_a_limit_of_zero(order):
    assert datasheet._worst(two_sided(0.0, 1.0), [0.95, 0.5][::order]) == 0.95
    assert datasheet._worst(two_sided(0.0, 1.0), [0.5, 0.02][::order]) == 0.02
    low = spec.Row(name="low", figure="dc.vref", minimum=0.0)
    assert datasheet._worst(low, [0.3, 0.1][::order]) == 0.1
    high = spec.Row(name="high", figure="dc.vref", maximum=0.0)
    assert datasheet._worst(high, [-0.3, -0.1][::order]) == -0.1


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_one_sided_rows(order):
    assert datasheet._worst(SPEC.rows["supply_current"], [44.4, 59.9][::order]) == 59.9
    assert datasheet._worst(SPEC.rows["psrr"], [55.4, 50.1][::order]) == 50.1


@pytest.mark.parametrize("order", [1, -1])
def test_statistic_row_shows_the_sigma_of_the_samples(tmp_path, order):
    lines = [f"vref_sigma,tt sample {n},{v},V,schematic" for n, v in enumerate([1.04646, 1.03783, 1.04007, 1.04380], 1)]
    values = values_of(tmp_path, lines[::order])

    # hand calculation, sample sigma as signoff takes it
    mean = (1.04646 + 1.03783 + 1.04007 + 1.04380) / 4
    squares = (1.04646 - mean) ** 2 + (1.03783 - mean) ** 2 + (1.04007 - mean) ** 2 + (1.04380 - mean) ** 2
    sigma = (squares / 3) ** 0.5
    assert sigma == pytest.approx(0.0038401, rel=1e-4)
    assert float(cell(datasheet.corner_table(values, {}, SPEC), "vref_sigma", "tt")) == pytest.approx(sigma, rel=1e-3)
    samples = [1.04646, 1.03783, 1.04007, 1.04380][::order]
    assert datasheet._worst(SPEC.rows["vref_sigma"], samples) == pytest.approx(sigma, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_statistic_row_shows_signoff_figure(tmp_path, order):
    # signoff writes one line per corner with its own statistic, and no per-sample values
    lines = ['vref_sigma,"tt, sigma of 40 samples",0.004478,V,schematic', "vref_sigma,tt sample 1,1.04646,V,schematic",
             "vref_sigma,tt sample 2,1.03783,V,schematic"]
    values = values_of(tmp_path, lines[::order])
    assert cell(datasheet.corner_table(values, {}, SPEC), "vref_sigma", "tt") == "0.004478"


@pytest.mark.parametrize("lines", [
    ["vref_sigma,tt,1.04646,V,schematic"],
    ["vref_sigma,tt sample 1,1.04646,V,schematic"],
    ['vref_sigma,"tt, mean of 40 samples",1.04,V,schematic'],
    ['supply_current,"tt, sigma of 40 samples",0.6,uA,schematic'],
    ["vref_sigma,tt sample 1,1.04646,V,schematic", "vref_sigma,tt sample 2,1.03783,V,extracted"],
    ['vref_sigma,"tt, sigma of 40 samples",0.0045,V,schematic', 'vref_sigma,"tt, sigma of 40 samples",0.0047,V,extracted'],
])
def test_statistic_that_cannot_be_placed_fails(tmp_path, lines):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.corner_table(values_of(tmp_path, lines), {}, SPEC)


def sizing_report(values, chosen_units, *others):
    from desgap import netlist

    candidates = [{"units": units, "netlist_digest": f"{units:064x}", "misses": []} for units in others]
    candidates.append({"units": values["units"], "netlist_digest": netlist.digest(values),
                       "misses": ["tc_mismatch 33.90 ppm/C at tt (seed 100026)"]})
    return {"candidates": candidates, "chosen_units": chosen_units}


@pytest.mark.parametrize("others", [(), (24, 32)])
def test_sizing_candidate_chosen(others):
    values = datasheet.design.load()
    candidate, taken = datasheet.sizing_candidate(sizing_report(values, values["units"], *others), values)
    assert taken and candidate["units"] == values["units"]
    assert datasheet.choice(candidate, taken) == ""


def test_sizing_candidate_not_chosen():
    values = datasheet.design.load()
    candidate, taken = datasheet.sizing_candidate(sizing_report(values, None, 24, 32), values)
    assert not taken and candidate["units"] == values["units"]
    text = datasheet.choice(candidate, taken)
    assert "wrote no design" in text and f"n = {values['units']}" in text and "33.90 ppm/C" in text


def test_sizing_candidate_of_another_design_fails():
    values = datasheet.design.load()
    report = sizing_report(dict(values, ratio=values["ratio"] + 0.05), None)
    with pytest.raises(datasheet.DatasheetError, match="committed design"):
        datasheet.sizing_candidate(report, values)


def test_sizing_run_that_chose_another_design_fails():
    values = datasheet.design.load()
    with pytest.raises(datasheet.DatasheetError, match="chose n = 64"):
        datasheet.sizing_candidate(sizing_report(values, 64, 24, 64), values)


@pytest.mark.parametrize("report", [{}, {"candidates": []}, {"candidates": "n = 48"}, {"chosen_units": 48}])
def test_garbled_sizing_report_fails(report):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.sizing_candidate(report, datasheet.design.load())


def test_history_shortens_only_a_stopped_rule():
    assert datasheet._rule("no rule helps any further: MB: source gm/ID at its bound of 3") == "no rule helps any further"
    assert datasheet._rule("MB leads with thermal noise: source gm/ID 3") == "MB leads with thermal noise: source gm/ID 3"


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_settling_in_either_order(tmp_path, order):
    lines = ["settling,ss_lv cload=10p temp=-40 tramp=10u,31.5,us,schematic",
             "settling,ff_lv cload=1p temp=125 tramp=1u,12.0,us,schematic"][::order]
    corner, conditions, value = datasheet.slowest_settling(values_of(tmp_path, lines))
    assert (corner, value) == ("ss_lv", 31.5)
    assert conditions == {"cload": "10p", "temp": "-40", "tramp": "10u"}


def test_slowest_settling_without_the_row_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no settling row"):
        datasheet.slowest_settling(values_of(tmp_path, ["tc,tt,12.5,ppm/C,schematic"]))


def loop_record(first, second):
    return {"phase_margin": {"tt 27": {"pm_deg": first}, "ff_hv 125": {"pm_deg": second}},
            "startup": {"release": {
                f"{c} {t}": {"ratio": r, "release_ua": 3.0, "i0_ua": 5.0, "startup_ua": u, "switch_ua": 0.0}
                for (c, t, r, u) in [("ff_lv", -40, 0.7, 0.4), ("ss_lv", -40, 0.65, 0.3), ("ff_hv", 125, 0.6, 0.6),
                                     ("tt", 27, 0.62, 0.5)]}}}


@pytest.mark.parametrize("first, second, case", [(62.0, 58.0, ("ff_hv", 125.0)), (58.0, 62.0, ("tt", 27.0))])
def test_worst_loop_case_in_either_order(first, second, case):
    assert datasheet.worst_loop_case(loop_record(first, second)) == case


def test_release_table_names_the_plan_cases_and_the_extremes():
    rows = table_rows(datasheet.release_table(loop_record(60, 60)))
    labels = [row[0] for row in rows]
    assert labels[:3] == ["ff_lv,", "ss_lv,", "ff_hv,"]
    text = datasheet.release_table(loop_record(60, 60))
    assert "ff_hv, 125 C, least release" in text and "ff_lv, -40 C, greatest release" in text
    assert "ff_hv, 125 C, most after release" in text


@pytest.mark.parametrize("device, text", [
    ({"type": "cmim", "w": 150.6, "l": 150.6}, "a cap_cmim of 150.6 um by 150.6 um"),
    ({"type": "cmim", "w": 67.4, "l": 67.4, "units": 1}, "a cap_cmim of 67.4 um by 67.4 um"),
    ({"type": "cmim", "w": 67.4, "l": 67.4, "units": 5}, "5 cap_cmim units of 67.4 um by 67.4 um"),
    ({"type": "cmim", "w": 60, "l": 70.5, "units": 2}, "2 cap_cmim units of 60 um by 70.5 um"),
])
def test_capacitor_text(device, text):
    assert datasheet.capacitor_text(device) == text


@pytest.mark.parametrize("units", [0, -2, 2.5, "5", True])
def test_capacitor_of_garbled_units_fails(units):
    with pytest.raises(datasheet.DatasheetError, match="units"):
        datasheet.capacitor_text({"type": "cmim", "w": 67.4, "l": 67.4, "units": units})


def test_committed_compensation_is_described():
    device = datasheet.design.load()["devices"]["CC"]
    text = datasheet.capacitor_text(device)
    assert f"{device['w']:g} um by {device['l']:g} um" in text
    assert text.startswith(f"{device['units']} cap_cmim units" if device.get("units", 1) > 1 else "a cap_cmim")


# stand-ins for signoff's figures, each cell's area its box
SIZES = {"bg_npn": (176.46, 161.48), "bg_amp": (305.6, 201.42)}
FIGURES = {"bg_npn.area_um2": 28494.7608, "bg_npn.wiring_fF": 1389.4111,
           "bg_amp.area_um2": 61553.952, "bg_amp.wiring_fF": 402.25, "spec.tc.schematic": 32.7789}


def layout_rows(text):
    return {row[0]: row for row in table_rows(text)}


@pytest.mark.parametrize("cells", [["bg_npn", "bg_amp"], ["bg_amp", "bg_npn"]])
def test_layout_table_in_either_order(cells):
    text = datasheet.layout_table(cells, SIZES, FIGURES)
    assert [row[0] for row in table_rows(text)] == cells
    rows = layout_rows(text)
    assert rows["bg_npn"][1:] == ["176.46", "x", "161.48", "28494.8", "1389.4"]
    assert rows["bg_amp"][1:] == ["305.60", "x", "201.42", "61554.0", "402.2"]


@pytest.mark.parametrize("missing", ["bg_amp.area_um2", "bg_amp.wiring_fF"])
def test_layout_table_missing_figure_fails(missing):
    figures = {key: value for key, value in FIGURES.items() if key != missing}
    with pytest.raises(datasheet.DatasheetError, match=f"bg_amp: .*no {re.escape(missing)}"):
        datasheet.layout_table(["bg_npn", "bg_amp"], SIZES, figures)


@pytest.mark.parametrize("value", [None, "402 fF", float("nan"), True])
def test_layout_table_garbled_figure_fails(value):
    with pytest.raises(datasheet.DatasheetError, match="bg_amp"):
        datasheet.layout_table(["bg_amp"], SIZES, dict(FIGURES, **{"bg_amp.wiring_fF": value}))


def test_layout_table_cell_without_size_fails():
    with pytest.raises(datasheet.DatasheetError, match="bg_res: no size"):
        datasheet.layout_table(["bg_npn", "bg_res"], SIZES, FIGURES)


@pytest.mark.parametrize("area", [28494.7608 * 1.01, 28494.7608 * 0.99])
def test_layout_table_area_of_another_gds_fails(area):
    with pytest.raises(datasheet.DatasheetError, match="bg_npn: the GDS measures"):
        datasheet.layout_table(["bg_npn"], SIZES, dict(FIGURES, **{"bg_npn.area_um2": area}))


def test_read_figures(tmp_path):
    (tmp_path / "report.json").write_text('{"verdict": "OPEN", "figures": {"bg_npn.area_um2": 28494.7608}}')
    assert datasheet.read_figures(tmp_path / "report.json") == {"bg_npn.area_um2": 28494.7608}


@pytest.mark.parametrize("text, message", [(None, "no signoff report"), ("{", "not JSON"),
                                           ('{"verdict": "OPEN"}', "no figures"), ("[1, 2]", "no figures")])
def test_garbled_report_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "report.json").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_figures(tmp_path / "report.json")


def routes(tmp_path, **vss_return):
    path = tmp_path / "bandgap.routes.json"
    found = {"VSS": {"length_um": 668.4, "vias": 4, "layers": ["Metal4", "Metal5"], "width_um": 2.4}}
    if vss_return:
        found["vss_return"] = vss_return
    path.write_text(json.dumps(found))
    return path


def test_vss_return_from_the_routes(tmp_path):
    path = routes(tmp_path, route_ohm=0.214, stacks=40, stacks_ohm=0.675, total_ohm=0.889)
    found = datasheet.vss_return(path)
    assert found == {"route_ohm": 0.214, "stacks": 40, "stacks_ohm": 0.675, "total_ohm": 0.889}
    rows = {line["Part of the return"]: line["Resistance (ohm)"] for line in columns(datasheet.return_table(found))}
    assert rows == {"VSS route from the pad to the two straps": "0.214",
                    "40 via stacks from the ring to the straps, in parallel": "0.675", "Total": "0.889"}


def test_missing_routes_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match=re.escape(f"{tmp_path / 'absent.json'}: no routes")):
        datasheet.vss_return(tmp_path / "absent.json")


@pytest.mark.parametrize("text", ["{", "[1, 2]", '{"VSS": {}}', "\x00\xff"])
def test_unreadable_routes_fail(tmp_path, text):
    (tmp_path / "bandgap.routes.json").write_bytes(text.encode("latin-1"))
    with pytest.raises(datasheet.DatasheetError, match="bandgap.routes.json"):
        datasheet.vss_return(tmp_path / "bandgap.routes.json")


@pytest.mark.parametrize("changed", [{"route_ohm": None}, {"stacks": 0}, {"stacks": 40.5}, {"stacks_ohm": -0.675},
                                     {"total_ohm": float("nan")}, {"total_ohm": 0.9}, {"route_ohm": "0.2 ohm"},
                                     {"stacks": True}])
def test_garbled_vss_return_fails(tmp_path, changed):
    found = dict({"route_ohm": 0.214, "stacks": 40, "stacks_ohm": 0.675, "total_ohm": 0.889}, **changed)
    found = {key: value for key, value in found.items() if value is not None}
    with pytest.raises(datasheet.DatasheetError, match="bandgap.routes.json: vss_return"):
        datasheet.vss_return(routes(tmp_path, **found))


def test_write_without_routes_fails_before_any_run(tmp_path):
    for name in ("sizing.json", "noise.json"):
        (tmp_path / name).write_text("{}")
    values = write(tmp_path, HEADER + "tc,tt,17.9,ppm/C,layout\n", "values.csv")
    schematic = write(tmp_path, HEADER + "tc,tt,8.6,ppm/C,schematic\n", "schematic.csv")
    with pytest.raises(datasheet.DatasheetError, match=re.escape(f"{tmp_path / 'absent.json'}: no routes")):
        datasheet.write(tmp_path / "bandgap.rst", values, tmp_path / "sizing.json", tmp_path / "noise.json",
                        tmp_path / "report.json", tmp_path / "layout", schematic, tmp_path / "absent.json",
                        simulator=object())
    assert not (tmp_path / "bandgap.rst").exists()


def test_top_layout_of_the_committed_configuration():
    assert datasheet.top_layout("bandgap") == Path("build/gds/bandgap.gds")


@pytest.mark.parametrize("text", ['[[cell]]\nname = "bandgap"\n', '[[cell]]\nname = "bg_npn"\nlayout = "a.gds"\n',
                                  'cell = 1\n', '[[cell]]\nname = "bandgap"\nlayout = "a.gds"\n'
                                                 '[[cell]]\nname = "bandgap"\nlayout = "b.gds"\n'])
def test_top_layout_of_a_garbled_configuration_fails(tmp_path, text):
    (tmp_path / "signoff.toml").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="no single \\[\\[cell\\]\\] bandgap"):
        datasheet.top_layout("bandgap", tmp_path / "signoff.toml")


def test_library_of_the_committed_configuration():
    cells, pattern = datasheet.library()
    assert "bg_npn" in cells and "bg_res" in cells
    assert pattern.format(cell="bg_npn") == "build/gds/bg_npn.gds"


@pytest.mark.parametrize("text", ["[library]\nlayout = \"build/gds/{cell}.gds\"\n",
                                  "[library]\ncells = []\nlayout = \"build/gds/{cell}.gds\"\n",
                                  "[library]\ncells = [\"bg_npn\"]\nlayout = \"build/gds/bg_npn.gds\"\n",
                                  "[library\ncells = 1\n"])
def test_garbled_library_fails(tmp_path, text):
    (tmp_path / "signoff.toml").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="library|TOML"):
        datasheet.library(tmp_path / "signoff.toml")


def small_gds(path, name, width, height):
    import klayout.db as db

    layout = db.Layout()
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, width, height))
    layout.write(str(path / f"{name}.gds"))


@pytest.mark.parametrize("cells", [["bg_one", "bg_two"], ["bg_two", "bg_one"]])
def test_layout_section_renders_a_picture_a_cell(tmp_path, cells):
    small_gds(tmp_path, "bg_one", 40.0, 20.0)
    small_gds(tmp_path, "bg_two", 10.0, 30.0)
    figures = {"bg_one.area_um2": 800.0, "bg_one.wiring_fF": 12.5, "bg_two.area_um2": 300.0, "bg_two.wiring_fF": 3.25}
    text, sources = datasheet.layout_section({cell: tmp_path / f"{cell}.gds" for cell in cells}, figures)
    pictures = datasheet.layout_pictures(sources, tmp_path / "doc" / "layout", tmp_path / "doc" / "bandgap.rst")
    assert [row[0] for row in table_rows(text)] == cells
    assert layout_rows(text)["bg_two"][1:] == ["10.00", "x", "30.00", "300.0", "3.2"]
    images = [line.split()[-1] for line in pictures.splitlines() if line.startswith(".. image::")]
    assert images == [f"layout/{cell}.png" for cell in cells]
    for cell in cells:
        assert (tmp_path / "doc" / "layout" / f"{cell}.png").stat().st_size > 0


def test_layout_section_cell_without_gds_fails(tmp_path):
    small_gds(tmp_path, "bg_one", 40.0, 20.0)
    figures = {"bg_one.area_um2": 800.0, "bg_one.wiring_fF": 12.5}
    with pytest.raises(datasheet.DatasheetError, match="bg_two: no layout at"):
        datasheet.layout_section({cell: tmp_path / f"{cell}.gds" for cell in ("bg_one", "bg_two")}, figures)


def test_layout_section_gds_without_the_cell_fails(tmp_path):
    small_gds(tmp_path, "bg_one", 40.0, 20.0)
    (tmp_path / "bg_one.gds").rename(tmp_path / "bg_two.gds")
    figures = {"bg_two.area_um2": 800.0, "bg_two.wiring_fF": 12.5}
    with pytest.raises(datasheet.DatasheetError, match="bg_two: .*no cell bg_two"):
        datasheet.layout_section({"bg_two": tmp_path / "bg_two.gds"}, figures)


def test_layout_section_missing_figure_fails(tmp_path):
    small_gds(tmp_path, "bg_one", 40.0, 20.0)
    with pytest.raises(datasheet.DatasheetError, match="bg_one: .*no bg_one.wiring_fF"):
        datasheet.layout_section({"bg_one": tmp_path / "bg_one.gds"}, {"bg_one.area_um2": 800.0})


def test_layout_pictures_of_an_empty_cell_fail(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.create_cell("bg_one")
    layout.write(str(tmp_path / "bg_one.gds"))
    with pytest.raises(datasheet.DatasheetError, match="bg_one: .*empty"):
        datasheet.layout_pictures({"bg_one": tmp_path / "bg_one.gds"}, tmp_path / "layout", tmp_path / "bandgap.rst")
    assert not (tmp_path / "layout" / "bg_one.png").exists()
