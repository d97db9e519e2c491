import cmath
import math

import pytest

from desgap import kit, loop, nodeset

SCHEMATIC = kit.ROOT / "netlist" / "bandgap.spice"
EXTRACTED = kit.ROOT / "tests" / "cases" / "loop" / "extracted.spice"


def test_schematic_is_flattened_and_broken_at_the_sources():
    devices, ports = loop.flatten(SCHEMATIC.read_text(), "bandgap")
    assert ports == ["vdd", "vss", "vref"]
    broken, driver, gates, moved, kept = loop.break_loop(devices)
    assert driver == "xdut.pg" and gates == "xdut.pg_loop"
    copies = [f"XM{copy}_{i}_xstartup" for copy in "KM" for i in range(1, 7)]
    assert sorted(moved) == sorted(["XMA_xmirror", "XMB_xmirror", "XMC_xmirror", "XMT_1_xmirror",
                                    "XMT_2_xmirror", *copies])
    assert kept == ["XMR_xmirror"]
    by_name = {d.name: d for d in broken}
    assert by_name["XMR_xmirror"].nodes == ["xdut.pg", "xdut.pg", "xdut.vdd", "xdut.vdd"]
    assert by_name["XMA_xmirror"].nodes == ["xdut.x", "xdut.pg_loop", "xdut.vdd", "xdut.vdd"]
    # inner nets carry the names of the committed nodeset
    assert "xdut.xamp.d1" in {n for d in devices for n in d.nodes}


def test_extracted_netlist_with_swapped_diffusions_and_pieces():
    devices, _ = loop.flatten(EXTRACTED.read_text(), "bandgap")
    broken, driver, gates, moved, kept = loop.break_loop(devices)
    assert driver == "xdut.pg"
    assert sorted(moved) == ["X1", "X2", "X3", "X6"]
    assert kept == ["X0"]
    by_name = {d.name: d for d in broken}
    # the diode keeps its gate whichever diffusion is listed on pg
    assert by_name["X0"].nodes[1] == "xdut.pg"
    assert by_name["X2"].nodes == ["xdut.vdd", "xdut.pg_loop", "xdut.y", "xdut.vdd"]
    # the start-up switch has its source on a piece and its gate elsewhere, so it is left alone
    assert by_name["X4"].nodes == ["xdut.vss", "xdut.s", "xdut.pg__1", "xdut.vdd"]


def test_diffusions_in_either_order_give_the_same_break():
    text = EXTRACTED.read_text()
    swapped = text.replace("X0 VDD pg pg VDD", "X0 pg pg VDD VDD")
    assert swapped != text
    first = loop.break_loop(loop.flatten(text, "bandgap")[0])
    second = loop.break_loop(loop.flatten(swapped, "bandgap")[0])
    assert (first[3], first[4]) == (second[3], second[4])


def test_missing_net_fails():
    text = SCHEMATIC.read_text().replace(" pg ", " pgate ").replace(" pg\n", " pgate\n")
    with pytest.raises(loop.LoopError, match="net pg is not in the netlist"):
        loop.break_loop(loop.flatten(text, "bandgap")[0])


def test_no_gates_on_pg_fails():
    text = ".subckt bandgap VDD VSS VREF\nX0 pg pg VDD VDD sg13_hv_pmos w=1u l=1u\n.ends\n"
    with pytest.raises(loop.LoopError, match="no PMOS gate on pg"):
        loop.break_loop(loop.flatten(text, "bandgap")[0])


def test_hierarchical_netlist_without_the_cell_fails():
    with pytest.raises(loop.LoopError, match="no .subckt bandgap"):
        loop.flatten(SCHEMATIC.read_text().replace(".subckt bandgap", ".subckt other"), "bandgap")


