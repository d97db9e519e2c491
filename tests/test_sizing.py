import math
from pathlib import Path

import pytest

from desgap import benches, kit
from desgap.sizing import amplifier, core, rules

TABLES = Path(__file__).parent / "cases" / "gmid_sizing"
TT = kit.corners()["tt"]


def test_amplifier_from_fixture_tables():
    devices, points, room = amplifier.size(TABLES, 5e-6)
    assert points["source"].gm_id == pytest.approx(4.0)
    assert points["pair"].gm_id == pytest.approx(20.0)
    # branch sources, MR and the tail units are one unit, and the start-up's copies a quarter of it in series
    unit = devices["MA"]
    for name in ("MB", "MC", "MR"):
        assert devices[name] == unit
    assert devices["MK"] == devices["MM"] and devices["MK"]["w"] == pytest.approx(unit["w"] / 4, abs=0.005)
    assert devices["MT"]["units"] == 2 and devices["MT"]["w"] == unit["w"]
    # the second stage carries I0 at the load's current density, so it equals a load device here
    assert devices["M2"] == devices["MN1"] == devices["MN2"]
    assert devices["MN1"]["series"] == 2 and devices["MN1"]["l"] == 10.0
    # widths follow ID/W of the table at the target gm/ID
    assert devices["MA"]["w"] == pytest.approx(5e-6 / points["source"].id_per_um, rel=1e-3)
    pair_area = 2 * devices["MP1"]["w"] * devices["MP1"]["l"]
    assert 500 < pair_area < 2000
    assert devices["CC"]["w"] ** 2 * amplifier.CMIM_DENSITY == pytest.approx(5e-12, rel=0.01)
    assert devices["CC"]["w"] ** 2 * amplifier.CMIM_DENSITY >= 5e-12


def test_second_stage_scales_with_the_tail():
    devices, _, _ = amplifier.size(TABLES, 5e-6, amplifier.Targets(tail_units=4))
    assert devices["M2"]["w"] == pytest.approx(devices["MN1"]["w"] / 2, rel=0.01)


@pytest.mark.parametrize("i0", [0.0, -1e-6])
def test_bad_current_refused(i0):
    with pytest.raises(amplifier.AmplifierError):
        amplifier.size(TABLES, i0)


def test_target_outside_table_refused():
    with pytest.raises(Exception, match="outside"):
        amplifier.size(TABLES, 5e-6, amplifier.Targets(source_length=40.0))


def test_minimise_finds_a_known_bottom():
    (x, y), seen = core.minimise(lambda r: 10 + 95 * abs(r - 7.62), 7.3, 7.9, 14)
    assert x == pytest.approx(7.62, abs=0.01)
    assert len(seen) == 14


@pytest.mark.parametrize("left, right", [(200.0, 50.0), (50.0, 200.0)])
def test_minimise_with_unequal_sides(left, right):
    def objective(r):
        return 8 + (left if r < 7.6 else right) * abs(r - 7.6)

    (x, _), _ = core.minimise(objective, 7.3, 7.9, 16)
    assert x == pytest.approx(7.6, abs=0.005)


def test_minimise_refuses_garbage():
    with pytest.raises(core.SizingError):
        core.minimise(lambda r: math.nan, 1, 2, 5)
    with pytest.raises(core.SizingError):
        core.minimise(lambda r: r, 2, 1, 5)
    with pytest.raises(core.SizingError):
        core.minimise(lambda r: r, 1, 2, 2)


@pytest.mark.parametrize("order", [("tt", "ss_lv"), ("ss_lv", "tt")])
def test_worst_in_both_orders(order):
    found = {"tt": {"tc_ppm": [12.0]}, "ss_lv": {"tc_ppm": [31.5]}}
    values = {name: found[name] for name in order}
    assert core.worst(values) == (31.5, "ss_lv")


def test_worst_of_repeated_values_and_missing_figure():
    assert core.worst({"tt": {"vref": [1.04, 1.05, 1.03]}}, "vref") == (1.05, "tt")
    with pytest.raises(core.SizingError):
        core.worst({"tt": {"vref": [1.0]}}, "tc_ppm")
    with pytest.raises(core.SizingError):
        core.worst({})


def test_bench_deck_is_filled(tmp_path):
    text = benches.deck("ac", ".subckt bandgap VDD VSS VREF\n.ends", TT, cload="10p")
    assert text.splitlines()[0].startswith("bandgap ac")
    assert ".param cload=10p" in text and ".param vdd=3.3" in text
    assert ".option seed=1" in text and ".temp 27" in text
    with pytest.raises(benches.BenchError, match="cload"):
        benches.deck("ac", "", TT)
    with pytest.raises(benches.BenchError, match="no such bench"):
        benches.deck("absent", "", TT)


def test_mismatch_deck_uses_mismatch_sections():
    text = benches.deck("dc", "", TT, seed=7)
    assert "mos_tt_mismatch" in text and "hbt_typ_mismatch" in text and ".option seed=7" in text


BUDGET = 54e-6
FACTOR = 1.5


def step(ranking, targets=amplifier.Targets(), i0=5e-6):
    return rules.next_step(ranking, targets, i0, BUDGET, FACTOR)


def test_core_leader_raises_current_within_budget():
    move = step([("R1", 0.3, 0.0), ("MP1", 0.2, 0.1)])
    assert move.i0 == pytest.approx(5.5e-6)


