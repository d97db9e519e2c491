import json
import math

import pytest

from desgap import kit, noise, spice

BOLTZMANN = 1.380649e-23
BLOCK = kit.ROOT / "netlist" / "bandgap.spice"

# a 10 kOhm resistor at vref against the load, with 1 GOhm from VDD so that vref has a gain
# the nodes that the noise bench's starting guess names, apart from vref so they add nothing there
GUESSED = "Rpg pg VSS 1meg\nRx x VSS 1meg\nRy y VSS 1meg\n"

RC = """.subckt bandgap VDD VSS VREF
R1 VREF VSS 10k
R2 VDD VREF 1g
""" + GUESSED + """.ends bandgap
"""

CELLS = """.subckt bg_amp VSS tail x y pg
XMP1_1 d1 x tail tail sg13_hv_pmos w=50u l=10u ng=5
XMP1_2 d1 x tail tail sg13_hv_pmos w=50u l=10u ng=5
XMN1 d1 d1 VSS VSS sg13_hv_nmos w=10u
+ l=10u ng=1
.ends bg_amp
.subckt bg_npn Q1 Q2 Q3 VSS
XQ2_1 Q2 Q2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ2_2 Q2 Q2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends bg_npn
.subckt bandgap VDD VSS VREF
Xamp VSS tail x y pg bg_amp
Xnpn x e2 e3 VSS bg_npn
.ends bandgap
"""

SPECTRUM = """frequency = 1.0000000000e+04
inoise_spectrum = 3.0e-03
onoise_n.xdut.xamp.xmn1.nsg13_hv_nmos = 5.0000000000e-08
onoise_n.xdut.xamp.xmn1.nsg13_hv_nmos_flicker = 0.0000000000e+00
onoise_n.xdut.xamp.xmn1.nsg13_hv_nmos_flicker = 3.0000000000e-08
onoise_n.xdut.xamp.xmn1.nsg13_hv_nmos_idid = 4.0000000000e-08
onoise_q.xdut.xnpn.xq2_1.qnpn13g2 = 3.0000000000e-08
onoise_q.xdut.xnpn.xq2_1.qnpn13g2_ic = 3.0000000000e-08
onoise_r.xdut.xnpn.xq2_1.rsub = 0.0000000000e+00
onoise_r.xdut.xnpn.xq2_1.rsub_thermal = 0.0000000000e+00
onoise_q.xdut.xnpn.xq2_2.qnpn13g2 = 3.0000000000e-08
onoise_q.xdut.xnpn.xq2_2.qnpn13g2_ic = 3.0000000000e-08
onoise_spectrum = 6.5574385243e-08
"""


def density(text):
    total, elements = noise.parse_spectrum(text, "spectrum")
    return noise.rank(noise.contributions(elements, noise.hierarchy(CELLS)), total)


def simulator(tmp_path, runs=2):
    return spice.Simulator(tmp_path / "runs", jobs=1, runs=runs)


@pytest.mark.parametrize("temp", [27.0, 125.0])
def test_resistor_against_load_matches_hand(tmp_path, temp):
    # the load puts the pole at 10 kHz, so vref sees sqrt(4kTR) over sqrt(2)
    parallel = 1 / (1 / 10e3 + 1 / 1e9)
    cload = 1 / (2 * math.pi * noise.FREQUENCY * parallel)
    found = noise.analyse(RC, "tt", temp, cload, simulator=simulator(tmp_path))
    hand = math.sqrt(4 * BOLTZMANN * (temp + 273.15) * parallel / 2) * 1e9
    assert found["total_nv"] == pytest.approx(hand, rel=0.01)
    first, second, *guessed = found["devices"]
    assert [entry["share"] for entry in guessed] == [0.0] * 3
    assert (first["name"], first["device"], first["cell"]) == ("r1", "R1", "bandgap")
    assert first["share"] == pytest.approx(1 - 1e-5, abs=1e-6)
    assert first["thermal_nv"] == pytest.approx(first["nv"], rel=1e-6)
    assert second["name"] == "r2"


