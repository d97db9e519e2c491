import math
from pathlib import Path

import pytest

from desgap import relations, spice, tc


def test_analytic_delta_vbe():
    assert relations.thermal_voltage(300.0) == pytest.approx(25.852e-3, abs=1e-6)
    assert relations.delta_vbe(300.0) == pytest.approx(53.75e-3, abs=0.02e-3)


def test_pair_matches_vt_ln_8(tmp_path):
    # a factor of 2 in the ratio, the temperature or the unit count would move dVbe far beyond 5 %
    simulator = spice.Simulator(tmp_path / "runs", jobs=1, runs=1)
    pair = relations.pair_figures(simulator.run("pair", relations.pair_deck()))
    for name, _ in relations.PAIR_CASES:
        assert pair[name]["delta_vbe_300_v"] == pytest.approx(relations.delta_vbe(300.0), rel=0.05)
        assert pair[name]["slope_27_v_per_k"] == pytest.approx(relations.BOLTZMANN / relations.CHARGE * math.log(8), rel=0.1)


def test_ptat_gain_from_the_primer_slopes():
    assert relations.ptat_gain(-1.5e-3, 0.086e-3) == pytest.approx(17.44, abs=0.01)
    assert relations.ptat_gain(-1.5e-3) == pytest.approx(17.41, abs=0.01)
    with pytest.raises(relations.RelationsError):
        relations.ptat_gain(1.5e-3)


def test_cell_ratio():
    assert relations.cell_ratio(17.2) == pytest.approx(8.27, abs=0.005)
    assert relations.cell_gain(relations.cell_ratio(17.2)) == pytest.approx(17.2)
    recomputed = relations.document_relations()
    assert recomputed["cell_ratio_quoted_gain"] == pytest.approx(8.27, abs=0.005)
    assert recomputed["brokaw_ratio_quoted_gain"] == pytest.approx(4.14, abs=0.005)
    assert recomputed["gain_for_document_ratio"] == pytest.approx(19.75, abs=0.01)
    assert recomputed["vbe_slope_for_document_ratio_v_per_k"] == pytest.approx(-1.70e-3, abs=0.005e-3)
    assert recomputed["gain_vt_v"] == pytest.approx(0.445, abs=0.001)
    assert recomputed["vref_sum_v"] == pytest.approx(1.145, abs=0.001)


def vee(centre, left, right):
    return lambda x: 1.0 + (left * (centre - x) if x < centre else right * (x - centre))


@pytest.mark.parametrize("left, right", [(1.0, 3.0), (3.0, 1.0), (0.2, 5.0), (5.0, 0.2)])
def test_golden_section_finds_an_uneven_minimum(left, right):
    curves = {"a": vee(6.3, left, right), "b": vee(8.1, right, left)}
    found = relations.golden_section(lambda asked: {k: curves[k](x) for k, x in asked.items()}, {"a": (5, 9), "b": (5, 9)}, 20)
    for key, centre in (("a", 6.3), ("b", 8.1)):
        assert found[key].low <= centre <= found[key].high
        assert found[key].x == pytest.approx(centre, abs=found[key].high - found[key].low)
        assert found[key].high - found[key].low < 1e-3
        assert len(found[key].points) == 20


def test_golden_section_on_a_box_curve():
    # a symmetric bowl about the middle of the span plus r times a PTAT line; the linear terms
    # cancel at r = slope / gain, where the box TC has its kink
    temperatures = relations.temperatures(relations.CORE_STEP)
    middle = (relations.LOW + relations.HIGH) / 2
    slope, gain, bowl = 1.5e-3, 0.18e-3, 3e-7

    def box(ratio):
        outputs = [0.7 - slope * t + bowl * (t - middle) ** 2 + ratio * gain * t for t in temperatures]
        return tc.box_curve(temperatures, outputs)

    found = relations.golden_section(lambda asked: {k: box(x) for k, x in asked.items()}, {"r": (5, 11)}, 24)
    assert found["r"].x == pytest.approx(slope / gain, abs=2e-3)