@pytest.mark.parametrize(
    "text, message",
    [
        (".subckt bandgap VDD VSS VREF\nX0 a b\n", "has no .ends"),
        (".subckt bandgap VDD VSS VREF\nK1 a b 1\n.ends\n", "unknown element type"),
        (".subckt bandgap VDD VSS VREF\n.param w=1\n.ends\n", "can't be flattened"),
        (".subckt bandgap VDD VSS VREF\nXa a sub\n.ends\n.subckt sub p q\n.ends\n", "1 nodes for the 2 ports"),
        ("+ w=1u\n", "continuation"),
    ],
)
def test_garbled_netlist_fails(text, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.flatten(text, "bandgap")


def two_pole(t0, p1, p2, f):
    s = 2j * math.pi * f
    return t0 / ((1 + s / p1) * (1 + s / p2))


def sweep(function, start=1.0, stop=1e9, per_decade=40):
    count = round(math.log10(stop / start) * per_decade)
    return [(start * 10 ** (i / per_decade), function(start * 10 ** (i / per_decade))) for i in range(count + 1)]


def hand_two_pole(t0, p1, p2):
    """Crossover and phase margin of T0 / ((1 + s/p1)(1 + s/p2)), from the quadratic in w^2."""
    a = 1 / (p1 * p1 * p2 * p2)
    b = 1 / (p1 * p1) + 1 / (p2 * p2)
    w2 = (-b + math.sqrt(b * b - 4 * a * (1 - t0 * t0))) / (2 * a)
    w = math.sqrt(w2)
    return w / (2 * math.pi), 180 - math.degrees(math.atan(w / p1) + math.atan(w / p2))


def test_margins_of_a_two_pole_loop_match_the_hand_values():
    p1, p2 = 2 * math.pi * 1e3, 2 * math.pi * 1e6
    found = loop.margins(sweep(lambda f: two_pole(1000, p1, p2, f)))
    ugf, pm = hand_two_pole(1000, p1, p2)
    assert found.negative
    assert found.pm_deg == pytest.approx(pm, abs=0.5)
    assert found.ugf_hz == pytest.approx(ugf, rel=0.01)
    assert found.dc_db == pytest.approx(60, abs=0.01)
    assert not found.phase_crossing


def test_gain_margin_of_three_equal_poles():
    # T0 / (1 + s/p)^3 reaches -180 degrees at sqrt(3) p, where |T| = T0 / 8
    p = 2 * math.pi * 1e5
    found = loop.margins(sweep(lambda f: 4 / (1 + 2j * math.pi * f / p) ** 3))
    assert found.phase_crossing
    assert found.gm_db == pytest.approx(20 * math.log10(8 / 4), abs=0.1)
    w = p * math.sqrt(4 ** (2 / 3) - 1)
    assert found.pm_deg == pytest.approx(180 - 3 * math.degrees(math.atan(w / p)), abs=0.5)


def test_positive_loop_is_named():
    p1, p2 = 2 * math.pi * 1e3, 2 * math.pi * 1e6
    found = loop.margins(sweep(lambda f: -two_pole(1000, p1, p2, f)))
    assert not found.negative


def test_least_margin_of_two_crossings_in_either_order():
    # |T| falls through 1 at 1 kHz and again at 100 kHz, with 40 and 70 degrees of margin in turn
    def shaped(first, second):
        def t(f):
            gain = 2.0 if f < 1e3 else (0.5 if f < 1e4 else (2.0 if f < 1e5 else 0.5))
            phase = first - 180 if f < 1e4 else second - 180
            return gain * cmath.exp(1j * math.radians(phase))
        return t

    for first, second in ((40, 70), (70, 40)):
        found = loop.margins(sweep(shaped(first, second), 10, 1e7, 200))
        assert found.pm_deg == pytest.approx(40, abs=0.01)
        assert found.ugf_hz == pytest.approx(1e3, rel=0.02)


@pytest.mark.parametrize(
    "points, message",
    [
        ([(1.0, 10 + 0j)], "fewer than two"),
        ([(10.0, 10 + 0j), (1.0, 0.1 + 0j)], "do not rise"),
        ([(1.0, complex(math.nan, 0)), (10.0, 0.1 + 0j)], "not finite"),
        ([(1.0, 0.5 + 0j), (10.0, 0.1 + 0j)], "below unity"),
        ([(1.0, 10 + 0j), (10.0, 5 + 0j)], "stays above unity"),
    ],
)
def test_bad_loop_gain_fails(points, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.margins(points)


def test_tian_combination_gives_the_loaded_loop_gain():
    # A unilateral loop: the driven side has admittance y11 and transfer y12, the gates y22.
    y11, y12, y22 = 2.0, 50.0, 3.0
    vb = 1.0
    va = -(y12 + y22) / y11 * vb
    iv_current = -y22 / (y11 + y12 + y22)
    t = loop.tian(va, vb, None, None, iv_current)
    assert t == pytest.approx(y12 / (y11 + y22))


LINEAR_LOOP = """\
G1 n1 0 gates 0 {gm1}
R1 n1 0 1meg
C1 n1 0 {c1}
G2 0 driver n1 0 1m
R2 driver 0 {r2}
C2 driver 0 {c2}
RB gates 0 {rb}
"""


@pytest.mark.parametrize("sign", [1, -1])
def test_probe_on_a_two_pole_circuit_of_known_margin(tmp_path, sign):
    # The gates' resistor RB equals R2, so the loaded loop gain is half the unloaded one, and a probe
    # that misses the loading would read 6 dB high and put the crossover a factor of two out.
    r2, gm1 = 10e3, sign * 2e-4
    c1, c2 = 159.155e-12, 31.831e-12
    values = {"gm1": gm1, "c1": c1, "c2": c2, "r2": r2, "rb": r2}
    lines = LINEAR_LOOP
    for name, value in values.items():
        lines = lines.replace("{" + name + "}", f"{value:g}")
    header = tmp_path / "header.spice"
    header.write_text("* linear test loop\n")
    deck = loop.probe_deck(header, lines.splitlines(), "driver", "gates")
    result = loop.spice.Simulator(tmp_path / "runs", jobs=1, runs=1).run("probe", deck)
    found = loop.margins(loop.read_probe(result.folder / loop.TABLE))
    loaded = r2 / 2
    t0 = abs(gm1) * 1e6 * 1e-3 * loaded
    p1 = 1 / (1e6 * c1)
    p2 = 1 / (loaded * c2)
    ugf, pm = hand_two_pole(t0, p1, p2)
    assert found.negative == (sign > 0)
    assert found.dc_db == pytest.approx(20 * math.log10(t0), abs=0.05)
    if sign > 0:
        assert found.pm_deg == pytest.approx(pm, abs=2.0)
        assert found.ugf_hz == pytest.approx(ugf, rel=0.03)


def tt_header(tmp_path, temp=27, cload="10p"):
    return loop.write_header(kit.corners()["tt"], temp, cload, tmp_path / "header.spice")


def test_command_on_the_schematic(tmp_path, capsys):
    header = tt_header(tmp_path)
    status = loop.main(["--netlist", str(SCHEMATIC), "--header", str(header), "--dir", str(tmp_path)])
    out = capsys.readouterr().out
    assert status == 0, out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert set(figures) == {"pm_deg", "gm_db", "ugf_hz"}
    assert "negative feedback at DC" in out
    assert 40 < float(figures["pm_deg"]) < 90
    assert (tmp_path / "bode.txt").is_file()


def test_command_fails_on_a_renamed_net(tmp_path, capsys):
    netlist = tmp_path / "renamed.spice"
    netlist.write_text(SCHEMATIC.read_text().replace(" pg ", " pgate ").replace(" pg\n", " pgate\n"))
    header = tt_header(tmp_path)
    status = loop.main(["--netlist", str(netlist), "--header", str(header), "--dir", str(tmp_path)])
    assert status == 1
    assert "net pg is not in the netlist" in capsys.readouterr().err
    assert "pm_deg" not in capsys.readouterr().out


def test_command_without_inputs_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert loop.main([]) == 2
    assert "no --netlist" in capsys.readouterr().err


def test_command_with_a_missing_netlist_fails(tmp_path, capsys):
    status = loop.main(["--netlist", str(tmp_path / "none.spice"), "--header", str(tmp_path / "h"),
                        "--dir", str(tmp_path)])
    assert status == 1
    assert "none.spice" in capsys.readouterr().err


def test_probe_agrees_with_a_plain_break_at_tt(tmp_path):
    # The plain break loads pg with copies of the moved devices. Without them it read 73.0 degrees
    # against the probe's 64.3 on the committed schematic, the gates' capacitance left off pg.
    header = tt_header(tmp_path)
    text = SCHEMATIC.read_text()
    probed, _, _, _ = loop.probe(text, header, tmp_path / "probe", nodeset_file=nodeset.COMMITTED)
    plain, _, _, _ = loop.probe(text, header, tmp_path / "break", nodeset_file=nodeset.COMMITTED, plain=True)
    assert plain.dc_db == pytest.approx(probed.dc_db, abs=0.1)
    assert plain.ugf_hz == pytest.approx(probed.ugf_hz, rel=0.02)
    assert plain.pm_deg == pytest.approx(probed.pm_deg, abs=1.0)


def test_cell_without_the_block_ports_fails():
    devices, ports = loop.flatten(".subckt bandgap VDD VSS OUT\nX0 OUT pg VDD VDD sg13_hv_pmos w=1u l=1u\n.ends\n",
                                  "bandgap")
    with pytest.raises(loop.LoopError, match="not VDD VSS VREF"):
        loop.bench_lines(devices, ports)