def test_worst_case_over_corners(tmp_path):
    # one rppd unit at vref, whose resistance and so its noise follow the passive corner
    netlist = ".subckt bandgap VDD VSS VREF\nXR1 VREF VSS VSS rppd w=1u l=7.47u\nR2 VDD VREF 1g\n" + GUESSED + ".ends bandgap\n"
    found = noise.worst(netlist, 125.0, ("1p", "10p"), tmp_path / "runs", jobs=2)
    totals = {(case["corner"], case["cload"]): case["total_nv"] for case in found["cases"]}
    assert len(totals) == 2 * len(kit.corners())
    assert found["total_nv"] == max(totals.values())
    assert [case["total_nv"] for case in found["cases"]] == sorted(totals.values(), reverse=True)
    assert found["corner"] in ("ss_lv", "tfast_pslow")
    assert totals[("ss_lv", 1e-11)] > 1.01 * totals[("tt", 1e-11)]
    assert found["devices"][0]["device"] == "R1"
    assert found["temp"] == 125.0


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    root = tmp_path_factory.mktemp("block")
    found = noise.analyse(BLOCK, "tt", 27.0, "10p", simulator=spice.Simulator(root / "noise", jobs=1, runs=1))
    cells = noise.hierarchy(BLOCK.read_text())
    units = {}
    for instance, _ in cells["bg_npn"][1].values():
        units[noise.device_of(instance)] = units.get(noise.device_of(instance), 0) + 1
    probes = {
        "gm3": "@q.xdut.xnpn.xq3_1.qnpn13g2[gm]",
        "ie3": "@q.xdut.xnpn.xq3_1.qnpn13g2[ic] + @q.xdut.xnpn.xq3_1.qnpn13g2[ib]",
        "ie2": "@q.xdut.xnpn.xq2_1.qnpn13g2[ic] + @q.xdut.xnpn.xq2_1.qnpn13g2[ib]",
        "r1drop": "v(xdut.y) - v(xdut.e2)",
        "r2drop": "v(vref) - v(xdut.e3)",
    }
    control = "op\n" + "".join(f'let {name} = {value}\necho "{name} = $&{name}"\n' for name, value in probes.items())
    deck = (
        "operating point of the block\n"
        + "\n".join(kit.corners()["tt"].model_lines())
        + f"\n.temp 27\n{BLOCK.read_text()}\nVDD vdd 0 dc 3.3\nXdut vdd 0 vref bandgap\nCL vref 0 10p\n"
        + f".control\n{control}.endc\n.end\n"
    )
    point = spice.Simulator(root / "op", jobs=1, runs=1).run("op", deck, expect=list(probes)).figures
    return found, point, units


def test_r1_noise_at_vref_matches_hand(block):
    # the loop holds x and y together, so R1's noise voltage drives the branch current, which vref
    # sees through R2 and Q3; every unit of a device carries the same current in the schematic
    found, point, units = block
    r1 = point["r1drop"] / (units["Q2"] * point["ie2"])
    r2 = point["r2drop"] / (units["Q3"] * point["ie3"])
    gain = (r2 + 1 / (units["Q3"] * point["gm3"])) / r1
    hand = math.sqrt(4 * BOLTZMANN * 300.15 * r1) * gain * 1e9
    row = next(d for d in found["devices"] if d["device"] == "R1")
    assert row["nv"] == pytest.approx(hand, rel=0.05)
    assert row["cell"] == "bg_res"
    assert row["flicker_share"] < 0.05


def test_block_groups_units_and_adds_up(block):
    found, _, units = block
    rows = {d["device"]: d for d in found["devices"]}
    assert rows["Q2"]["units"] == units["Q2"]
    assert rows["Q2"]["name"] == "xnpn.xq2"
    assert sum(1 for i in found["instances"] if i["device"] == "Q2") == units["Q2"]
    assert sum(d["share"] for d in found["devices"]) == pytest.approx(1.0, abs=0.01)
    assert found["sum_nv"] == pytest.approx(found["total_nv"], rel=0.005)
    assert [d["rank"] for d in found["devices"]] == list(range(1, len(found["devices"]) + 1))
    powers = [d["nv"] for d in found["devices"]]
    assert powers == sorted(powers, reverse=True)


