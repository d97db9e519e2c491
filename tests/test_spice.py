import pytest

from desgap import benches, kit, spice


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


NO_DC_PATH = "I1 0 a 1u\nC1 a 0 1p"


def test_no_dc_path_fails(simulator):
    with pytest.raises(spice.SpiceError) as raised:
        simulator.run("floating", deck(NO_DC_PATH, "op\nprint v(a)"))
    message = str(raised.value)
    assert str(simulator.root / "floating") in message
    assert "singular matrix" in message


def test_failed_operating_point_ends_without_fallback(simulator):
    # the solve stops after gmin stepping: no source stepping and no transient operating point
    with pytest.raises(spice.SpiceError):
        simulator.run("fallback", deck(NO_DC_PATH, "op\nprint v(a)\nrusage totiter"))
    log = (simulator.root / "fallback" / "run.log").read_text()
    assert "gmin stepping failed" in log
    assert "source stepping" not in log.lower()
    assert "transient op" not in log.lower()


def test_transient_operating_point_fails(simulator):
    # the deck turns the transient operating point on again, which the project's start-up file switches off
    with pytest.raises(spice.SpiceError, match="floating_optran"):
        simulator.run("floating_optran", deck(NO_DC_PATH, "optran 1 1 0 10n 1u 0\nop\nprint v(a)"))
    log = (simulator.root / "floating_optran" / "run.log").read_text()
    assert "Note: Transient op started" in spice.find_errors(log)


FAILED_LINES = [
    "Warning: Dynamic gmin stepping failed",
    "Warning: True gmin stepping failed",
    "Warning: spice3 gmin stepping failed",
    "Warning: gmin step failed",
    "Warning: Last gmin step failed",
    "Warning: source stepping failed",
    "Note: Transient op started",
    "Error: Transient op failed, timestep too small",
]


@pytest.mark.parametrize("line", FAILED_LINES)
def test_failed_solution_lines(line):
    assert spice.find_errors(f"Note: Starting dynamic gmin stepping\n{line}\nNote: Dynamic gmin stepping completed\n") == [line]


@pytest.mark.parametrize(
    "line",
    [
        "Note: Starting dynamic gmin stepping",
        "Note: Dynamic gmin stepping completed",
        "Note: Starting true gmin stepping",
        "Warning: Further gmin increment",
        "Note: No compatibility mode selected!",
        "OSDI(debug) n.xdut.xres.xr2_9.nr1: WARNING: V(i2,c) voltage is greater than specified by vmax",
        "Note: Simulation executed from .control section",
    ],
)
def test_harmless_lines(line):
    assert spice.find_errors(line + "\n") == []


SINGULAR = "Warning: singular matrix:  check nodes xdut.xres.r2_1_45 and xdut.xres.r2_1_34"
STEPPING = "Note: Starting dynamic gmin stepping"


def test_singular_matrix_solved_by_gmin_stepping():
    assert spice.find_errors(f"{SINGULAR}\n{SINGULAR}\n{STEPPING}\nNote: Dynamic gmin stepping completed\n") == []


@pytest.mark.parametrize(
    "after, found",
    [
        ("", [SINGULAR]),
        (f"{STEPPING}\nWarning: Dynamic gmin stepping failed\n", [SINGULAR, "Warning: Dynamic gmin stepping failed"]),
        (f"{STEPPING}\nNote: Dynamic gmin stepping completed\n{SINGULAR}\n", [SINGULAR]),
    ],
)
def test_singular_matrix_left_unsolved(after, found):
    assert spice.find_errors(f"{SINGULAR}\n{after}") == found


@pytest.mark.parametrize(
    "line",
    ["Warning: singular matrix:  check node a", "Warning: spice3 gmin stepping failed", "Warning: source stepping failed"],
)
def test_failed_solution_line_names_run(tmp_path, line):
    simulator = spice.Simulator(tmp_path / "runs", jobs=1, runs=1)
    with pytest.raises(spice.SpiceError) as raised:
        simulator.run("printed", deck(DIODE, f'op\necho "{line}"'))
    assert str(raised.value) == f"{simulator.root / 'printed'}: {line}"


