"""Finds the isolated p-wells of a GDS and checks each one and the NMOS devices in it."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from gds_file import CheckError, read_layout, top_cell  # noqa: F401

# SG13G2 layers, as the kit's KLayout technology numbers them
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
REQUIRED = {"Activ": ACTIV, "GatPoly": GATPOLY, "Cont": CONT, "NWell": NWELL, "nBuLay": NBULAY}

# metal stack from Metal1 to TopMetal2: drawing, text, and the via to the next metal up
METALS = [((8, 0), (8, 25), (19, 0)), ((10, 0), (10, 25), (29, 0)), ((30, 0), (30, 25), (49, 0)),
          ((50, 0), (50, 25), (66, 0)), ((67, 0), (67, 25), (125, 0)), ((126, 0), (126, 25), (133, 0)),
          ((134, 0), (134, 25), None)]

GUARD_NETS = ["guard_p", "guard_n"]
TOLERANCE_UM = 0.001

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


def flatten(layout, cell):
    # net names come from the top cell's labels alone, as in LVS, so the device cells' own labels go first
    for other in layout.each_cell():
        if other.cell_index() == cell.cell_index():
            continue
        for index in layout.layer_indexes():
            other.shapes(index).clear(db.Shapes.STexts)
    cell.flatten(-1, True)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(cell.shapes(index))
    found.merge()
    return found


def derive(layout, cell):
    for name, layer in REQUIRED.items():
        if layout.find_layer(*layer) is None:
            raise CheckError(f"the layout has no {name} layer ({layer[0]}/{layer[1]})")
    activ = region(layout, cell, ACTIV)
    gatpoly = region(layout, cell, GATPOLY)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    layers = {
        "cont": region(layout, cell, CONT),
        "nwell": nwell,
        "nbulay": region(layout, cell, NBULAY),
        "nactiv": activ - psd - region(layout, cell, NSD_BLOCK),
        "pactiv": activ & psd,
    }
    layers["ngate"] = layers["nactiv"] & gatpoly

    # the kit's isolated p-well is the buried layer under a hole of the n-well; every hole is a candidate,
    # so that a hole without its buried layer is seen and reported
    layers["holes"] = nwell.holes() - nwell
    return layers


def gate_size(gate, active, dbu):
    """Width and length of one gate: its edges inside the active area face the source and the drain."""
    width = sum(edge.length() for edge in gate.edges().inside_part(active).each()) / 2 * dbu
    if width <= 0:
        raise CheckError(f"the gate at {gate.bbox().to_dtype(dbu)} has no source or drain side")
    return width, gate.area() * dbu * dbu / width


def device_of(active, layers, dbu):
    single = db.Region(active)
    widths, lengths = [], []
    for gate in (layers["ngate"] & single).each():
        width, length = gate_size(db.Region(gate), single, dbu)
        widths.append(width)
        lengths.append(length)
    return {"box": active.bbox().to_dtype(dbu), "fingers": len(widths), "w_um": sum(widths), "l_um": max(lengths)}


def judge(well, layers, dbu):
    """One candidate well: what fails it, its devices wholly inside, and a contact on its body tie and on its ring."""
    failures = []
    ring = layers["nwell"].interacting(well)

    if not (well - layers["nbulay"]).is_empty():
        failures.append("the buried layer does not cover the well")

    # nmosi.d asks for NWell over nBuLay in an unbroken ring around the well
    overlap = ring & layers["nbulay"]
    if not (well - (overlap.holes() - overlap)).is_empty():
        failures.append("the ring does not overlap the buried layer all the way round")

    ring_taps = (layers["nactiv"] & ring).interacting(layers["cont"])
    ring_contacts = layers["cont"] & ring_taps
    if ring_contacts.is_empty():
        failures.append("the ring has no contacted tie")

    devices = []
    for active in layers["nactiv"].interacting(layers["ngate"]).overlapping(well).each():
        device = device_of(active, layers, dbu)
        if (db.Region(active) - well).is_empty():
            devices.append(device)
        else:
            failures.append(f"the NMOS active area at {device['box']} crosses the ring")

    body_contacts = layers["cont"] & (layers["pactiv"] & well)
    return {"box": well.bbox().to_dtype(dbu), "failures": failures, "devices": devices,
            "ring_contact": first_centre(ring_contacts, dbu), "body_contact": first_centre(body_contacts, dbu)}


def first_centre(contacts, dbu):
    for polygon in contacts.each():
        return polygon.bbox().center().to_dtype(dbu)
    return None


def net_names(layout, cell, points):
    """Names of the nets at the given contacts, from the top cell's labels through the metal stack."""
    connected = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def polygons(layer, name):
        index = layout.find_layer(*layer)
        return connected.make_polygon_layer(index if index is not None else layout.layer(*layer), name)

    activ = polygons(ACTIV, "activ")
    gatpoly = polygons(GATPOLY, "gatpoly")
    cont = polygons(CONT, "cont")
    diffusion = activ - gatpoly
    connected.register(diffusion, "diffusion")
    connected.connect(diffusion)
    connected.connect(gatpoly)
    connected.connect(cont)
    connected.connect(cont, diffusion)
    connected.connect(cont, gatpoly)
    below = cont
    for level, (metal_layer, text_layer, via_layer) in enumerate(METALS):
        metal = polygons(metal_layer, f"metal{level}")
        connected.connect(metal)
        connected.connect(below, metal)
        index = layout.find_layer(*text_layer)
        if index is not None:
            connected.connect(metal, connected.make_text_layer(index, f"text{level}"))
        if via_layer is not None:
            below = polygons(via_layer, f"via{level}")
            connected.connect(below)
            connected.connect(metal, below)
    connected.extract_netlist()

    names = []
    for point in points:
        net = connected.probe_net(cont, point) if point is not None else None
        names.append(net.name if net is not None and net.name else None)
    return names


