import math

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
