import pytest

from desgap import extraction
from desgap.extraction import ExtractionError, drop_shorted

NETLIST = """* bandgap, extracted by Magic
.subckt bandgap VDD VSS VREF
X1 x x VSS VSS npn13g2 nx=1
X2 VSS VSS VSS VSS npn13g2 nx=1
X3 VSS__n2 VSS VSS__t1 VSS npn13g2
+ nx=1
X4 VDD VDD VDD
+ VDD sg13_hv_pmos w=1u l=1u
X5 VREF VDD VDD VDD sg13_hv_pmos w=1u l=1u
R1 VSS VSS__n2 1.5
C1 VSS VSS 1f
.ends bandgap
"""


def test_drops_every_shorted_instance_and_keeps_the_rest():
    text, dropped = drop_shorted(NETLIST)
    assert dropped == ["X2", "X3", "X4"]
    assert "X1 x x VSS VSS npn13g2 nx=1" in text
    assert "X5 VREF VDD VDD VDD" in text
    assert "R1 VSS VSS__n2 1.5" in text
    assert "C1 VSS VSS 1f" in text


def test_a_device_between_two_nets_is_kept_whichever_terminal_differs():
    for line in ("X9 a VSS VSS VSS npn13g2", "X9 VSS VSS VSS a npn13g2", "X9 VSS__1 a__1 VSS VSS npn13g2"):
        text, dropped = drop_shorted(f".subckt t a VSS\n{line}\n.ends\n")
        assert dropped == []
        assert line in text


def test_garbled_netlists_fail():
    with pytest.raises(ExtractionError, match="nothing to continue"):
        drop_shorted("+ nx=1\n.subckt t a\n.ends\n")
    with pytest.raises(ExtractionError, match="no .subckt"):
        drop_shorted("X1 a a npn13g2\n")
    with pytest.raises(ExtractionError, match="needs nodes and a model"):
        drop_shorted(".subckt t a\nX1 npn13g2\n.ends\n")


def test_command_fails_on_missing_file_and_on_a_netlist_with_no_dummy(tmp_path, capsys):
    assert extraction.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    plain = tmp_path / "plain.spice"
    plain.write_text(".subckt t a b\nX1 a b VSS VSS npn13g2\n.ends\n")
    assert extraction.main([str(plain), str(tmp_path / "out.spice")]) == 1
    assert "no shorted device" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_netlist(tmp_path):
    source = tmp_path / "bandgap.spice"
    source.write_text(NETLIST)
    assert extraction.main([str(source), str(tmp_path / "out.spice")]) == 0
    assert "npn13g2" in (tmp_path / "out.spice").read_text()
    assert "X2 " not in (tmp_path / "out.spice").read_text()