def test_golden_section_refuses_an_edge_minimum():
    with pytest.raises(relations.SearchError, match="end of the bracket"):
        relations.golden_section(lambda asked: {k: vee(9.5, 1, 1)(x) for k, x in asked.items()}, {"r": (5, 9)}, 20)


def test_golden_section_refuses_bad_values():
    with pytest.raises(relations.SearchError, match="no finite value"):
        relations.golden_section(lambda asked: {k: math.nan for k in asked}, {"r": (5, 9)}, 5)
    with pytest.raises(relations.SearchError, match="no value returned"):
        relations.golden_section(lambda asked: {}, {"r": (5, 9)}, 5)
    with pytest.raises(relations.SearchError, match="at least 3"):
        relations.golden_section(lambda asked: {}, {"r": (5, 9)}, 2)
    with pytest.raises(relations.SearchError, match="empty"):
        relations.golden_section(lambda asked: {}, {"r": (9, 5)}, 5)


def core_result(tmp_path, figures=None, rows=None, text=None):
    folder = tmp_path / "core"
    folder.mkdir()
    if figures is None:
        figures = {"vref": 1.04, "current": 5e-6, "ratio": 7.5, "r1": 11e3, "offset": 5e-7}
    if text is None and rows is not None:
        text = "".join(f"{t} {v} {i}\n" for t, v, i in rows)
    if text is not None:
        (folder / "core.txt").write_text(text)
    return spice.Result("core", folder, figures, "")


def good_rows():
    return [(t, 1.04 + 1e-7 * (t - 42.5) ** 2, 5e-6) for t in relations.temperatures(relations.CORE_STEP)]


def test_core_point_reads_a_good_run(tmp_path):
    point = relations.core_point(core_result(tmp_path, rows=good_rows()), 7.5)
    assert point["tc_ppm"] > 0
    assert point["vref_27_v"] == 1.04


def test_core_point_fails_without_its_table(tmp_path):
    with pytest.raises(spice.SpiceError, match="no such table"):
        relations.core_point(core_result(tmp_path), 7.5)


def test_core_point_fails_on_a_garbled_table(tmp_path):
    text = "".join(f"{t} {v} {i}\n" for t, v, i in good_rows()).replace("\n", "\nnan?\n", 1)
    with pytest.raises(spice.SpiceError, match="columns"):
        relations.core_point(core_result(tmp_path, text=text), 7.5)


def test_core_point_fails_on_a_short_sweep(tmp_path):
    with pytest.raises(relations.RelationsError, match="expected 34"):
        relations.core_point(core_result(tmp_path, rows=good_rows()[:-3]), 7.5)


def test_core_point_fails_without_a_figure(tmp_path):
    figures = {"current": 5e-6, "ratio": 7.5, "r1": 11e3, "offset": 5e-7}
    with pytest.raises(relations.RelationsError, match="no value printed for vref"):
        relations.core_point(core_result(tmp_path, figures=figures, rows=good_rows()), 7.5)


def test_core_point_fails_at_zero_current(tmp_path):
    figures = {"vref": 0.0, "current": 0.0, "ratio": 7.5, "r1": 11e3, "offset": 0.0}
    with pytest.raises(relations.RelationsError, match="not the cell's"):
        relations.core_point(core_result(tmp_path, figures=figures, rows=good_rows()), 7.5)


def test_core_point_fails_where_the_sweep_loses_the_cell(tmp_path):
    rows = [(t, v, 0.0 if t < 0 else i) for t, v, i in good_rows()]
    with pytest.raises(relations.RelationsError, match="start-up"):
        relations.core_point(core_result(tmp_path, rows=rows), 7.5)


def test_core_point_fails_on_a_wrong_ratio(tmp_path):
    with pytest.raises(relations.RelationsError, match="R2/R1 measures"):
        relations.core_point(core_result(tmp_path, rows=good_rows()), 7.6)


def test_model_card_must_exist(tmp_path):
    with pytest.raises(relations.RelationsError, match="no such model file"):
        relations.model_parameters(tmp_path)
    (tmp_path / "sg13g2_hbt_mod.lib").write_text(".subckt npn13G2 c b e bn\n+ nf = 1.018\n.ends\n")
    with pytest.raises(relations.RelationsError, match="sets no ea"):
        relations.model_parameters(tmp_path)


