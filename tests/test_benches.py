import pytest

from desgap import benches, kit, spice, tc

# Stand-in references whose extremes fall in opposite sweeps. The falling one is a Vbe with a supply
# current that rises with temperature, the rising one a current into a resistor of positive tc1 with a
# supply current that falls with temperature. Each leaks 1 uA at 27 C through Rleak.
FALLING = """.subckt bandgap VDD VSS VREF
I1 VDD top 2u
R1 top VREF 250k
XQ1 VREF VREF VSS VSS npn13G2 Nx=1
Rleak VDD VSS 3.3meg tc1=-2e-3
.ends bandgap"""
RISING = """.subckt bandgap VDD VSS VREF
I1 VDD VREF 2u
Rout VREF VSS 500k tc1=1e-3
Rleak VDD VSS 3.3meg tc1=2e-3
.ends bandgap"""
SWEEPS = {"dc temp 25 125 5\n": "hot.txt", "dc temp 25 -40 -5\n": "cold.txt"}


def leak(vdd, tc1, temp):
    return vdd / (3.3e6 * (1 + tc1 * (temp - 27)))


def run(folder, stand_in):
    deck = benches.deck("dc", stand_in, kit.corners()["tt"])
    for sweep, file in SWEEPS.items():
        assert deck.count(sweep) == 1
        deck = deck.replace(sweep, f"{sweep}wrdata {file} v(vref)\n")
    simulator = spice.Simulator(folder, jobs=1, runs=1)
    return simulator.run("dc", deck, expect=["tc_ppm", "idd_ua", "vref", "vref_nom"])


@pytest.fixture(scope="module", params=["falling", "rising"])
def dc_run(request, tmp_path_factory):
    stand_in = {"falling": FALLING, "rising": RISING}[request.param]
    return request.param, run(tmp_path_factory.mktemp(request.param), stand_in)


def curve(result):
    hot = result.table("hot.txt", 2)
    cold = result.table("cold.txt", 2)
    assert hot[0][0] == pytest.approx(25) and cold[0][0] == pytest.approx(25)
    assert hot[0][1] == pytest.approx(cold[0][1], abs=1e-6)
    return sorted(cold[1:] + hot)


def test_dc_bench_sweeps_the_grid_from_25_c(dc_run):
    _, result = dc_run
    temperatures = [round(t) for t, _ in curve(result)]
    assert temperatures == list(range(-40, 126, 5))


def test_dc_bench_tc_matches_the_routine(dc_run):
    _, result = dc_run
    rows = curve(result)
    expected = tc.box_curve([r[0] for r in rows], [r[1] for r in rows])
    assert result.figures["tc_ppm"] == pytest.approx(expected, rel=1e-4)


def test_dc_bench_prints_vref_at_three_temperatures(dc_run):
    _, result = dc_run
    by_temp = {round(t): v for t, v in curve(result)}
    cold, room, hot = result.values["vref"]
    assert cold == pytest.approx(by_temp[-40], abs=1e-6)
    assert hot == pytest.approx(by_temp[125], abs=1e-6)
    assert by_temp[25] > room > by_temp[30] or by_temp[25] < room < by_temp[30]
    assert result.figures["vref_nom"] == room


def test_dc_bench_extremes_in_either_sweep(dc_run):
    kind, result = dc_run
    by_temp = {round(t): v for t, v in curve(result)}
    if kind == "falling":
        assert by_temp[-40] > by_temp[25] > by_temp[125]
    else:
        assert by_temp[-40] < by_temp[25] < by_temp[125]
    span = abs(by_temp[125] - by_temp[-40])
    vmid = by_temp[40] + (by_temp[45] - by_temp[40]) / 2
    assert result.figures["tc_ppm"] == pytest.approx(span / vmid / 165 * 1e6, rel=1e-3)


def test_dc_bench_supply_current_in_either_sweep(dc_run):
    kind, result = dc_run
    vdd = kit.corners()["tt"].vdd
    # the leak rises with temperature in the falling stand-in and falls in the rising one
    temp, tc1 = (125, -2e-3) if kind == "falling" else (-40, 2e-3)
    assert result.figures["idd_ua"] == pytest.approx((2e-6 + leak(vdd, tc1, temp)) * 1e6, rel=1e-3)


