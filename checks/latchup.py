#!/usr/bin/env python3
# ============================================================================
# latchup.py  Latch-up distance from N+Activ to a substrate tie
# ============================================================================

# The kit's deck flags only an N+Activ polygon that no sized tie touches,
# so a long diffusion tied at one end passes there. This check measures
# every part of it against LU.b instead.
#
# Sampling on a grid of STEP misses the true greatest distance by at most
# MARGIN, so a figure within MARGIN below the limit fails as undecided.

import argparse
import json
import math
import os
import pathlib
import sys

import klayout.db as db
import numpy

from guard_rings import CheckError, read_layout

# layers as the kit's deck derives them
LAYERS = {
    "Activ":       (1, 0),
    "pSD":         (14, 0),
    "nSD.block":   (7, 21),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
}
RULES = pathlib.Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
STEP = 0.01
MARGIN = STEP * math.sqrt(2) / 2


# ------------------------------------------------------------------ inputs ---
def kit_limit():
    """LU.b in um from the kit's rule table."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set")
    path = pathlib.Path(root) / RULES
    try:
        value = json.loads(path.read_text())["drc_rules"]["LU_b"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CheckError(f"no LU_b in {path}: {error}")
    if not isinstance(value, (int, float)) or value <= 0:
        raise CheckError(f"LU_b in {path} is not a length: {value!r}")
    return float(value)


def regions(layout, top):
    found = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        found[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        found[name].merge()
    no_pwell = found["NWell"] + found["PWell.block"]
    nplus = found["Activ"] - found["pSD"] - found["nSD.block"] - no_pwell
    ties = (found["Activ"] & found["pSD"]) - no_pwell
    return nplus, ties


def boxes(region, dbu, what):
    """Rectangles in um that tile the region; a slanted edge is an error."""
    found = []
    for polygon in region.each_merged():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            if not piece.is_box():
                raise CheckError(f"{what} is not Manhattan near ({box.left * dbu:.3f}, {box.bottom * dbu:.3f})")
            found.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return numpy.array(found, dtype=float).reshape(-1, 4)


# ----------------------------------------------------------------- measure ---
def distance(xs, ys, ties):
    """Distance from each point to the nearest of the tie rectangles."""
    nearest = numpy.full(xs.shape, numpy.inf)
    for left, bottom, right, top in ties:
        dx = numpy.maximum(numpy.maximum(left - xs, 0.0), xs - right)
        dy = numpy.maximum(numpy.maximum(bottom - ys, 0.0), ys - top)
        nearest = numpy.minimum(nearest, numpy.hypot(dx, dy))
    return nearest


def farthest(piece, ties):
    """Greatest sampled distance over one N+ rectangle, and where."""
    left, bottom, right, top = piece
    corners_x = numpy.array([left, left, right, right])
    corners_y = numpy.array([bottom, top, bottom, top])

    # Only ties that may be the nearest somewhere on the rectangle count:
    # those whose least distance to it is no more than the least of the
    # ties' greatest distances, which lie at corners.
    gap_x = numpy.maximum(numpy.maximum(ties[:, 0] - right, left - ties[:, 2]), 0.0)
    gap_y = numpy.maximum(numpy.maximum(ties[:, 1] - top, bottom - ties[:, 3]), 0.0)
    least = numpy.hypot(gap_x, gap_y)
    worst = numpy.array([distance(corners_x, corners_y, tie[numpy.newaxis]).max() for tie in ties])
    kept = ties[least <= worst.min() + 1e-9]

    xs = numpy.linspace(left, right, max(2, math.ceil((right - left) / STEP) + 1))
    ys = numpy.linspace(bottom, top, max(2, math.ceil((top - bottom) / STEP) + 1))
    grid_x, grid_y = numpy.meshgrid(xs, ys)
    values = distance(grid_x.ravel(), grid_y.ravel(), kept)
    index = int(numpy.argmax(values))
    return values[index], grid_x.ravel()[index], grid_y.ravel()[index]


def measure(nplus, ties):
    """Greatest distance from N+Activ to a tie, with its point, or None."""
    if len(nplus) == 0:
        return None
    if len(ties) == 0:
        raise CheckError("N+Activ in PWell but no substrate tie")
    result = (-1.0, 0.0, 0.0)
    for piece in nplus:
        found = farthest(piece, ties)
        if found[0] > result[0]:
            result = found
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", required=True)
    parser.add_argument("layout")
    options = parser.parse_args(arguments)

    try:
        limit = kit_limit()
        layout, top = read_layout(options.layout, options.cell)
        nplus, ties = regions(layout, top)
        result = measure(boxes(nplus, layout.dbu, "N+Activ"), boxes(ties, layout.dbu, "a tie"))
    except CheckError as error:
        print(f"{options.cell}: latch-up check cannot run: {error}")
        return 2

    if result is None:
        print(f"{options.cell}: no N+Activ in PWell, nothing to measure against LU.b {limit:.2f} um")
        return 0
    value, x, y = result
    where = f"{value:.3f} um at ({x:.3f}, {y:.3f}) against LU.b {limit:.2f} um"
    if value > limit:
        print(f"{options.cell}: fail, N+Activ lies {where}")
        return 1
    if value + MARGIN > limit:
        print(f"{options.cell}: undecided, N+Activ lies {where}, within the sampling margin of {MARGIN:.4f} um")
        return 1
    print(f"{options.cell}: pass, N+Activ lies at most {where}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
