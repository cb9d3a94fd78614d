import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import merge_devices  # noqa: E402
from merge_devices import MergeError, merge  # noqa: E402

PARALLEL = """\
* cell, extracted by Magic
.subckt cell a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=57f pd=0.68u as=0.1p ps=1.2u w=0.3u l=0.13u pre_layout=0
X1 a g b vss sg13_lv_nmos ad=57f pd=0.68u as=0 ps=0 w=0.3u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=57f pd=0.68u as=0 ps=0 w=0.3u l=0.13u pre_layout=0
C0 a vss 1.5e-15
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameters(tokens):
    return dict(token.split("=") for token in tokens if "=" in token)


def test_parallel_fingers_become_copies_with_the_mean_areas():
    text, before, after = merge(PARALLEL)
    assert (before, after) == (3, 1)
    [device] = devices(text)
    assert device[:6] == ["X0", "a", "g", "b", "vss", "sg13_lv_nmos"]
    values = parameters(device)
    assert values["m"] == "3"
    assert "ng" not in values
    assert merge_devices.value(values["w"], "w") == pytest.approx(0.3e-6)
    assert merge_devices.value(values["l"], "l") == pytest.approx(0.13e-6)
    assert merge_devices.value(values["ad"], "ad") == pytest.approx(57e-15)
    assert merge_devices.value(values["as"], "as") == pytest.approx(0.1e-12 / 3)
    assert merge_devices.value(values["pd"], "pd") == pytest.approx(0.68e-6)
    assert merge_devices.value(values["ps"], "ps") == pytest.approx(1.2e-6 / 3)
    assert values["pre_layout"] == "0"
    assert "C0 a vss 1.5e-15" in text.splitlines()


def test_swapped_drain_and_source_merge():
    text, before, after = merge(PARALLEL.replace("X1 a g b", "X1 b g a"))
    assert (before, after) == (3, 1)
    assert parameters(devices(text)[0])["m"] == "3"


def test_existing_copies_add_and_weigh_the_areas():
    text, _, after = merge(PARALLEL.replace("w=0.3u l=0.13u pre_layout=0\nX1", "w=0.3u l=0.13u pre_layout=0 m=2\nX1"))
    assert after == 1
    values = parameters(devices(text)[0])
    assert values["m"] == "4"
    assert merge_devices.value(values["as"], "as") == pytest.approx(0.2e-12 / 4)


def test_gate_capacitor_fingers_stay_apart():
    capacitors = PARALLEL.replace("X0 a g b", "X0 a g a").replace("X1 a g b", "X1 a g a").replace("X2 a g b", "X2 a g a")
    text, before, after = merge(capacitors)
    assert (before, after) == (3, 3)
    assert text == "\n".join([merge_devices.MARK] + capacitors.splitlines()) + "\n"


@pytest.mark.parametrize("change", [
    ("X1 a g b vss sg13_lv_nmos ad=57f pd=0.68u as=0 ps=0 w=0.3u l=0.13u",
     "X1 a g b vss sg13_lv_nmos ad=57f pd=0.68u as=0 ps=0 w=0.3u l=0.18u"),
    ("X1 a g b vss", "X1 a vss b vss"),
    ("X1 a g b vss", "X1 a g b vdd"),
    ("X1 a g b vss", "X1 a g vss vss"),
    ("X1 a g b vss sg13_lv_nmos", "X1 a g b vss sg13_lv_pmos"),
    ("w=0.3u l=0.13u pre_layout=0\nX2", "w=0.5u l=0.13u pre_layout=0\nX2"),
])
def test_other_length_gate_bulk_pair_model_or_width_stays_apart(change):
    text, before, after = merge(PARALLEL.replace(*change, 1))
    assert (before, after) == (3, 2)
    assert {device[0] for device in devices(text)} == {"X0", "X1"}


def test_same_nodes_in_two_subcircuits_stay_apart():
    other = PARALLEL.replace(".subckt cell", ".subckt other")
    for k in range(3):
        other = other.replace("X%d " % k, "X1%d " % k)
    text, before, after = merge(PARALLEL + other)
    assert (before, after) == (6, 2)
    assert [device[0] for device in devices(text)] == ["X0", "X10"]


def test_continuation_lines_are_joined():
    split = PARALLEL.replace("X1 a g b vss sg13_lv_nmos ad=57f", "X1 a g b vss sg13_lv_nmos\n+ ad=57f")
    split = split.replace("C0 a vss 1.5e-15", "C0 a vss\n+ 1.5e-15")
    text, before, after = merge(split)
    assert (before, after) == (3, 1)
    assert merge_devices.value(parameters(devices(text)[0])["ad"], "ad") == pytest.approx(57e-15)
    assert "C0 a vss\n+ 1.5e-15" in text


def test_other_elements_are_kept_unchanged():
    netlist = PARALLEL.replace("C0 a vss 1.5e-15", "C0 a vss 1.5e-15\nX9 a b cap_cmim l=6u w=6u\nR1 a b 10k")
    text, _, _ = merge(netlist)
    lines = text.splitlines()
    assert "X9 a b cap_cmim l=6u w=6u" in lines
    assert "R1 a b 10k" in lines


@pytest.mark.parametrize("garbled", [
    "X1 a g b vss sg13_lv_nmos ad=57f pd=0.68u as=0 ps=0 w=0.3q l=0.13u pre_layout=0",
    "X1 a g vss sg13_lv_nmos ad=57f pd=0.68u as=0 ps=0 w=0.3u l=0.13u pre_layout=0",
    "X1 a g b vss sg13_lv_nmos ad=57f pd=0.68u as=0 ps=0 l=0.13u pre_layout=0",
    "X1 a g b vss sg13_lv_nmos ad= pd=0.68u as=0 ps=0 w=0.3u l=0.13u pre_layout=0",
    "X1 a g b vss sg13_lv_nmos w=0.3u l=0.13u vdd",
    "%% a g b vss sg13_lv_nmos w=0.3u l=0.13u",
    "X1 a g b vss sg13_lv_nmos ad=57f pd=0.68u as=0 ps=0 w=0.3u l=0.13u m=1.5",
])
def test_garbled_line_fails(garbled):
    netlist = PARALLEL.replace("X1 a g b vss sg13_lv_nmos ad=57f pd=0.68u as=0 ps=0 w=0.3u l=0.13u pre_layout=0", garbled)
    assert garbled in netlist
    with pytest.raises(MergeError):
        merge(netlist)


def test_leading_continuation_fails():
    with pytest.raises(MergeError):
        merge("+ w=0.3u\n" + PARALLEL)


def test_missing_file_fails(tmp_path, capsys):
    assert merge_devices.main([str(tmp_path / "none.spice"), "-o", str(tmp_path / "out.spice")]) == 1
    assert "no netlist" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_netlist_without_mos_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt cell a b\nC0 a b 1f\n.ends\n")
    assert merge_devices.main([str(path), "-o", str(tmp_path / "out.spice")]) == 1


def test_command_writes_the_merged_netlist(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(PARALLEL)
    output = tmp_path / "merged.spice"
    assert merge_devices.main([str(path), "-o", str(output)]) == 0
    assert len(devices(output.read_text())) == 1


UNITS = """\
* array, extracted by Magic
.subckt array top a b vss
X0 top a cap_cmim l=1.5u w=1.5u
X1 top b cap_cmim l=1.5u w=1.5u
X2 top a cap_cmim l=1.5u w=1.5u
X3 vss vss cap_cmim l=1.5u w=1.5u
X4 top a cap_cmim l=1.5u w=1.5u
X5 vss vss cap_cmim l=1.5u w=1.5u
.ends
"""


def test_parallel_mim_units_become_copies_of_each_group():
    text, before, after = merge(UNITS)
    assert (before, after) == (6, 3)
    assert devices(text) == [
        ["X0", "top", "a", "cap_cmim", "l=1.5u", "w=1.5u", "m=3"],
        ["X1", "top", "b", "cap_cmim", "l=1.5u", "w=1.5u"],
        ["X3", "vss", "vss", "cap_cmim", "l=1.5u", "w=1.5u", "m=2"],
    ]


def test_mim_units_with_plates_exchanged_or_another_size_stay_apart():
    changed = UNITS.replace("X2 top a", "X2 a top").replace("X4 top a cap_cmim l=1.5u", "X4 top a cap_cmim l=2u")
    text, before, after = merge(changed)
    assert (before, after) == (6, 5)
    assert parameters(devices(text)[0]).get("m") is None


def test_mim_with_three_nodes_fails():
    with pytest.raises(MergeError):
        merge(UNITS.replace("X1 top b cap_cmim", "X1 top b vss cap_cmim"))