def test_rising_output_by_hand(tmp_path):
    result = run(tmp_path, RISING)
    # 2 uA into 500 kOhm is 1 V at 27 C, rising by 1e-3 a kelvin
    span = 1e-3 * 165
    vmid = 1 + 1e-3 * (42.5 - 27)
    assert result.figures["tc_ppm"] == pytest.approx(span / vmid / 165 * 1e6, rel=1e-3)
    assert result.values["vref"] == pytest.approx([1 - 67e-3, 1.0, 1 + 98e-3], rel=1e-4)


# A stand-in whose output steps to `final` at 10 us and charges through 100 kOhm into 90 pF plus the
# bench's 10 pF, a 10 us time constant. It stays within 1 % of its value at 80 us from
# 10 us + 10 us ln(1 / (0.01 (1 - e^-7) + e^-7)) = 55.19 us on.
SETTLING = """.subckt bandgap VDD VSS VREF
Vstep target VSS pwl(0 0 10u 0 10.001u {final})
Rout target VREF 100k
Cout VREF VSS 90p
.ends bandgap"""


def settle(folder, final):
    stand_in = SETTLING.replace("{final}", f"{final}")
    deck = benches.deck("startup", stand_in, kit.corners()["tt"], cload="10p", tramp="10u")
    return spice.Simulator(folder, jobs=1, runs=1).run("startup", deck, expect=["settle_us", "vref_end"]).figures


def test_startup_bench_settling_time_by_hand(tmp_path):
    found = settle(tmp_path, 1.2)
    assert found["vref_end"] == pytest.approx(1.2 * (1 - 2.718281828 ** -7), rel=1e-3)
    assert found["settle_us"] == pytest.approx(55.19, abs=0.15)


@pytest.mark.parametrize("final, stuck", [(0.899, True), (0.901, False), (1.399, False), (1.401, True)])
def test_startup_bench_final_value_window(tmp_path, final, stuck):
    # the window is on the value at 80 us, which is final (1 - e^-7)
    found = settle(tmp_path, final / (1 - 2.718281828 ** -7))
    if stuck:
        assert found["settle_us"] == 80
    else:
        assert found["settle_us"] == pytest.approx(55.19, abs=0.15)


def test_startup_bench_dead_output_reads_80(tmp_path):
    # the output port is left open inside the cell, so vref stays at 0 V, as in a block stuck at zero current
    stand_in = SETTLING.replace("{final}", "1.2").replace("Rout target VREF", "Rout target inner")
    deck = benches.deck("startup", stand_in, kit.corners()["tt"], cload="10p", tramp="10u")
    found = spice.Simulator(tmp_path, jobs=1, runs=1).run("startup", deck, expect=["settle_us"]).figures
    assert found["settle_us"] == 80


def test_startup_bench_without_the_cell_fails(tmp_path):
    deck = benches.deck("startup", "* no cells\n", kit.corners()["tt"], cload="10p", tramp="10u")
    with pytest.raises(spice.SpiceError):
        spice.Simulator(tmp_path, jobs=1, runs=1).run("startup", deck, expect=["settle_us"])


# deck benches run as signoff commands


def test_command_deck_takes_signoffs_header_and_cells(tmp_path):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    text = benches.command_deck("ac", header, cells)
    lines = text.splitlines()
    assert lines[1] == f".include {header.resolve()}" and lines[2] == f".include {cells.resolve()}"
    assert f".include {kit.ROOT}/netlist/bandgap.nodeset" in text
    assert "$ROOT" not in text


def test_command_deck_of_a_missing_bench_fails(tmp_path):
    with pytest.raises(benches.BenchError, match="no such bench"):
        benches.command_deck("nokit", tmp_path / "h", tmp_path / "c")


def test_bench_command_without_signoffs_files_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert benches.main(["ac"]) == 2
    assert "no --netlist" in capsys.readouterr().err


def test_bench_command_with_a_header_without_temperature_fails(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* no temperature\n")
    (tmp_path / "cells.spice").write_text((kit.ROOT / "netlist" / "bandgap.spice").read_text())
    code = benches.main(["ac", "--netlist", str(tmp_path / "cells.spice"), "--header", str(header), "--dir", str(tmp_path)])
    assert code == 1
    assert ".temp" in capsys.readouterr().err
