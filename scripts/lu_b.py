"""Measures LU.b on a GDS: every part of every N+ area in a p-well against the nearest contacted substrate tie."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

from gds_file import CheckError, read_layout, top_cell  # noqa: F401

# SG13G2 layers, as the kit's KLayout technology numbers them
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LIMIT_UM = 20.0
TOLERANCE_UM = 0.005

# A polygon inscribed in the circle keeps the zone inside the true distance, so a part is never passed
# short of the limit. At 20 um the zone falls short by at most 20 * (1 - cos(pi / 128)) = 6 nm.
CIRCLE_POINTS = 128


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def derive(layout, cell):
    """N+ areas in a p-well and contacted p+ ties, as the kit's deck derives its nactiv, pactiv and pwell."""
    activ = flat_region(layout, cell, ACTIV)
    psd = flat_region(layout, cell, PSD)
    nsd_block = flat_region(layout, cell, NSD_BLOCK)
    nwell = flat_region(layout, cell, NWELL)
    pwell_block = flat_region(layout, cell, PWELL_BLOCK)
    cont = flat_region(layout, cell, CONT)

    outside_wells = nwell + pwell_block
    n_plus = (activ - psd - nsd_block) - outside_wells
    taps = (activ & psd) - outside_wells
    ties = taps.interacting(cont & taps)
    return n_plus, ties


def circle(radius_dbu):
    points = [
        db.Point(round(radius_dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius_dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ]
    return db.Polygon(points)


def zone(ties, radius_dbu):
    if radius_dbu <= 0:
        return ties.dup()
    grown = ties.minkowski_sum(circle(radius_dbu))
    grown.merge()
    return grown + ties


def far_parts(n_plus, ties, distance_um, dbu):
    return n_plus - zone(ties, round(distance_um / dbu))


def largest_distance(n_plus, ties, dbu):
    """Smallest zone that covers every N+ part, found by bisection to TOLERANCE_UM."""
    box = n_plus.bbox() + ties.bbox()
    low = 0.0
    high = max(box.width(), box.height()) * dbu * math.sqrt(2) + 1.0
    if far_parts(n_plus, ties, low, dbu).is_empty():
        return 0.0
    while high - low > TOLERANCE_UM:
        middle = (low + high) / 2
        if far_parts(n_plus, ties, middle, dbu).is_empty():
            high = middle
        else:
            low = middle
    return high


def measure(path, top=None, limit_um=LIMIT_UM):
    layout = read_layout(path)
    cell = top_cell(layout, top)
    n_plus, ties = derive(layout, cell)
    if n_plus.is_empty():
        raise CheckError(f"{path} holds no N+ area outside an n-well, so nothing was measured")
    if ties.is_empty():
        raise CheckError(f"{path} holds no contacted substrate tie")
    dbu = layout.dbu
    beyond = far_parts(n_plus, ties, limit_um, dbu)
    beyond.merge()
    return {
        "n_plus_areas": n_plus.count(),
        "ties": ties.count(),
        "max_distance_um": largest_distance(n_plus, ties, dbu),
        "far_parts": [polygon.bbox().to_dtype(dbu) for polygon in beyond.each()],
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--top")
    parser.add_argument("--limit-um", type=float, default=LIMIT_UM)
    arguments = parser.parse_args(argv)
    if arguments.top and len(arguments.gds) > 1:
        parser.error("--top names the cell of one GDS only")
    try:
        results = [(path, measure(path, arguments.top, arguments.limit_um)) for path in arguments.gds]
    except CheckError as error:
        print(f"lu_b: {error}", file=sys.stderr)
        return 1

    # each block is judged on its own ties, and the figures add up over the blocks
    print(f"far_parts = {sum(len(result['far_parts']) for _, result in results)}")
    print(f"max_distance_um = {max(result['max_distance_um'] for _, result in results):.3f}")
    print(f"n_plus_areas = {sum(result['n_plus_areas'] for _, result in results)}")
    print(f"ties = {sum(result['ties'] for _, result in results)}")
    for path, result in results:
        for box in result["far_parts"]:
            print(f"note: N+ beyond {arguments.limit_um:g} um of a tie in {box} of {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