def measure(path, top=None):
    layout = read_layout(path)
    cell = top_cell(layout, top)
    flatten(layout, cell)
    layers = derive(layout, cell)
    dbu = layout.dbu
    wells = [judge(db.Region(hole), layers, dbu) for hole in layers["holes"].each()]
    points = [point for well in wells for point in (well["body_contact"], well["ring_contact"])]
    names = net_names(layout, cell, points)
    for k, well in enumerate(wells):
        well["body_net"], well["ring_net"] = names[2 * k], names[2 * k + 1]
    wells.sort(key=lambda well: (well["box"].left, well["box"].bottom))
    return {"cell": cell.name, "wells": wells}


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise CheckError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * (SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0)


def netlist_devices(path, cell):
    """MOS devices of one subcircuit, parallel fingers merged: (model, drain and source, gate, bulk, l) with total w."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    text = re.sub(r"\n\s*\+", " ", path.read_text(errors="replace"))
    inside = found = False
    devices = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise CheckError(f"{path}:{number}: .subckt without a name")
            inside = words[1].lower() == cell.lower()
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] not in "xm":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        model = positional[-1] if positional else ""
        if not re.search(r"[np]mos", model, re.I):
            continue
        if len(positional) != 5:
            raise CheckError(f"{path}:{number}: a MOS device needs four nodes and a model: {line.strip()[:80]}")
        drain, gate, source, bulk = positional[:4]
        where = f"{path}:{number}"
        for key in ("w", "l"):
            if key not in parameters:
                raise CheckError(f"{where}: {words[0]} has no {key}")
        width = value(parameters["w"], where) * value(parameters.get("m", "1"), where) * 1e6
        length = round(value(parameters["l"], where) * 1e6, 4)
        key = (model.lower(), frozenset((drain, source)), gate, bulk, length)
        devices[key] = devices.get(key, 0.0) + width
    if not found:
        raise CheckError(f"{path} holds no subcircuit {cell}")
    if not devices:
        raise CheckError(f"{path} holds no MOS device in {cell}")
    return [{"model": key[0], "gate": key[2], "bulk": key[3], "l_um": key[4], "w_um": width}
            for key, width in devices.items()]


def match_guards(wells, devices, nets):
    """Guard nets with exactly one device in the netlist and exactly one passing well, of the same size, around it."""
    matched = []
    for net in nets:
        on_net = [device for device in devices if device["bulk"] == net]
        around = [well for well in wells if not well["failures"] and well["body_net"] == net]
        if len(on_net) != 1 or len(around) != 1 or len(around[0]["devices"]) != 1:
            continue
        drawn, extracted = around[0]["devices"][0], on_net[0]
        if ("nmos" in extracted["model"] and abs(drawn["w_um"] - extracted["w_um"]) <= TOLERANCE_UM * drawn["fingers"]
                and abs(drawn["l_um"] - extracted["l_um"]) <= TOLERANCE_UM):
            matched.append(net)
    return matched


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top")
    parser.add_argument("--netlist", help="extracted netlist whose guard devices must be the ones in the wells")
    parser.add_argument("--guard", nargs="+", default=GUARD_NETS, help="bulk nets of the devices in the wells")
    arguments = parser.parse_args(argv)
    try:
        result = measure(arguments.gds, arguments.top)
        devices = netlist_devices(arguments.netlist, result["cell"]) if arguments.netlist else None
    except CheckError as error:
        print(f"isolated_well: {error}", file=sys.stderr)
        return 1

    wells = result["wells"]
    passing = [well for well in wells if not well["failures"]]
    print(f"candidate_wells = {len(wells)}")
    print(f"isolated_wells = {len(passing)}")
    print(f"devices_isolated = {sum(len(well['devices']) for well in passing)}")
    if devices is not None:
        guards = [device for device in devices if device["bulk"] in arguments.guard]
        print(f"guard_devices = {len(guards)}")
        print(f"guard_devices_isolated = {len(match_guards(wells, devices, arguments.guard))}")

    for well in wells:
        sizes = ", ".join(f"w {device['w_um']:.3f} um l {device['l_um']:.3f} um, {device['fingers']} fingers"
                          for device in well["devices"])
        print(f"note: well at {well['box']}, body on {well['body_net'] or 'no labelled net'}, ring on "
              f"{well['ring_net'] or 'no labelled net'}, {len(well['devices'])} NMOS inside ({sizes or 'none'})")
        for failure in well["failures"]:
            print(f"note: well at {well['box']} fails: {failure}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