THERMAL_NAN = "The temperature limiting function received NaN."


def test_thermal_nan_note_leaves_the_sweep_unchanged(simulator):
    # the sweep from -40 C prints the note at its second point; sweeps that start at 27 C print none
    rising = simulator.run("rising", deck(DIODE, "dc temp -40 125 1\nwrdata vbe.txt v(c)")).table("vbe.txt", 2)
    assert THERMAL_NAN in (simulator.root / "rising" / "run.log").read_text()
    cold = simulator.run("cold", deck(DIODE, "dc temp 27 -40 -1\nwrdata vbe.txt v(c)")).table("vbe.txt", 2)
    hot = simulator.run("hot", deck(DIODE, "dc temp 27 125 1\nwrdata vbe.txt v(c)")).table("vbe.txt", 2)
    assert THERMAL_NAN not in (simulator.root / "cold" / "run.log").read_text()
    outward = {round(t): v for t, v in cold + hot}
    assert len(rising) == 166
    assert max(abs(v - outward[round(t)]) for t, v in rising) < 1e-9


@pytest.mark.xfail(strict=True, reason="ngspice prints the thermal limiter's NaN note once a process and then converges "
                   "to the same figures, so a run with the note is not failed")
def test_thermal_nan_note_fails():
    assert spice.find_errors(THERMAL_NAN + "\n") == [THERMAL_NAN]


def test_start_up_file_bounds_every_run(tmp_path):
    spice.Simulator(tmp_path / "runs", jobs=1, runs=1)
    lines = (tmp_path / "runs" / ".spiceinit").read_text().splitlines()
    assert f"option {benches.options()}" in lines
    assert "optran 1 1 0 0 1u 0" in benches.init()
    assert set(benches.init()) <= set(lines)
    assert lines.index(f"option {benches.options()}") > lines.index("optran 1 1 0 0 1u 0")


@pytest.mark.parametrize("init", [[], ["optran 1 1 0 10n 1u 0"], ["optran 1 1 0"], ["optran 1 1 0 0 1u 0", "optran 1 1 1 100n 10u 0"]])
def test_transient_operating_point_must_be_off(init):
    with pytest.raises(spice.SpiceError, match="transient operating point"):
        spice.spiceinit(benches.options(), init)


def test_iteration_counts():
    options = "reltol=1e-4 itl1=100 itl2=200 itl4=10 gminsteps=1 srcsteps=0"
    assert spice.iteration_counts(options) == {"itl1": 100, "itl2": 200, "itl4": 10, "gminsteps": 1, "srcsteps": 0}


@pytest.mark.parametrize(
    "options, complaint",
    [
        ("", "no itl1"),
        ("itl1=100 itl2=200 itl4=10 gminsteps=1", "no srcsteps"),
        ("itl1=100 itl2=200 itl4=10 gminsteps=1 srcsteps=ten", "srcsteps=ten"),
        ("itl1=100 itl2=2e2 itl4=10 gminsteps=1 srcsteps=0", "itl2=2e2"),
        ("itl1=-1 itl2=200 itl4=10 gminsteps=1 srcsteps=0", "itl1=-1"),
    ],
)
def test_unbounded_options_fail(options, complaint):
    with pytest.raises(spice.SpiceError, match=complaint):
        spice.spiceinit(options, benches.init())


def test_unreadable_configuration_fails(monkeypatch, tmp_path):
    def unreadable():
        raise benches.BenchError("bandgap.toml: garbled")

    monkeypatch.setattr(benches, "options", unreadable)
    with pytest.raises(spice.SpiceError, match="garbled"):
        spice.Simulator(tmp_path / "runs")


@pytest.mark.xfail(strict=True, reason="the fixed gmin ladder (gminsteps > 1) misses the block's operating point at -40 C "
                   "at every corner, so gmin stepping stays dynamic, and its step count has no bound")
def test_gmin_stepping_is_bounded():
    assert spice.iteration_counts(benches.options())["gminsteps"] != 1