def test_kit_model_card():
    assert relations.model_parameters() == {"file": "sg13g2_hbt_mod.lib", "nf": 1.018, "ea": 1.056}


def test_failed_study_writes_nothing(tmp_path, monkeypatch):
    def fail(simulator):
        raise spice.SpiceError("run pair: no value printed for delta_vbe_plan")

    monkeypatch.setattr(relations, "study", fail)
    out, doc = tmp_path / "relations.json", tmp_path / "relations.rst"
    assert relations.main(["--out", str(out), "--doc", str(doc), "--jobs", "1"]) == 1
    assert not out.exists() and not doc.exists()


CASES = Path(__file__).parent / "cases" / "relations"


def committed_result(name):
    printed = CASES / f"{name}.out"
    figures = spice.parse_figures(printed.read_text(), printed) if printed.exists() else {}
    return spice.Result(name, CASES, figures, "")


def committed_rows(file):
    rows = {}
    for line in (CASES / file).read_text().splitlines():
        numbers = [float(word) for word in line.split()]
        rows[round(numbers[0])] = numbers[1:]
    return rows


def copied_result(tmp_path, name, text=None, figures=None):
    folder = tmp_path / name
    folder.mkdir()
    if text is not None:
        (folder / f"{name}.txt").write_text(text)
    return spice.Result(name, folder, committed_result(name).figures if figures is None else figures, "")


def test_resistor_figures_match_a_hand_calculation():
    # length of the 11 kOhm device from the two printed resistances, then R(T) of that device
    # from the two columns at 26 C, 27 C and 28 C
    r10, r50 = 2639.2, 12915.9
    length = 10 + (11e3 - r10) * (50 - 10) / (r50 - r10)
    rows = committed_rows("resistor.txt")
    resistance = {t: rows[t][0] + (rows[t][1] - rows[t][0]) * (length - 10) / (50 - 10) for t in (26, 27, 28)}
    tc1 = (resistance[28] - resistance[26]) / 2 / resistance[27]

    found = relations.resistor_figures(committed_result("resistor"))
    assert found["length_um"] == pytest.approx(length, abs=1e-6)
    assert found["resistance_27_ohm"] == pytest.approx(11e3, rel=1e-5)
    assert found["tc1_per_k"] == pytest.approx(tc1, rel=0.01)
    assert tc1 == pytest.approx(162.9e-6, rel=0.01)
    assert found["tc2_per_k2"] == pytest.approx(0.397e-6, rel=0.1)


def test_resistor_figures_need_both_printed_resistances(tmp_path):
    text = (CASES / "resistor.txt").read_text()
    with pytest.raises(relations.RelationsError, match="no value printed for r2"):
        relations.resistor_figures(copied_result(tmp_path, "resistor", text, {"r1": 2639.2}))


def test_resistor_figures_refuse_swapped_lengths(tmp_path):
    text = (CASES / "resistor.txt").read_text()
    with pytest.raises(relations.RelationsError, match="measure 12915.9 and 2639.2 ohm"):
        relations.resistor_figures(copied_result(tmp_path, "resistor", text, {"r1": 12915.9, "r2": 2639.2}))


def test_resistor_figures_refuse_a_garbled_table(tmp_path):
    text = (CASES / "resistor.txt").read_text().replace("e+03", "e+0x", 1)
    with pytest.raises(spice.SpiceError, match="not a number"):
        relations.resistor_figures(copied_result(tmp_path, "resistor", text))


def test_resistor_figures_refuse_a_missing_table(tmp_path):
    with pytest.raises(spice.SpiceError, match="no such table"):
        relations.resistor_figures(copied_result(tmp_path, "resistor"))


VT_SLOPE = 1.380649e-23 / 1.602176634e-19


