import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
import isolated_well  # noqa: E402

METAL1 = (8, 0)
METAL1_TEXT = (8, 25)

# outline of the sampler's isolbox, with its 1.05 um ring and the buried layer 0.4 um inside the outline
SIZE_X = 6.0
SIZE_Y = 6.5
RING = 1.05
INSET = 0.4

NETLIST = """* extracted
.subckt cell vdd vss
X1 gate_p vdd guard_p guard_p sg13_lv_nmos w=1.5u l=0.13u
X2 guard_p vdd gate_p guard_p sg13_lv_nmos w=1.5u l=0.13u
X3 gate_n vdd guard_n guard_n sg13_lv_nmos w=1.5u l=0.13u
X4 guard_n vdd gate_n guard_n sg13_lv_nmos w=1.5u
+ l=0.13u
X5 vss hold guard_p vss sg13_lv_nmos w=1.5u l=0.13u
.ends
"""


def box(layout, cell, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))


def contact(layout, cell, x, y, net=None):
    box(layout, cell, isolated_well.CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(layout, cell, METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    if net:
        cell.shapes(layout.layer(*METAL1_TEXT)).insert(db.DText(net, db.DTrans(x, y)))


def nmos(layout, cell, left, bottom, right, fingers=2, width=1.5):
    box(layout, cell, isolated_well.ACTIV, left, bottom, right, bottom + width)
    step = (right - left) / (fingers + 1)
    for k in range(1, fingers + 1):
        x = left + k * step
        box(layout, cell, isolated_well.GATPOLY, x - 0.065, bottom - 0.18, x + 0.065, bottom + width + 0.18)


def well(layout, cell, x0, y0, body="guard_p", buried="under", ring="closed", device="inside"):
    """An isolbox with its lower left corner at (x0, y0) and a two-finger 3 um NMOS."""
    x1, y1 = x0 + SIZE_X, y0 + SIZE_Y
    if buried == "under":
        box(layout, cell, isolated_well.NBULAY, x0 + INSET, y0 + INSET, x1 - INSET, y1 - INSET)
    elif buried == "beside":
        box(layout, cell, isolated_well.NBULAY, x1 + 2, y0 + INSET, x1 + 2 + SIZE_X, y1 - INSET)
    elif buried == "short":
        box(layout, cell, isolated_well.NBULAY, x0 + RING, y0 + RING, x1 - RING, y1 - RING)

    # ring, left open on its top side by a 0.5 um gap
    gap = 0.5 if ring == "open" else 0.0
    middle = (x0 + x1) / 2
    for side in [(x0, y0, x1, y0 + RING), (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1),
                 (x0, y1 - RING, middle - gap / 2, y1), (middle + gap / 2, y1 - RING, x1, y1)]:
        box(layout, cell, isolated_well.NWELL, *side)

    # n+ tie along the ring's bottom, p+ body tie along the well's top
    box(layout, cell, isolated_well.ACTIV, x0 + 0.24, y0 + 0.24, x1 - 0.24, y0 + 0.81)
    contact(layout, cell, middle, y0 + 0.525, "vdd")
    box(layout, cell, isolated_well.ACTIV, middle - 1, y1 - 1.9, middle + 1, y1 - 1.6)
    box(layout, cell, isolated_well.PSD, middle - 1.1, y1 - 2.0, middle + 1.1, y1 - 1.5)
    contact(layout, cell, middle, y1 - 1.75, body)

    if device == "inside":
        nmos(layout, cell, middle - 1.2, y0 + 2.0, middle + 1.2)
    elif device == "crossing":
        nmos(layout, cell, x0 - 0.5, y0 + 2.0, middle + 1.2)
    elif device == "outside":
        nmos(layout, cell, middle - 1.2, y0 - 3.0, middle + 1.2)


def write(tmp_path, build, name="case.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cell")
    build(layout, cell)
    path = tmp_path / name
    layout.write(str(path))
    return path


def netlist(tmp_path, text=NETLIST):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


def figures(*arguments):
    done = subprocess.run([sys.executable, str(SCRIPTS / "isolated_well.py"), *map(str, arguments)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return {name: int(number) for name, number in
            (line.split(" = ") for line in done.stdout.splitlines() if not line.startswith("note:"))}


def test_one_well_with_its_guard(tmp_path):
    path = write(tmp_path, lambda layout, cell: well(layout, cell, 0, 0))
    found = figures(path, "--netlist", netlist(tmp_path), "--guard", "guard_p", "guard_n")
    assert found["isolated_wells"] == 1
    assert found["devices_isolated"] == 1
    assert found["guard_devices"] == 2
    assert found["guard_devices_isolated"] == 1

    result = isolated_well.measure(path)
    [drawn] = result["wells"][0]["devices"]
    assert drawn["fingers"] == 2
    assert drawn["w_um"] == pytest.approx(3.0, abs=1e-3)
    assert drawn["l_um"] == pytest.approx(0.13, abs=1e-3)
    assert result["wells"][0]["body_net"] == "guard_p"
    assert result["wells"][0]["ring_net"] == "vdd"


@pytest.mark.parametrize("buried", ["beside", "short", "none"])
def test_well_without_its_buried_layer(tmp_path, buried):
    def build(layout, cell):
        # a buried layer elsewhere keeps the layer in the file
        box(layout, cell, isolated_well.NBULAY, 40, 40, 42, 42)
        well(layout, cell, 0, 0, buried=buried)

    result = isolated_well.measure(write(tmp_path, build))
    [candidate] = result["wells"]
    assert candidate["failures"]
    found = figures(write(tmp_path, build))
    assert found["isolated_wells"] == 0
    assert found["devices_isolated"] == 0


def test_open_ring_leaves_no_well(tmp_path):
    found = figures(write(tmp_path, lambda layout, cell: well(layout, cell, 0, 0, ring="open")))
    assert found["candidate_wells"] == 0
    assert found["isolated_wells"] == 0
    assert found["devices_isolated"] == 0


def test_device_crossing_the_ring(tmp_path):
    found = figures(write(tmp_path, lambda layout, cell: well(layout, cell, 0, 0, device="crossing")))
    assert found["devices_isolated"] == 0
    assert found["isolated_wells"] == 0


def test_guard_outside_its_well(tmp_path):
    path = write(tmp_path, lambda layout, cell: well(layout, cell, 0, 0, device="outside"))
    found = figures(path, "--netlist", netlist(tmp_path))
    assert found["isolated_wells"] == 1
    assert found["devices_isolated"] == 0
    assert found["guard_devices_isolated"] == 0


def test_ring_without_a_contacted_tie(tmp_path):
    def build(layout, cell):
        well(layout, cell, 0, 0)
        ring_contacts = db.Region(db.DBox(0, 0, SIZE_X, RING).to_itype(layout.dbu))
        shapes = cell.shapes(layout.layer(*isolated_well.CONT))
        kept = db.Region(shapes) - ring_contacts
        shapes.clear()
        shapes.insert(kept)

    assert figures(write(tmp_path, build))["isolated_wells"] == 0


@pytest.mark.parametrize("good_first", [True, False])
def test_good_and_broken_well_in_either_order(tmp_path, good_first):
    def build(layout, cell):
        places = [0, 10] if good_first else [10, 0]
        well(layout, cell, places[0], 0, body="guard_p")
        well(layout, cell, places[1], 0, body="guard_n", buried="beside")

    found = figures(write(tmp_path, build), "--netlist", netlist(tmp_path))
    assert found["candidate_wells"] == 2
    assert found["isolated_wells"] == 1
    assert found["devices_isolated"] == 1
    assert found["guard_devices_isolated"] == 1


@pytest.mark.parametrize("p_first", [True, False])
def test_two_wells_matched_by_their_body_nets(tmp_path, p_first):
    def build(layout, cell):
        names = ["guard_p", "guard_n"] if p_first else ["guard_n", "guard_p"]
        well(layout, cell, 0, 0, body=names[0])
        well(layout, cell, 20, 0, body=names[1])

    path = write(tmp_path, build)
    found = figures(path, "--netlist", netlist(tmp_path))
    assert found["isolated_wells"] == 2
    assert found["devices_isolated"] == 2
    assert found["guard_devices"] == 2
    assert found["guard_devices_isolated"] == 2

    # a second device on guard_p, or a guard of another size, is not the one drawn in the well
    second = NETLIST.replace(".ends", "X6 guard_p hold vss guard_p sg13_lv_nmos w=1.5u l=0.13u\n.ends")
    found = figures(path, "--netlist", netlist(tmp_path, second))
    assert found["guard_devices"] == 3
    assert found["guard_devices_isolated"] == 1
    resized = NETLIST.replace("X3 gate_n vdd guard_n guard_n sg13_lv_nmos w=1.5u", "X3 gate_n vdd guard_n guard_n sg13_lv_nmos w=2u")
    assert figures(path, "--netlist", netlist(tmp_path, resized))["guard_devices_isolated"] == 1


def test_well_in_a_placed_subcell(tmp_path):
    def build(layout, cell):
        child = layout.create_cell("isolbox")
        well(layout, child, 0, 0)
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(30, 5))))

    result = isolated_well.measure(write(tmp_path, build))
    [found] = result["wells"]
    assert not found["failures"]
    assert found["box"].left == pytest.approx(30 + RING, abs=1e-3)
    # labels in a placed cell name no net, as in LVS
    assert found["body_net"] is None


def test_missing_gds_fails(tmp_path):
    assert isolated_well.main([str(tmp_path / "absent.gds")]) == 1


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream at all")
    with pytest.raises(isolated_well.CheckError, match="not a readable layout"):
        isolated_well.measure(path)
    assert isolated_well.main([str(path)]) == 1


def test_missing_layer_fails(tmp_path):
    path = write(tmp_path, lambda layout, cell: well(layout, cell, 0, 0, buried="none"))
    with pytest.raises(isolated_well.CheckError, match="no nBuLay layer"):
        isolated_well.measure(path)
    assert isolated_well.main([str(path)]) == 1


def test_missing_cell_fails(tmp_path):
    path = write(tmp_path, lambda layout, cell: well(layout, cell, 0, 0))
    assert isolated_well.main([str(path), "--top", "sampler"]) == 1


def test_netlist_without_the_cell_fails(tmp_path):
    path = write(tmp_path, lambda layout, cell: well(layout, cell, 0, 0))
    other = netlist(tmp_path, NETLIST.replace(".subckt cell", ".subckt other"))
    assert isolated_well.main([str(path), "--netlist", str(other)]) == 1
    assert isolated_well.main([str(path), "--netlist", str(tmp_path / "absent.spice")]) == 1


def test_garbled_netlist_fails(tmp_path):
    path = write(tmp_path, lambda layout, cell: well(layout, cell, 0, 0))
    garbled = netlist(tmp_path, NETLIST.replace("w=1.5u l=0.13u\nX2", "w=wide l=0.13u\nX2"))
    with pytest.raises(isolated_well.CheckError, match="not a number"):
        isolated_well.netlist_devices(garbled, "cell")
    assert isolated_well.main([str(path), "--netlist", str(garbled)]) == 1