def test_parsed_spectrum():
    total, elements = noise.parse_spectrum(SPECTRUM, "spectrum")
    assert total == pytest.approx(6.5574385243e-08)
    mos = elements["n.xdut.xamp.xmn1.nsg13_hv_nmos"]
    assert mos.power == pytest.approx(25e-16)
    assert mos.sources == pytest.approx({"flicker": 9e-16, "idid": 16e-16})


def instance(name, device, power, flicker=0.0):
    return noise.Instance(
        name, device, "bg_amp", power, {"flicker": flicker, "thermal": power - flicker, "shot": 0.0, "unsplit": 0.0}
    )


@pytest.mark.parametrize("reverse", [False, True])
def test_ranking_order_is_fixed(reverse):
    instances = [
        instance("xamp.xmn1", "MN1", 4e-14),
        instance("xamp.xmp1_1", "MP1", 1.5e-14, 1.5e-15),
        instance("xamp.xmp1_2", "MP1", 1.5e-14, 1.5e-15),
        instance("xamp.xmn2", "MN2", 9e-14),
        instance("xamp.xm2", "M2", 4e-14),
    ]
    if reverse:
        instances.reverse()
    ranking, rows, added = noise.rank(instances, math.sqrt(2e-13))
    assert [(r["rank"], r["name"]) for r in ranking] == [
        (1, "xamp.xmn2"),
        (2, "xamp.xm2"),
        (3, "xamp.xmn1"),
        (4, "xamp.xmp1"),
    ]
    assert [r["share"] for r in ranking] == pytest.approx([0.45, 0.2, 0.2, 0.15])
    assert ranking[3]["units"] == 2
    assert ranking[3]["device"] == "MP1"
    assert ranking[3]["flicker_share"] == pytest.approx(0.1)
    assert ranking[0]["nv"] == pytest.approx(300.0)
    assert [r["name"] for r in rows] == ["xamp.xmn2", "xamp.xm2", "xamp.xmn1", "xamp.xmp1_1", "xamp.xmp1_2"]
    assert added == pytest.approx(math.sqrt(2e-13) * 1e9)


def test_spectrum_groups_units_into_devices():
    ranking, rows, _ = density(SPECTRUM)
    assert [(r["name"], r["device"], r["cell"], r["units"]) for r in ranking] == [
        ("xamp.xmn1", "MN1", "bg_amp", 1),
        ("xnpn.xq2", "Q2", "bg_npn", 2),
    ]
    assert ranking[0]["flicker_nv"] == pytest.approx(30.0)
    assert ranking[0]["thermal_nv"] == pytest.approx(40.0)
    assert ranking[1]["shot_nv"] == pytest.approx(30 * math.sqrt(2))
    assert rows[1]["sources_nv"] == pytest.approx({"qnpn13g2_ic": 30.0, "rsub_thermal": 0.0})


@pytest.mark.parametrize("missing", ["onoise_spectrum", "frequency"])
def test_missing_output_fails(missing):
    text = "\n".join(line for line in SPECTRUM.splitlines() if not line.startswith(f"{missing} "))
    with pytest.raises(noise.NoiseError, match=missing):
        noise.parse_spectrum(text, "spectrum")


def test_missing_file_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="no noise spectrum"):
        noise.read_spectrum(tmp_path / "spectrum.txt")


def test_no_contributions_fail():
    text = "frequency = 1e4\nonoise_spectrum = 1e-7\n"
    with pytest.raises(noise.NoiseError, match="no noise contributions"):
        noise.parse_spectrum(text, "spectrum")


