import pytest

from desgap import benches, kit, spice, tc

# a stand-in reference: Vbe of one unit plus a drop on a resistor, and a node pg for the benches' nodeset
STAND_IN = """.subckt bandgap VDD VSS VREF
I1 VDD top 2u
R1 top VREF 250k
Rpg top pg 1k
XQ1 VREF VREF VSS VSS npn13G2 Nx=1
.ends bandgap"""


@pytest.fixture(scope="module")
def dc_run(tmp_path_factory):
    corner = kit.corners()["tt"]
    deck = benches.deck("dc", STAND_IN, corner)
    deck = deck.replace("dc temp -40 125 5\n", "dc temp -40 125 5\nwrdata curve.txt v(vref)\n")
    simulator = spice.Simulator(tmp_path_factory.mktemp("dc"), jobs=1, runs=1)
    return simulator.run("dc", deck, expect=["tc_ppm", "idd_ua", "vref", "vref_nom"])


def test_dc_bench_tc_matches_the_routine(dc_run):
    rows = dc_run.table("curve.txt", 2)
    assert len(rows) == 34
    expected = tc.box_curve([r[0] for r in rows], [r[1] for r in rows])
    assert dc_run.figures["tc_ppm"] == pytest.approx(expected, rel=1e-4)


def test_dc_bench_prints_vref_at_three_temperatures(dc_run):
    rows = dc_run.table("curve.txt", 2)
    by_temp = {round(r[0]): r[1] for r in rows}
    cold, room, hot = dc_run.values["vref"]
    assert cold == pytest.approx(by_temp[-40], abs=1e-6)
    assert hot == pytest.approx(by_temp[125], abs=1e-6)
    assert by_temp[25] > room > by_temp[30] or by_temp[25] < room < by_temp[30]
    assert dc_run.figures["vref_nom"] == room


def test_dc_bench_supply_current(dc_run):
    # 2 uA from the stand-in's source and nothing else
    assert dc_run.figures["idd_ua"] == pytest.approx(2.0, rel=1e-3)
