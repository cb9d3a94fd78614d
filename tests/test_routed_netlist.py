import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import routed_netlist  # noqa: E402

CASES = ROOT / "tests/cases/routed"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def write(verilog=None, spef=None):
    design = routed_netlist.read_verilog(verilog or CASES / "tiny.v")
    capacitance = routed_netlist.read_spef(spef or CASES / "tiny.spef")
    return routed_netlist.write_netlist(design, capacitance, routed_netlist.read_kit_cells(KIT_CELLS))


def garbled(tmp_path, name, old, new):
    path = tmp_path / name
    text = (CASES / name).read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def test_tiny_netlist_is_written_as_expected():
    text, ports = write()
    assert text == (CASES / "tiny.expected.spice").read_text()
    assert ports == ["clk", "a_1_", "a_0_", "rst_n", "q", "y_1_", "y_0_"]


def test_spef_capacitance_in_farads():
    capacitance = routed_netlist.read_spef(CASES / "tiny.spef")
    assert capacitance["_0_"] == pytest.approx(3e-15)
    assert capacitance["state[0]"] == pytest.approx(1.2e-15)
    assert sum(capacitance.values()) == pytest.approx(9.8e-15)


def test_femtofarad_unit_is_scaled(tmp_path):
    path = garbled(tmp_path, "tiny.spef", "*C_UNIT 1 PF", "*C_UNIT 1 FF")
    assert routed_netlist.read_spef(path)["clk"] == pytest.approx(2e-18)


def test_cell_missing_from_the_kit_fails(tmp_path):
    path = garbled(tmp_path, "tiny.v", "sg13g2_inv_1 _2_", "sg13g2_inv_9 _2_")
    with pytest.raises(routed_netlist.NetlistError, match="sg13g2_inv_9"):
        write(verilog=path)


def test_pin_missing_from_the_kit_cell_fails(tmp_path):
    path = garbled(tmp_path, "tiny.v", ".Y(q)", ".Z(q)")
    with pytest.raises(routed_netlist.NetlistError, match="no pin Z"):
        write(verilog=path)


@pytest.mark.parametrize("old, new", [
    (".A(a[1]),", ".A({a[1], a[0]}),"),
    (".B(a[0]),", ".B(a[0]) junk,"),
    ("endmodule", ""),
    (" wire _0_;", " wire _0_;\n reg odd"),
    (".D(_0_)", ".D(_9_)"),
    ("assign y[1] = _0_;", "assign y[1] _0_;"),
])
def test_garbled_verilog_fails(tmp_path, old, new):
    with pytest.raises(routed_netlist.NetlistError):
        write(verilog=garbled(tmp_path, "tiny.v", old, new))


@pytest.mark.parametrize("old, new", [
    ("*D_NET *2 0.0012", "*D_NET *2 0.0024"),
    ("*D_NET *2 0.0012", "*D_NET *2 lots"),
    ("*D_NET *7 0.0025", "*D_NET *17 0.0025"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 XF"),
    ("*D_NET *6 0.0001", "*D_NET *5 0.0001"),
    ("*4 a[0]\n", "*4 a[0] a[1]\n"),
])
def test_garbled_spef_fails(tmp_path, old, new):
    with pytest.raises(routed_netlist.NetlistError):
        write(spef=garbled(tmp_path, "tiny.spef", old, new))


def test_net_without_capacitance_fails(tmp_path):
    text = (CASES / "tiny.spef").read_text()
    start = text.index("*D_NET *6")
    path = tmp_path / "tiny.spef"
    path.write_text(text[:start] + text[text.index("*D_NET *7"):])
    with pytest.raises(routed_netlist.NetlistError, match="rst_n"):
        write(spef=path)


def test_missing_file_fails(tmp_path):
    assert routed_netlist.main([str(tmp_path / "none.v"), str(CASES / "tiny.spef"), "--cells", str(KIT_CELLS),
                                "--out", str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