def test_current_rule_stops_just_past_the_budget():
    # (3 + 2 + 1) x 1.5 x I0: 6.0 uA x 1.1 gives 59.4 uA, past 54 uA, so the next device is taken
    move = step([("R1", 0.3, 0.0), ("MP1", 0.2, 0.1)], i0=6.0e-6)
    assert move.i0 == pytest.approx(6.0e-6)
    assert move.targets.pair_gm_id == 21.0
    just_inside = step([("R1", 0.3, 0.0)], i0=BUDGET / (6 * FACTOR * rules.CURRENT_STEP))
    assert not just_inside.stopped


def test_flicker_leader_gets_length():
    move = step([("MB", 0.3, 0.6)])
    assert move.targets.source_length == 12.5
    move = step([("MB", 0.3, 0.4)])
    assert move.targets.source_gm_id == 3.5


@pytest.mark.parametrize("flicker, length, gm_id", [(0.49, 10.0, 3.5), (0.51, 12.5, 4.0)])
def test_flicker_share_just_either_side_of_the_rule(flicker, length, gm_id):
    move = step([("MB", 0.3, flicker)])
    assert (move.targets.source_length, move.targets.source_gm_id) == (length, gm_id)


@pytest.mark.parametrize("load_gm_id, moved, pair_gm_id", [(5.5, "MN1", 20.0), (5.0, "MP1", 21.0)])
def test_load_gm_id_at_its_floor_passes_to_the_next_contributor(load_gm_id, moved, pair_gm_id):
    move = step([("MN1", 0.4, 0.1), ("MP1", 0.2, 0.1)], amplifier.Targets(load_gm_id=load_gm_id))
    assert not move.stopped and move.rule.startswith(moved)
    assert (move.targets.load_gm_id, move.targets.pair_gm_id) == (5.0, pair_gm_id)


def test_bounds_pass_to_the_next_contributor_in_both_orders():
    bounded = amplifier.Targets(pair_gm_id=rules.PAIR_GM_ID_MAX)
    for ranking in ([("MP1", 0.4, 0.1), ("MN1", 0.2, 0.7)], [("MN1", 0.2, 0.7), ("MP1", 0.4, 0.1)]):
        move = step(ranking, bounded)
        assert move.targets.load_length == 25.0


def test_every_bound_reached_stops():
    bounded = amplifier.Targets(pair_gm_id=rules.PAIR_GM_ID_MAX, source_gm_id=rules.SOURCE_GM_ID_MIN)
    move = step([("MP1", 0.4, 0.1), ("MB", 0.2, 0.1), ("R1", 0.1, 0.0)], bounded, i0=6.0e-6)
    assert move.stopped
    assert "pair gm/ID" in move.rule and "supply budget" in move.rule


def test_empty_ranking_refused():
    with pytest.raises(ValueError):
        step([])


def test_ratio_guess_follows_ln_units():
    from desgap.sizing import block

    relations = {"kit": {"core": {"16": {"optimum": {"ratio": 7.42}}, "24": {"optimum": {"ratio": 7.61}}}}}
    assert block.ratio_guess(relations, 24) == pytest.approx(7.61)
    assert block.ratio_guess(relations, 48) == pytest.approx(7.61 + math.log(2) / math.log(8))
    assert block.ratio_guess(relations, 8) == pytest.approx(7.42 - math.log(2) / math.log(8))
    with pytest.raises(core.SizingError):
        block.ratio_guess({"kit": {}}, 24)


@pytest.mark.parametrize("slopes", [(120.0, 40.0), (40.0, 120.0)])
def test_minimise_points_on_a_grid(slopes):
    points = [7.4 + 0.02 * i for i in range(31)]
    bottom = points[17]
    calls = []

    def objective(r):
        calls.append(r)
        return 9 + (slopes[0] if r < bottom else slopes[1]) * abs(r - bottom)

    best, value, seen = core.minimise_points(objective, list(reversed(points)), 12)
    assert best == bottom and value == 9
    assert len(calls) == len(set(calls)) <= 12


def test_minimise_points_refuses_garbage():
    with pytest.raises(core.SizingError):
        core.minimise_points(lambda r: r, [], 5)
    with pytest.raises(core.SizingError):
        core.minimise_points(lambda r: math.inf, [1.0, 2.0], 5)


@pytest.mark.parametrize("pf, units", [(5.0, 1), (8.4, 1), (8.5, 2), (34.0, 5)])
def test_compensation_capacitor_splits_under_the_largest_mim(pf, units):
    # 8.4 pF is 5600 um^2 of plate, 8.5 pF 5667 um^2, just past the kit's 5625 um^2 a device
    device = amplifier.capacitor(pf)
    assert device.get("units", 1) == units
    assert device["w"] * device["l"] <= amplifier.CMIM_LARGEST
    assert amplifier.compensation_pf(device) >= pf
    assert amplifier.compensation_pf(device) == pytest.approx(pf, rel=0.02)


def test_fingers_are_drawn_on_the_grid():
    devices = {"MA": {"type": "pmos", "w": 9.54, "l": 10.0, "ng": 1},
               "MP1": {"type": "pmos", "w": 415.3, "l": 3.0, "ng": 42, "units": 2},
               "CC": {"type": "cmim", "w": 10.0, "l": 10.0}}
    drawn = amplifier.drawable(devices)
    assert drawn["MA"] == {"type": "pmos", "w": 9.54, "l": 10.0, "ng": 2}
    assert drawn["MP1"]["w"] == 415.38
    assert round(drawn["MP1"]["w"] / 42, 6) == 9.89
    assert drawn["CC"] == devices["CC"]
