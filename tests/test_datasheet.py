import pytest

from desgap import datasheet, spec

SPEC = spec.load()


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_worst_per_corner_in_both_orders(tmp_path):
    lines = [
        "tc,tt,12.5,ppm/C,schematic",
        "tc,tt sample 3,31.0,ppm/C,schematic",
        "psrr,ss_lv cload=1p temp=125,71.0,dB,schematic",
        "psrr,ss_lv cload=10p temp=-40,64.0,dB,schematic",
    ]
    for order in (lines, list(reversed(lines))):
        values = datasheet.read_values(write(tmp_path, "row,where,value,unit,netlist\n" + "\n".join(order) + "\n"))
        text = datasheet.corner_table(values, SPEC)
        tc = next(line for line in text.splitlines() if line.startswith("tc "))
        psrr = next(line for line in text.splitlines() if line.startswith("psrr "))
        assert "31" in tc.split() and "12.5" not in tc.split()
        assert "64" in psrr.split() and "71" not in psrr.split()


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no signoff values"):
        datasheet.read_values(tmp_path / "absent.csv")


@pytest.mark.parametrize("text", ["row,where,value,unit,netlist\ntc,tt,lots,ppm/C,schematic\n", "row,where\n", "nothing\n"])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write(tmp_path, text))


def test_rows_without_values_say_so(tmp_path):
    values = datasheet.read_values(write(tmp_path, "row,where,value,unit,netlist\ntc,tt,12.5,ppm/C,schematic\n"))
    text = datasheet.corner_table(values, SPEC)
    assert "not run" in next(line for line in text.splitlines() if line.startswith("settling"))