@pytest.mark.parametrize("column, name", [(0, "probe_fixed"), (1, "probe_ptat"), (2, "plan_fixed"), (3, "plan_ptat")])
def test_vbe_figures_match_a_hand_calculation(column, name):
    rows = committed_rows("vbe.txt")
    vbe = rows[27][column]
    slope = (rows[28][column] - rows[26][column]) / 2
    extrapolated = vbe - slope * 300.15

    found = relations.vbe_figures(committed_result("vbe"))[name]
    assert found["vbe_27_v"] == pytest.approx(vbe, abs=1e-9)
    assert found["slope_27_v_per_k"] == pytest.approx(slope, rel=0.01)
    assert found["extrapolated_0k_v"] == pytest.approx(extrapolated, abs=1e-3)
    assert found["gain"] == pytest.approx(-slope / VT_SLOPE, rel=0.01)
    assert found["mean_slope_v_per_k"] == pytest.approx((rows[125][column] - rows[-40][column]) / 165, rel=0.01)


def test_vbe_figures_of_the_committed_run():
    # the figures as doc/relations.rst quotes them
    found = relations.vbe_figures(committed_result("vbe"))
    assert found["probe_fixed"]["slope_27_v_per_k"] == pytest.approx(-1.407e-3, abs=0.001e-3)
    assert found["probe_fixed"]["extrapolated_0k_v"] == pytest.approx(1.088, abs=0.001)
    assert found["plan_fixed"]["extrapolated_0k_v"] == pytest.approx(1.090, abs=0.001)
    assert found["probe_ptat"]["gain"] == pytest.approx(15.31, abs=0.01)
    assert found["plan_ptat"]["gain"] == pytest.approx(16.99, abs=0.01)


def test_vbe_figures_refuse_a_short_sweep(tmp_path):
    text = "\n".join((CASES / "vbe.txt").read_text().splitlines()[:-1]) + "\n"
    with pytest.raises(relations.RelationsError, match="expected 166"):
        relations.vbe_figures(copied_result(tmp_path, "vbe", text))


def test_vbe_figures_refuse_a_missing_column(tmp_path):
    text = "".join(" ".join(line.split()[:-1]) + "\n" for line in (CASES / "vbe.txt").read_text().splitlines())
    with pytest.raises(spice.SpiceError, match="4 columns, expected 5"):
        relations.vbe_figures(copied_result(tmp_path, "vbe", text))


def core_entry(vref, ratio=6.5):
    point = {"run": "core", "ratio": ratio, "tc_ppm": 8.0, "vref_27_v": vref, "current_27_a": 5e-6,
             "r1_ohm": 11e3, "offset_v": 5e-7}
    return relations.Minimum(ratio, 8.0, ratio - 1e-4, ratio + 1e-4, [(ratio, 8.0)]), [point]


def test_core_table_gain_is_the_ratio_times_ln_8():
    minima, points = {}, {}
    for count, ratio in ((1, 6.084), (24, 7.123)):
        minima[count], points[count] = core_entry(1.04, ratio)
    core = relations.core_table(minima, points)
    for count, ratio in ((1, 6.084), (24, 7.123)):
        assert core[str(count)]["gain"] == pytest.approx(ratio * 2.0794415, rel=1e-6)
        assert core[str(count)]["units"] == [count, 8 * count, count]
        assert core[str(count)]["unit_current_a"] == pytest.approx(5e-6 / count)
    rows = relations.core_rows(core)
    assert [row[4] for row in rows] == ["12.65", "14.81"]


def stretch_core(*vrefs):
    return {str(count): {"optimum": {"vref_27_v": vref}} for count, vref in zip((1, 4, 16, 24), vrefs)}


@pytest.mark.parametrize("vrefs", [(1.04, 1.1499), (1.1499, 1.04)])
def test_stretch_picks_the_highest_output(vrefs):
    found = relations.stretch_record(stretch_core(*vrefs))
    assert found["highest_vref_v"] == 1.1499
    assert found["shortfall_v"] == pytest.approx(1e-4)
    assert not found["reached"]


@pytest.mark.parametrize("vref, reached", [(1.1499, False), (1.15, True), (1.2, True), (1.25, True), (1.2501, False)])
def test_stretch_window_ends_are_inside(vref, reached):
    for vrefs in ((1.04, vref), (vref, 1.04)):
        found = relations.stretch_record(stretch_core(*vrefs))
        assert found["reached"] is reached
        assert found["window_v"] == [1.15, 1.25]
        assert found["highest_vref_v"] == vref