@pytest.mark.parametrize(
    "line",
    [
        "onoise_n.xdut.xamp.xmn1.nsg13_hv_nmos_idid = 4.0e-0x8",
        "onoise_n.xdut.xamp.xmn1.nsg13_hv_nmos_idid = nan",
        "onoise_n.xdut.xamp.xmn1.nsg13_hv_nmos_idid = -4.0e-08",
        "onoise_n.xdut.xamp.xmn1.nsg13_hv_nmos_idid 4.0e-08",
    ],
)
def test_garbled_value_fails(line):
    text = SPECTRUM.replace("onoise_n.xdut.xamp.xmn1.nsg13_hv_nmos_idid = 4.0000000000e-08", line)
    with pytest.raises(noise.NoiseError, match="spectrum:6"):
        noise.parse_spectrum(text, "spectrum")


def test_other_frequency_fails():
    with pytest.raises(noise.NoiseError, match="not 10000 Hz"):
        noise.parse_spectrum(SPECTRUM.replace("frequency = 1.0000000000e+04", "frequency = 1e3"), "spectrum")


def test_devices_short_of_total_fail():
    with pytest.raises(noise.NoiseError, match="add up to"):
        density(SPECTRUM.replace("onoise_spectrum = 6.5574385243e-08", "onoise_spectrum = 6.7e-08"))


def test_sources_short_of_element_fail():
    text = SPECTRUM.replace("nsg13_hv_nmos_idid = 4.0000000000e-08", "nsg13_hv_nmos_idid = 3.8e-08")
    with pytest.raises(noise.NoiseError, match="sources of n.xdut.xamp.xmn1"):
        noise.parse_spectrum(text, "spectrum")


def test_synthetic_devices_short_of_total_fail():
    with pytest.raises(noise.NoiseError, match="add up to"):
        noise.rank([instance("xamp.xmn1", "MN1", 0.98e-14)], 1e-7)


@pytest.mark.parametrize(
    "source, kind",
    [
        ("flicker", "flicker"),
        ("body 1/f noise", "flicker"),
        ("1overfbe", "flicker"),
        ("idid", "thermal"),
        ("end 1 resistance thermal noise", "thermal"),
        ("ic", "shot"),
        ("end 2 parasitic shot noise", "shot"),
    ],
)
def test_source_kinds(source, kind):
    assert noise.kind(source) == kind


def test_unknown_source_fails():
    with pytest.raises(noise.NoiseError, match="neither"):
        noise.kind("burst")


@pytest.mark.parametrize(
    "element, message",
    [("n.xbench.xm1.nsg13_hv_nmos", "outside the block"), ("n.xdut.xamp.xmn9.nsg13_hv_nmos", "no instance xmn9")],
)
def test_unknown_element_fails(element, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.locate(element, noise.hierarchy(CELLS))


def test_netlist_without_top_fails():
    with pytest.raises(noise.NoiseError, match="no subcircuit bandgap"):
        noise.hierarchy(".subckt bg_amp a b\n.ends bg_amp\n")


def test_command_writes_ranking(tmp_path, capsys):
    netlist = tmp_path / "rc.spice"
    netlist.write_text(RC)
    out = tmp_path / "noise.json"
    arguments = ["--netlist", str(netlist), "--corner", "tt", "--temp", "125", "--cload", "1p"]
    assert noise.main(arguments + ["--out", str(out), "--runs", str(tmp_path / "runs")]) == 0
    found = json.loads(out.read_text())
    assert (found["corner"], found["temp"], found["cload"]) == ("tt", 125.0, 1e-12)
    assert [d["name"] for d in found["devices"]][:2] == ["r1", "r2"]
    assert sorted(d["name"] for d in found["devices"][2:]) == ["rpg", "rx", "ry"]
    assert "   1  r1" in capsys.readouterr().out


def test_command_fails_without_netlist(tmp_path, capsys):
    arguments = ["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "noise.json")]
    assert noise.main(arguments) == 1
    assert "no such netlist" in capsys.readouterr().err
    assert not (tmp_path / "noise.json").exists()
