from desgap import kit, noise, relations, spice

FLOATING = ["Ifloat VSS float 1u", "Cfloat float VSS 1p"]


def floating_netlist(path):
    """The committed schematic with a node in subcircuit bandgap that has no DC path."""
    lines = (kit.ROOT / "netlist" / "bandgap.spice").read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt bandgap "))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    path.write_text("\n".join(lines[:end] + FLOATING + lines[end:]) + "\n")
    return path


def test_noise_fails_on_a_floating_node(tmp_path, capsys):
    netlist = floating_netlist(tmp_path / "floating.spice")
    runs = tmp_path / "runs"
    out = tmp_path / "noise.json"
    status = noise.main(["--netlist", str(netlist), "--corner", "tt", "--out", str(out), "--runs", str(runs)])
    message = capsys.readouterr().err
    assert status != 0
    assert str(runs.resolve()) in message
    assert "singular matrix" in message
    assert not out.exists()


def test_relations_fail_on_a_floating_node(tmp_path, capsys, monkeypatch):
    def floating_resistor():
        return relations.deck("rppd calibration", ["I1 0 a 1u", "C1 a 0 1p"], ["op", 'echo "r1 = 1"'])

    monkeypatch.setattr(relations, "resistor_deck", floating_resistor)
    out = tmp_path / "relations.json"
    status = relations.main(["--out", str(out), "--doc", str(tmp_path / "relations.rst"), "--jobs", "2"])
    message = capsys.readouterr().err
    assert status != 0
    assert f"{(tmp_path / 'relations' / 'resistor').resolve()}: Warning: singular matrix" in message
    assert not out.exists()


def test_floating_netlist_keeps_the_block(tmp_path):
    text = floating_netlist(tmp_path / "floating.spice").read_text()
    assert noise.hierarchy(text)["bandgap"][1].keys() >= {"ifloat", "cfloat"}
    assert spice.find_errors(text) == []
