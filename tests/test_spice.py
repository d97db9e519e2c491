import pytest

from desgap import kit, spice


def deck(body, control):
    models = "\n".join(kit.corners()["tt"].model_lines())
    return f"probe\n{models}\n{body}\n.control\n{control}\n.endc\n.end\n"


DIODE = "I1 0 c 1u\nXQ1 c c 0 0 npn13G2 Nx=1"


@pytest.fixture
def simulator(tmp_path):
    return spice.Simulator(tmp_path / "runs", jobs=2, runs=4)


def test_figures_and_table(simulator):
    result = simulator.run(
        "vbe", deck(DIODE, 'op\nlet vbe = v(c)\necho "vbe = $&vbe"\ndc temp -40 125 55\nwrdata vbe.txt v(c)'), expect=["vbe"]
    )
    assert 0.60 < result.figures["vbe"] < 0.72
    rows = result.table("vbe.txt", 2)
    assert [row[0] for row in rows] == [-40, 15, 70, 125]
    assert rows[0][1] > rows[-1][1]


def test_failed_measure_fails(simulator):
    with pytest.raises(spice.SpiceError, match="failed"):
        simulator.run("measure", deck(DIODE, "dc temp 0 10 5\nmeas dc x find v(c) at=50"))


def test_unknown_model_fails(simulator):
    with pytest.raises(spice.SpiceError, match="exited|model"):
        simulator.run("model", deck("I1 0 c 1u\nXQ1 c c 0 0 nonesuch", "op"))


def test_missing_figure_fails(simulator):
    with pytest.raises(spice.SpiceError, match="no value printed for vbe"):
        simulator.run("quiet", deck(DIODE, "op"), expect=["vbe"])


def test_run_count_is_bounded(simulator):
    for i in range(4):
        simulator.run(f"run{i}", deck(DIODE, "op"))
    with pytest.raises(spice.SpiceError, match="more than 4 runs"):
        simulator.run("run4", deck(DIODE, "op"))


def test_batch_fails_with_any_run(simulator):
    decks = {"good": deck(DIODE, "op"), "bad": deck(DIODE, "dc temp 0 10 5\nmeas dc x find v(c) at=50")}
    with pytest.raises(spice.SpiceError, match="bad"):
        simulator.run_all(decks)


def test_relative_root_loads_osdi(tmp_path, monkeypatch):
    # ngspice reads the start-up file from inside the run folder, so a relative root must still reach it
    monkeypatch.chdir(tmp_path)
    simulator = spice.Simulator("runs", jobs=1, runs=1)
    body = "Vd d 0 1\nVg g 0 1\nXM1 d g 0 0 sg13_hv_nmos w=1u l=1u ng=1"
    result = simulator.run("hv", deck(body, 'op\nlet id = -i(Vd)\necho "id = $&id"'), expect=["id"])
    assert result.figures["id"] > 1e-6


def test_no_ngspice(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.Simulator(tmp_path / "runs")


@pytest.mark.parametrize("text, value", [("1.5u", 1.5e-6), ("3meg", 3e6), ("2e-6", 2e-6), ("-4.5", -4.5), ("10k", 1e4)])
def test_numbers(text, value):
    assert spice.parse_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "abc", "nan", "inf", "1.2.3"])
def test_bad_numbers(text):
    with pytest.raises(ValueError):
        spice.parse_number(text)


def test_figure_lines():
    assert spice.parse_figures("a = 1\nnoise\nb = 2.5e-3\n", "here") == {"a": 1.0, "b": 2.5e-3}
    with pytest.raises(spice.SpiceError, match="twice"):
        spice.parse_figures("a = 1\na = 2\n", "here")
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.parse_figures("a = nope\n", "here")


def test_table_errors(tmp_path):
    with pytest.raises(spice.SpiceError, match="no such table"):
        spice.parse_table(tmp_path / "absent.txt", 2)
    path = tmp_path / "t.txt"
    path.write_text("1 2\n3\n")
    with pytest.raises(spice.SpiceError, match="columns"):
        spice.parse_table(path, 2)
    path.write_text("1 2\n3 x\n")
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.parse_table(path, 2)
    path.write_text("1 nan\n")
    with pytest.raises(spice.SpiceError, match="not finite"):
        spice.parse_table(path, 2)
    path.write_text("\n")
    with pytest.raises(spice.SpiceError, match="empty"):
        spice.parse_table(path, 2)


def test_error_lines():
    assert spice.find_errors("Note: fine\nError: no such vector\nwarning: ok\n") == ["Error: no such vector"]
    assert spice.find_errors("doAnalyses: TRAN:  Timestep too small\n")


def test_repeated_names_keep_every_value(simulator):
    result = simulator.run("twice", deck(DIODE, 'op\necho "v = 1"\necho "v = 2"\necho "w = 3"'), expect=["v"])
    assert result.values == {"v": [1.0, 2.0], "w": [3.0]}
    assert result.figures == {"w": 3.0}
