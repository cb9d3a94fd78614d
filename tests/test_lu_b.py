import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import lu_b  # noqa: E402


def box(layout, cell, layer, left, bottom, right, top):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def tie(layout, cell, left, bottom, size=2.0, contacted=True):
    box(layout, cell, lu_b.ACTIV, left, bottom, left + size, bottom + size)
    box(layout, cell, lu_b.PSD, left - 0.2, bottom - 0.2, left + size + 0.2, bottom + size + 0.2)
    if contacted:
        box(layout, cell, lu_b.CONT, left + 0.5, bottom + 0.5, left + 0.66, bottom + 0.66)


def n_plus(layout, cell, left, bottom, right, top):
    box(layout, cell, lu_b.ACTIV, left, bottom, right, top)


def write(tmp_path, build, name="case.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("core")
    build(layout, cell)
    path = tmp_path / name
    layout.write(str(path))
    return path


def test_area_19_um_from_a_tie_passes(tmp_path):
    path = write(tmp_path, lambda layout, cell: (tie(layout, cell, -2, 0), n_plus(layout, cell, 18.5, 0, 19, 2)))
    result = lu_b.measure(path)
    assert result["far_parts"] == []
    assert result["max_distance_um"] == pytest.approx(19.0, abs=0.02)


def test_area_21_um_from_a_tie_fails(tmp_path):
    path = write(tmp_path, lambda layout, cell: (tie(layout, cell, -2, 0), n_plus(layout, cell, 20.5, 0, 21, 2)))
    result = lu_b.measure(path)
    assert len(result["far_parts"]) == 1
    assert result["max_distance_um"] == pytest.approx(21.0, abs=0.02)


def test_long_strip_tied_at_one_end_fails(tmp_path):
    path = write(tmp_path, lambda layout, cell: (tie(layout, cell, -2, 0), n_plus(layout, cell, 0.5, 0, 50.5, 1)))
    result = lu_b.measure(path)
    assert len(result["far_parts"]) == 1
    assert result["max_distance_um"] == pytest.approx(50.5, abs=0.02)
    assert result["far_parts"][0].left == pytest.approx(20.0, abs=0.02)


def test_long_strip_touches_the_zone_so_the_kit_rule_misses_it(tmp_path):
    path = write(tmp_path, lambda layout, cell: (tie(layout, cell, -2, 0), n_plus(layout, cell, 0.5, 0, 50.5, 1)))
    layout = lu_b.read_layout(path)
    areas, ties = lu_b.derive(layout, lu_b.top_cell(layout))
    zone = lu_b.zone(ties, round(lu_b.LIMIT_UM / layout.dbu))
    assert areas.not_interacting(zone).is_empty()
    assert not lu_b.far_parts(areas, ties, lu_b.LIMIT_UM, layout.dbu).is_empty()


@pytest.mark.parametrize("near_first", [True, False])
def test_worst_area_is_found_in_either_order(tmp_path, near_first):
    def build(layout, cell):
        tie(layout, cell, -1, -1)
        near = (14.5, 0, 15, 0.5)
        far = (-25, 0, -24.5, 0.5)
        for area in (near, far) if near_first else (far, near):
            n_plus(layout, cell, *area)

    result = lu_b.measure(write(tmp_path, build))
    assert len(result["far_parts"]) == 1
    assert result["far_parts"][0].left == pytest.approx(-25.0, abs=0.02)
    assert result["max_distance_um"] == pytest.approx(24.0, abs=0.02)


def test_nearest_of_two_ties_sets_the_distance(tmp_path):
    def build(layout, cell):
        tie(layout, cell, -2, 0)
        tie(layout, cell, 38, 0)
        n_plus(layout, cell, 1, 0, 37, 2)

    result = lu_b.measure(write(tmp_path, build))
    assert result["far_parts"] == []
    assert result["max_distance_um"] == pytest.approx(19.0, abs=0.02)


def test_n_well_hides_its_diffusion_and_its_taps(tmp_path):
    def build(layout, cell):
        tie(layout, cell, -2, 0)
        n_plus(layout, cell, 1, 0, 10, 1)
        box(layout, cell, lu_b.NWELL, 30, -5, 60, 5)
        n_plus(layout, cell, 35, 0, 55, 1)
        tie(layout, cell, 40, 2)

    result = lu_b.measure(write(tmp_path, build))
    assert result["far_parts"] == []
    assert result["ties"] == 1
    assert result["max_distance_um"] == pytest.approx(10.0, abs=0.02)


def test_area_in_a_placed_subcell_is_measured(tmp_path):
    def build(layout, cell):
        tie(layout, cell, -2, 0)
        child = layout.create_cell("switch")
        n_plus(layout, child, 0, 0, 1, 1)
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(29, 0))))

    result = lu_b.measure(write(tmp_path, build))
    assert len(result["far_parts"]) == 1
    assert result["max_distance_um"] == pytest.approx(30.0, abs=0.02)


