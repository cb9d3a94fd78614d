import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
import centroid  # noqa: E402

PITCH = 2.94


def write(tmp_path, placement, name="array.gds"):
    """placement: rows of group names, top row first; '-' leaves a dummy unit without a label."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cdac")
    unit = layout.create_cell("unit")
    unit.shapes(layout.layer(36, 0)).insert(db.DBox(-0.75, -0.75, 0.75, 0.75))
    unit.shapes(layout.layer(67, 0)).insert(db.DBox(-1.35, -1.35, 1.35, 1.35))
    labels = layout.layer(67, 25)
    height = len(placement)
    for r, row in enumerate(placement):
        y = (height - 1 - r) * PITCH
        for c, group in enumerate(row.split()):
            x = c * PITCH
            top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, y)))
            if group != "-":
                # off the unit's centre, as the layout script writes it on the lane's via
                top.shapes(labels).insert(db.DText(group, db.DTrans(x - 0.88, y + 0.1)))
    path = tmp_path / name
    layout.write(str(path))
    return path


def test_rows_give_a_known_offset(tmp_path):
    # group a fills the lower row and b the upper one: each centroid lies half a pitch from the centre
    path = write(tmp_path, ["b b b b", "a a a a"])
    result = centroid.measure(path, gradient_pct_per_um=0.01)
    assert result["units"] == 8
    assert result["pitch_um"] == pytest.approx(PITCH, abs=1e-3)
    for name in ("a", "b"):
        count, offset, pct, lsb = result["per_group"][name]
        assert count == 4
        assert offset == pytest.approx(0.5, abs=1e-3)
        assert pct == pytest.approx(0.01 * 0.5 * PITCH, rel=1e-3)
        assert lsb == pytest.approx(4 * pct / 100, rel=1e-3)
    assert result["max_offset_pitch"] == pytest.approx(0.5, abs=1e-3)


def test_a_group_off_to_one_side(tmp_path):
    # a takes the two left columns of a 4 x 2 block: 1 pitch off the centre in x
    path = write(tmp_path, ["a a b b", "a a b b"])
    result = centroid.measure(path)
    assert result["per_group"]["a"][1] == pytest.approx(1.0, abs=1e-3)
    assert result["per_group"]["b"][1] == pytest.approx(1.0, abs=1e-3)


def test_mirrored_placement_reads_zero(tmp_path):
    # point-symmetric about the centre, with single units in the middle and a dummy ring that carries no label
    path = write(tmp_path, [
        "- - - - - -",
        "- a b a b -",
        "- b s t a -",
        "- a u v b -",
        "- b a b a -",
        "- - - - - -",
    ])
    result = centroid.measure(path)
    assert result["units"] == 16
    assert set(result["per_group"]) == {"a", "b"}
    assert result["max_offset_pitch"] == pytest.approx(0.0, abs=1e-6)
    assert result["max_gradient_error_pct"] == pytest.approx(0.0, abs=1e-9)


def run(path):
    return subprocess.run([sys.executable, str(SCRIPTS / "centroid.py"), str(path)], capture_output=True, text=True)


def test_prints_figures_for_signoff(tmp_path):
    done = run(write(tmp_path, ["b b b b", "a a a a"]))
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["max_offset_pitch"]) == pytest.approx(0.5, abs=1e-3)
    assert float(figures["offset_a_pitch"]) == pytest.approx(0.5, abs=1e-3)


def test_missing_gds_fails(tmp_path):
    done = run(tmp_path / "absent.gds")
    assert done.returncode != 0
    assert "missing" in done.stderr


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03this is not a stream file" * 10)
    done = run(path)
    assert done.returncode != 0
    assert "error" in done.stderr


def test_gds_without_labels_fails(tmp_path):
    done = run(write(tmp_path, ["- - -", "- - -"]))
    assert done.returncode != 0
    assert "label" in done.stderr


def test_labels_are_checked_against_the_netlist(tmp_path):
    gds = write(tmp_path, ["b b b b", "a a a a"])
    netlist = tmp_path / "cdac.spice"
    units = ["X%d top %s cap_cmim l=1.5u w=1.5u" % (i, net) for i, net in enumerate("aaaabbbb")]
    netlist.write_text(".subckt cdac top a b vss\n" + "\n".join(units) + "\n.ends\n")
    done = subprocess.run([sys.executable, str(SCRIPTS / "centroid.py"), str(gds), "--netlist", str(netlist)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "label_mismatches = 0" in done.stdout
    netlist.write_text(".subckt cdac top a b vss\n" + "\n".join(units[:3] + ["X9 top b cap_cmim l=1.5u w=1.5u"] + units[4:]) + "\n.ends\n")
    done = subprocess.run([sys.executable, str(SCRIPTS / "centroid.py"), str(gds), "--netlist", str(netlist)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "label_mismatches = 2" in done.stdout
