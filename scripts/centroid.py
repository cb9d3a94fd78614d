"""Centroids of the capacitor array's groups, each unit's group read from its label in the GDS."""

import argparse
import math
import re
import sys
from pathlib import Path

import klayout.db as db

import gds_file
from gds_file import CheckError

MIM = (36, 0)
LABELS = [(67, 25), (67, 0)]


def read_layout(path):
    layout = gds_file.read_layout(path)
    if not layout.top_cells():
        raise CheckError(f"{path} holds no cell")
    return layout


def units_of(layout, top):
    index = layout.find_layer(*MIM)
    if index is None:
        raise CheckError("the layout has no MIM layer")
    centres = []
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        box = shapes.shape().dbbox().transformed(shapes.dtrans())
        centres.append((box.center().x, box.center().y))
        shapes.next()
    return centres


def labels_of(layout, top):
    found = []
    for layer in LABELS:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            point = shape.dtext.trans.disp
            found.append((shape.text_string, point.x, point.y))
    return found


def measure(path, gradient_pct_per_um=0.01):
    layout = read_layout(path)
    tops = layout.top_cells()
    top = max(tops, key=lambda cell: cell.dbbox().area())
    centres = units_of(layout, top)
    if not centres:
        raise CheckError("no MIM unit in the layout")
    # the labelled unit is the nearest MIM within half the smallest spacing between units
    groups = {}
    taken = {}
    for text, x, y in labels_of(layout, top):
        nearest = min(centres, key=lambda c: (c[0] - x) ** 2 + (c[1] - y) ** 2)
        if math.hypot(nearest[0] - x, nearest[1] - y) > 1.5:
            continue
        if nearest in taken and taken[nearest] != text:
            raise CheckError(f"the unit at {nearest} carries two groups, {taken[nearest]} and {text}")
        if nearest in taken:
            continue
        taken[nearest] = text
        groups.setdefault(text, []).append(nearest)
    if not taken:
        raise CheckError("no unit carries a group label")
    xs = [c[0] for c in taken]
    ys = [c[1] for c in taken]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    steps = []
    rows = {}
    for x, y in taken:
        rows.setdefault(round(y, 3), []).append(x)
    for row in rows.values():
        row.sort()
        steps += [b - a for a, b in zip(row, row[1:]) if b - a > 1e-3]
    columns = {}
    for x, y in taken:
        columns.setdefault(round(x, 3), []).append(y)
    for column in columns.values():
        column.sort()
        steps += [b - a for a, b in zip(column, column[1:]) if b - a > 1e-3]
    if not steps:
        raise CheckError("fewer than two labelled units, so no pitch")
    pitch = min(steps)
    result = {"units": len(taken), "groups": len(groups), "pitch_um": pitch, "per_group": {},
              "labels": {name: len(members) for name, members in groups.items()}}
    worst_offset = 0.0
    worst_pct = 0.0
    worst_lsb = 0.0
    for name, members in sorted(groups.items()):
        if len(members) < 2:
            continue
        mx = sum(m[0] for m in members) / len(members)
        my = sum(m[1] for m in members) / len(members)
        offset_um = math.hypot(mx - centre[0], my - centre[1])
        pct = gradient_pct_per_um * offset_um
        lsb = len(members) * pct / 100
        result["per_group"][name] = (len(members), offset_um / pitch, pct, lsb)
        worst_offset = max(worst_offset, offset_um / pitch)
        worst_pct = max(worst_pct, pct)
        worst_lsb = max(worst_lsb, lsb)
    if not result["per_group"]:
        raise CheckError("no group has two or more units")
    result["max_offset_pitch"] = worst_offset
    result["max_gradient_error_pct"] = worst_pct
    result["max_gradient_error_lsb"] = worst_lsb
    return result


def netlist_counts(path, top="top"):
    """Units on each bottom-plate net among the cap_cmim instances whose first terminal is the top plate."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    counts = {}
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "xX" and words[3] == "cap_cmim" and words[1] == top:
            m = 1
            for word in words[4:]:
                if word.lower().startswith("m="):
                    m = int(float(word[2:]))
            counts[words[2]] = counts.get(words[2], 0) + m
    if not counts:
        raise CheckError(f"{path} holds no cap_cmim unit on {top}")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds")
    parser.add_argument("--gradient", type=float, default=0.01, help="density gradient in percent per um")
    parser.add_argument("--netlist", help="extracted netlist whose units the labels must agree with")
    args = parser.parse_args(argv)
    try:
        result = measure(args.gds, args.gradient)
        counts = netlist_counts(args.netlist) if args.netlist else None
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"units = {result['units']}")
    print(f"groups = {result['groups']}")
    print(f"pitch_um = {result['pitch_um']:.4f}")
    print(f"gradient_pct_per_um = {args.gradient:g}")
    for name, (count, offset, pct, lsb) in result["per_group"].items():
        print(f"offset_{name}_pitch = {offset:.4f}")
        print(f"error_{name}_pct = {pct:.5f}")
        print(f"error_{name}_lsb = {lsb:.5f}")
    print(f"max_offset_pitch = {result['max_offset_pitch']:.4f}")
    print(f"max_gradient_error_pct = {result['max_gradient_error_pct']:.5f}")
    print(f"max_gradient_error_lsb = {result['max_gradient_error_lsb']:.5f}")
    if counts is not None:
        labelled = {name: count for name, count in result["labels"].items()}
        differ = sorted(name for name in set(labelled) | set(counts) if labelled.get(name, 0) != counts.get(name, 0))
        for name in differ:
            print(f"* {name}: {labelled.get(name, 0)} labelled units, {counts.get(name, 0)} in the netlist", file=sys.stderr)
        print(f"label_mismatches = {len(differ)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