def test_no_tie_fails(tmp_path):
    path = write(tmp_path, lambda layout, cell: n_plus(layout, cell, 0, 0, 1, 1))
    with pytest.raises(lu_b.CheckError, match="no contacted substrate tie"):
        lu_b.measure(path)
    assert lu_b.main([str(path)]) == 1


def test_uncontacted_tap_is_no_tie(tmp_path):
    path = write(tmp_path, lambda layout, cell: (tie(layout, cell, -2, 0, contacted=False),
                                                 n_plus(layout, cell, 0, 0, 1, 1)))
    with pytest.raises(lu_b.CheckError, match="no contacted substrate tie"):
        lu_b.measure(path)


def test_no_n_plus_area_fails(tmp_path):
    path = write(tmp_path, lambda layout, cell: tie(layout, cell, 0, 0))
    with pytest.raises(lu_b.CheckError, match="no N\\+ area"):
        lu_b.measure(path)


def test_missing_file_fails(tmp_path):
    assert lu_b.main([str(tmp_path / "absent.gds")]) == 1


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream at all")
    with pytest.raises(lu_b.CheckError, match="not a readable layout"):
        lu_b.measure(path)
    assert lu_b.main([str(path)]) == 1


def test_figures_are_printed(tmp_path, capsys):
    path = write(tmp_path, lambda layout, cell: (tie(layout, cell, -2, 0), n_plus(layout, cell, 20.5, 0, 21, 2)))
    assert lu_b.main([str(path)]) == 0
    printed = capsys.readouterr().out
    assert "far_parts = 1\n" in printed
    assert "max_distance_um = 21.0" in printed


@pytest.mark.parametrize("far_first", [True, False])
def test_blocks_add_up_in_either_order(tmp_path, capsys, far_first):
    near = write(tmp_path, lambda layout, cell: (tie(layout, cell, -2, 0), n_plus(layout, cell, 10, 0, 11, 2)), "near.gds")
    far = write(tmp_path, lambda layout, cell: (tie(layout, cell, -2, 0), n_plus(layout, cell, 30, 0, 31, 2)), "far.gds")
    paths = [far, near] if far_first else [near, far]
    assert lu_b.main([str(path) for path in paths]) == 0
    printed = capsys.readouterr().out
    assert "far_parts = 1\n" in printed
    assert "max_distance_um = 31.0" in printed
    assert "n_plus_areas = 2\n" in printed
    assert "ties = 2\n" in printed
    assert f"of {far}" in printed and f"of {near}" not in printed


def test_one_missing_block_fails_the_whole(tmp_path):
    good = write(tmp_path, lambda layout, cell: (tie(layout, cell, -2, 0), n_plus(layout, cell, 10, 0, 11, 2)))
    assert lu_b.main([str(good), str(tmp_path / "absent.gds")]) == 1
