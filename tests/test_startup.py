import pytest

from desgap.sizing import core, startup


def sweep(release, switch_on=1e-6):
    """Branch current rising 0.1 uA a step, the switch on below `release` and off above it."""
    rows = []
    for i in range(1, 80):
        branch = i * 0.1e-6
        rows.append((i * 1e-6, branch, switch_on if branch < release else 1e-12))
    return rows


def test_release_current_interpolates_the_crossing():
    # the switch's current falls from 1 uA to nothing between 3.0 and 3.1 uA, and crosses 1 % of
    # the branch current 0.99 of the way
    found = startup.release_current(sweep(3.05e-6))
    assert found == pytest.approx(3.0e-6 + 0.1e-6 * (1e-6 - 3e-8) / (1e-6 - 3e-8 - 1e-12 + 3.1e-8), rel=1e-3)


def test_release_takes_the_last_crossing():
    rows = sweep(3.05e-6)
    rows[10] = (rows[10][0], rows[10][1], 1e-12)
    assert startup.release_current(rows) == pytest.approx(startup.release_current(sweep(3.05e-6)))


@pytest.mark.parametrize("rows, message", [
    (sweep(0.01e-6), "already off"),
    (sweep(1.0), "still on"),
    ([(0.0, 1e-6, 1e-6)], "fewer than two"),
])
def test_release_sweep_without_a_release_fails(rows, message):
    with pytest.raises(core.SizingError, match=message):
        startup.release_current(rows)


def found(*ratios, current=0.5, switch=(0.0, 0.0)):
    return {(f"c{i}", 27): {"ratio": r, "startup_ua": current, "switch_ua": w, "i0_ua": 5.0}
            for i, (r, w) in enumerate(zip(ratios, switch))}


@pytest.mark.parametrize("ratios", [(0.556, 1.2), (1.2, 0.556)])
def test_release_just_inside_in_either_order(ratios):
    assert startup.judge(found(*ratios)) == []


@pytest.mark.parametrize("ratios, message", [
    ((0.555, 0.8), "release at 0.555 I0 at c0"),
    ((0.8, 0.555), "release at 0.555 I0 at c1"),
])
def test_release_just_past_in_either_order(ratios, message):
    assert any(message in miss for miss in startup.judge(found(*ratios)))


@pytest.mark.parametrize("switch, message", [((0.0499, 0.05), "MS3 still carries 0.050 uA at I0 at c1"),
                                             ((0.05, 0.0499), "MS3 still carries 0.050 uA at I0 at c0")])
def test_switch_on_at_i0_in_either_order(switch, message):
    assert [m for m in startup.judge(found(0.7, 0.7, switch=switch)) if "MS3" in m] == [message + " 27 C"]


def test_switch_just_under_a_hundredth_of_i0():
    assert startup.judge(found(0.7, 0.7, switch=(0.0499, 0.0))) == []


@pytest.mark.parametrize("current, misses", [(0.999, False), (1.0, True)])
def test_current_after_release_just_past(current, misses):
    assert bool(startup.judge(found(0.7, 0.7, current=current))) == misses


def test_start_up_cell_in_the_schematic():
    from desgap import design, netlist

    values = startup.with_devices(design.load())
    assert "MS1" not in values["devices"]
    cell = netlist.block(values, "test").split(".subckt bg_startup", 1)[1].split(".ends", 1)[0]
    assert cell.splitlines()[0].split() == ["VDD", "VSS", "pg", "VREF", "tail"]
    assert cell.count(" rppd ") == 26 and cell.count("XMS2_") == 3
    assert "XMS3 VSS s pg VDD" in cell and "XMSB tail s VDD VDD" in cell and "XMKF s kn VSS VSS" in cell
    # each pull-up device sits in a well of its own, tied to its source
    assert "XMKP_1 kn VSS mkp_1 mkp_1 " in cell and "XMKP_20 mkp_19 VSS VDD VDD " in cell
    # the copies carry a 24th of a branch source's current
    source, copy = values["devices"]["MA"], values["devices"]["MK"]
    share = (copy["w"] / (copy["l"] * copy["series"])) / (source["w"] / source["l"])
    assert share == pytest.approx(1 / 24, rel=0.01)