@pytest.mark.parametrize("vrefs", [(1.2, 1.2501), (1.2501, 1.2)])
def test_stretch_is_reached_by_any_output_inside(vrefs):
    found = relations.stretch_record(stretch_core(*vrefs))
    assert found["reached"]
    assert found["highest_vref_v"] == 1.2501


def test_stretch_needs_a_core_entry():
    with pytest.raises(relations.RelationsError, match="no core entry"):
        relations.stretch_record({})


@pytest.mark.parametrize("current, passes", [(2.4e-6, False), (2.5e-6, True), (7.5e-6, True), (7.6e-6, False)])
def test_core_point_branch_current_window(tmp_path, current, passes):
    figures = {"vref": 1.04, "current": current, "ratio": 7.5, "r1": 11e3, "offset": 5e-7}
    result = core_result(tmp_path, figures=figures, rows=good_rows())
    if passes:
        assert relations.core_point(result, 7.5)["current_27_a"] == current
    else:
        with pytest.raises(relations.RelationsError, match="not the cell's"):
            relations.core_point(result, 7.5)


@pytest.mark.parametrize("error, passes", [(-2e-4, False), (-0.9e-4, True), (0.9e-4, True), (2e-4, False)])
def test_core_point_ratio_limit(tmp_path, error, passes):
    figures = {"vref": 1.04, "current": 5e-6, "ratio": 7.5 * (1 + error), "r1": 11e3, "offset": 5e-7}
    result = core_result(tmp_path, figures=figures, rows=good_rows())
    if passes:
        assert relations.core_point(result, 7.5)["ratio"] == 7.5
    else:
        with pytest.raises(relations.RelationsError, match="R2/R1 measures"):
            relations.core_point(result, 7.5)


def pair_result(tmp_path, probe, plan=0.0545):
    folder = tmp_path / "pair"
    folder.mkdir(parents=True)
    temperatures = relations.temperatures(relations.FINE_STEP)
    (folder / "pair.txt").write_text("".join(f"{t} {0.05 + 1.8e-4 * t} {0.05 + 1.8e-4 * t}\n" for t in temperatures))
    return spice.Result("pair", folder, {"delta_vbe_probe": probe, "delta_vbe_plan": plan}, "")


@pytest.mark.parametrize("value, passes", [(-1e-4, False), (1e-4, True), (0.1999, True), (0.2001, False)])
def test_pair_figures_window(tmp_path, value, passes):
    for order, (probe, plan) in enumerate(((value, 0.0545), (0.0545, value))):
        result = pair_result(tmp_path / str(order), probe, plan)
        if passes:
            found = relations.pair_figures(result)
            assert found["probe"]["delta_vbe_300_v"] == probe
            assert found["plan"]["delta_vbe_300_v"] == plan
        else:
            with pytest.raises(relations.RelationsError, match="no pair at work"):
                relations.pair_figures(result)


def test_pair_figures_need_both_printed_values(tmp_path):
    result = pair_result(tmp_path, 0.0545)
    del result.figures["delta_vbe_plan"]
    with pytest.raises(relations.RelationsError, match="no value printed for delta_vbe_plan"):
        relations.pair_figures(result)


@pytest.mark.parametrize("vref, opening", [
    (1.1499, "does not reach the stretch window of 1.15 V to 1.25 V. At the optimum ratio its output stays at least 0 mV below"),
    (1.0437, "does not reach the stretch window of 1.15 V to 1.25 V. At the optimum ratio its output stays at least 106 mV below"),
    (1.15, "reaches the stretch window of 1.15 V to 1.25 V. Its highest output at the optimum ratio is 1.1500 V."),
    (1.2501, "does not reach the stretch window of 1.15 V to 1.25 V. Its highest output at the optimum ratio is 1.2501 V."),
])
def test_stretch_paragraph_follows_the_verdict(vref, opening):
    paragraph = relations.stretch_paragraph(relations.stretch_record(stretch_core(1.04, vref)), 1.056)
    assert paragraph.startswith(f"The plain three-branch cell {opening}")
    assert ("SiGe base" in paragraph) is (vref < 1.15)
