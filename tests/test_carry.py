from pathlib import Path

import pytest

from desgap import carry, spice

DECK = """diode bias
.temp {temp}
V1 vdd 0 dc 3.3
R1 vdd a 10k
D1 a 0 dsmall
R2 a b 1meg
D2 b 0 dsmall
.model dsmall d is=1e-15
.include {nodeset}
.control
op
let va = v(a)
let vb = v(b)
echo "va = $&va"
echo "vb = $&vb"
.endc
.end
"""


def nodeset_file(tmp_path):
    path = tmp_path / "point.nodeset"
    path.write_text(".nodeset v(a)=0.7 v(b)=0.5\n")
    return path.resolve()


def deck(tmp_path, temp):
    return DECK.format(temp=temp, nodeset=nodeset_file(tmp_path))


def test_temperature_is_read():
    assert carry.temperature("* t\n.temp -40\nR1 a 0 1\n") == -40.0


@pytest.mark.parametrize("text", ["R1 a 0 1\n", ".temp 27\n.temp 125\n", ".temp hot\n"])
def test_a_deck_without_one_temperature_fails(text):
    with pytest.raises(carry.CarryError):
        carry.temperature(text)


@pytest.mark.parametrize("temp, stop, step", [(125, "125.0049", "4.9"), (-40, "-40.00478571", "-4.785714286"),
                                              (30, "30.003", "3")])
def test_sweep_deck_replaces_the_control_block(tmp_path, temp, stop, step):
    text = carry.sweep_deck(deck(tmp_path, temp), temp)
    assert f"dc temp 27 {stop} {step}" in text
    assert "echo" not in text
    assert text.count(".control") == 1 and text.count("\n.end\n") == 1
    assert "R2 a b 1meg" in text


def test_a_deck_with_two_control_blocks_fails(tmp_path):
    text = deck(tmp_path, 125).replace(".end\n", ".control\nop\n.endc\n.end\n", 1)
    with pytest.raises(carry.CarryError, match="2 control blocks"):
        carry.sweep_deck(text, 125)


def table(tmp_path, text):
    path = tmp_path / carry.TABLE
    path.write_text(text)
    return path


def test_the_last_row_of_the_sweep_is_read(tmp_path):
    path = table(tmp_path, " temp-sweep a b v1#branch\n 27 0.7 0.5 -1e-4\n -40 0.8 0.6 -1.1e-4\n")
    assert carry.read_last(path, -40) == {"a": 0.8, "b": 0.6, "v1#branch": -1.1e-4}


@pytest.mark.parametrize("text", [
    " temp-sweep a\n 27 0.7\n -39.99 0.71\n",
    " temp-sweep a\n",
    " temp-sweep a\n -40 lots\n",
    " temp-sweep a\n -40 0.7 0.5\n",
])
def test_a_sweep_that_stops_short_or_is_garbled_fails(tmp_path, text):
    with pytest.raises(carry.CarryError):
        carry.read_last(table(tmp_path, text), -40)


def test_a_missing_sweep_table_fails(tmp_path):
    with pytest.raises(carry.CarryError, match="wrote nothing"):
        carry.read_last(tmp_path / carry.TABLE, 125)


def test_only_node_voltages_are_carried():
    found = {"vdd": 3.3, "a": 0.7, "v1#branch": -1e-4, "n.xd.nd#noi": 0.0, "b": 0.5}
    assert carry.node_voltages(found, ("vdd",)) == {"a": 0.7, "b": 0.5}
    with pytest.raises(carry.CarryError):
        carry.node_voltages({"vdd": 3.3, "v1#branch": 1.0}, ("vdd",))


class Recorder:
    """A stand-in simulator that keeps the decks it is given and writes a sweep table."""

    def __init__(self, folder, temp):
        self.folder = folder
        self.temp = temp
        self.decks = {}
        self.jobs = 1

    def run(self, name, deck, expect=()):
        self.decks[name] = deck
        folder = self.folder / name
        folder.mkdir(parents=True)
        if name.endswith("_sweep"):
            (folder / carry.TABLE).write_text(f" temp-sweep a b\n 27 0.7 0.5\n {self.temp} 0.62 0.41\n")
        return spice.Result(name, folder, {}, "", {})


def test_a_run_at_27_c_starts_from_the_nodeset(tmp_path):
    recorder = Recorder(tmp_path, 27)
    carry.run(recorder, "op", deck(tmp_path, 27), nodeset_file(tmp_path))
    assert list(recorder.decks) == ["op"]


def test_a_run_at_125_c_starts_from_the_carried_point(tmp_path):
    recorder = Recorder(tmp_path, 125)
    result = carry.run(recorder, "op", deck(tmp_path, 125), nodeset_file(tmp_path))
    assert list(recorder.decks) == ["op_sweep", "op_carried"]
    carried = tmp_path / "op_sweep" / carry.FILE
    assert carried.read_text() == ".nodeset v(a)=0.62\n.nodeset v(b)=0.41\n"
    assert f".include {carried}" in recorder.decks["op_carried"]
    assert str(nodeset_file(tmp_path)) not in recorder.decks["op_carried"]
    assert result.name == "op_carried"


def test_a_deck_without_the_nodeset_include_fails(tmp_path):
    text = deck(tmp_path, 125).replace(f".include {nodeset_file(tmp_path)}", "")
    with pytest.raises(carry.CarryError, match="does not include"):
        carry.run(Recorder(tmp_path, 125), "op", text, nodeset_file(tmp_path))


def test_the_carried_point_is_the_point_a_fresh_solve_finds(tmp_path):
    # both ways converge on this circuit, so they must agree to the solver's tolerance
    simulator = spice.Simulator(tmp_path / "runs", jobs=1, runs=4)
    text = deck(tmp_path, -40)
    fresh = simulator.run("fresh", text, expect=["va", "vb"])
    carried = carry.run(simulator, "carried", text, nodeset_file(tmp_path), expect=["va", "vb"])
    assert Path(carried.folder).name == "carried_carried"
    for node in ("va", "vb"):
        assert carried.figures[node] == pytest.approx(fresh.figures[node], abs=1e-5)
    assert fresh.figures["va"] > 0.75


def test_decks_without_the_nodeset_run_as_they_are(tmp_path):
    recorder = Recorder(tmp_path, 125)
    decks = {"held": deck(tmp_path, 125), "ramp": deck(tmp_path, 125).replace(f".include {nodeset_file(tmp_path)}", "")}
    results = carry.run_all(recorder, decks, nodeset_file(tmp_path))
    assert sorted(recorder.decks) == ["held_carried", "held_sweep", "ramp"]
    assert results["held"].name == "held_carried" and results["ramp"].name == "ramp"
