import pytest

from desgap import spec

LOCKED = spec.load()


def test_locked_table():
    assert list(LOCKED.corners) == ["tt", "ss_lv", "ff_hv", "ff_lv", "tslow_pfast", "tfast_pslow", "sf", "fs"]
    assert LOCKED.rows["tc"].maximum == 40
    assert LOCKED.rows["psrr"].minimum == 50
    assert LOCKED.rows["tc_mismatch"].samples == 40
    assert len(LOCKED.rows["settling"].conditions()) == 12
    assert {row.name for row in LOCKED.binding()} == {
        "tc", "tc_mismatch", "psrr", "noise", "phase_margin", "settling", "supply_current"
    }


def limits(tmp_path, rows):
    text = (spec.kit.LIMITS.read_text().split("[[spec]]")[0]) + rows
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def test_missing_file(tmp_path):
    with pytest.raises(spec.SpecError, match="no such"):
        spec.load(tmp_path / "absent.toml")


def test_unknown_figure_names_the_line(tmp_path):
    path = limits(tmp_path, '[[spec]]\nname = "tc"\nfigure = "dc.tcx"\nmax = 40\n')
    with pytest.raises(spec.SpecError, match=r"limits.toml:\d+: row tc has an unknown figure"):
        spec.load(path)


@pytest.mark.parametrize(
    "rows",
    [
        '[[spec]]\nname = "tc"\nfigure = "dc.tc_ppm"\nmax = "forty"\n',
        '[[spec]]\nname = "tc"\nfigure = "dc.tc_ppm"\n',
        '[[spec]]\nname = "tc"\nfigure = "dc.tc_ppm"\nmax = 40\nsamples = -1\n',
        '[[spec]]\nname = "tc"\nfigure = "dc.tc_ppm"\nmax = 40\nlimit = 3\n',
        '[[spec]]\nname = "tc"\nfigure = "dc.tc_ppm"\nmax = 40\n[[spec]]\nname = "tc"\nfigure = "dc.tc_ppm"\nmax = 40\n',
        '[[spec]]\nname = "tc"\nfigure = "dc.tc_ppm"\nmax = 40\n[[spec\n',
        "",
    ],
)
def test_garbled_rows_fail(tmp_path, rows):
    with pytest.raises(spec.SpecError):
        spec.load(limits(tmp_path, rows))


def test_wrong_kit(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(spec.kit.LIMITS.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    with pytest.raises(spec.SpecError, match="nokit"):
        spec.load(path)
