#!/usr/bin/env python3
# ==============================================================================
# rules_cases.py  small GDS drawings for the layout rule tests
# ==============================================================================

import math
import sys
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

# Numbers typed from the kit's layer table on purpose, not taken from the
# script under test, so a wrong number there shows up as a failure.
ACTIV     = (1, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)

METALS = {"metal1": METAL1, "metal2": METAL2, "metal3": METAL3, "metal4": METAL4,
          "metal5": METAL5, "topmetal2": TOPMETAL2}

DBU = 0.001

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def write(path, shapes, cell="case"):
    """Write boxes (layer, left, bottom, right, top in um) or polygons
    (layer, [(x, y), ...]) into one top cell."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell)
    for shape in shapes:
        layer = layout.layer(*shape[0])
        if len(shape) == 5:
            top.shapes(layer).insert(db.DBox(*shape[1:]))
        else:
            top.shapes(layer).insert(db.DPolygon([db.DPoint(x, y) for x, y in shape[1]]))
    layout.write(str(path))
    return Path(path)


def latchup_pair(x=-100.0, y=-100.0):
    """An N+ area 1 um beside a tie, far from the metal under test."""
    return [(ACTIV, x, y, x + 1, y + 1),
            (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            (ACTIV, x + 2, y, x + 3, y + 1)]


def tie_case(path, distance):
    """An N+ strip whose far end lies at the given distance from a long tie.

    Beyond the strip an n-well holds a p+ area and an n-tap. The p+ area is
    no tie and the n-tap is no N+ area for the rule, so neither may count."""
    return write(path, [
        (ACTIV, -1.0, -5.0, 0.0, 7.0),
        (PSD,   -1.2, -5.2, 0.2, 7.2),
        (ACTIV, 2.0, 0.0, distance, 2.0),
        (NWELL, 25.0, -5.0, 40.0, 7.0),
        (ACTIV, 26.0, 0.0, 27.0, 2.0),
        (PSD,   25.8, -0.2, 27.2, 2.2),
        (ACTIV, 38.0, 0.0, 39.0, 2.0),
    ])


def oblique_tie_case(path, distance, angle=30.0):
    """A small square tie and an N+ box whose far corner lies at the given
    distance from the tie's corner, along a line at the given angle."""
    x = round(distance * math.cos(math.radians(angle)), 3)
    y = round(distance * math.sin(math.radians(angle)), 3)
    return write(path, [
        (ACTIV, -1.0, -1.0, 0.0, 0.0),
        (PSD,   -1.2, -1.2, 0.2, 0.2),
        (ACTIV, x - 2.0, y - 1.0, x, y),
    ])


def spacing_case(path, metal, width, space, run, wide_side="left", length=None):
    """A wide line and a 0.25 um neighbour facing it over the given run.

    The neighbour is centred on the wide line, so the facing run is the
    shorter of the two lengths."""
    layer = METALS[metal]
    length = max(run, 1.0) + 2.0 if length is None else length
    neighbour = 0.25 if metal != "topmetal2" else 2.0
    bottom = (length - run) / 2
    if wide_side == "left":
        shapes = [(layer, 0.0, 0.0, width, length),
                  (layer, width + space, bottom, width + space + neighbour, bottom + run)]
    else:
        shapes = [(layer, 0.0, bottom, neighbour, bottom + run),
                  (layer, neighbour + space, 0.0, neighbour + space + width, length)]
    return write(path, shapes + latchup_pair())


def notch_case(path, space):
    """A U of Metal1, a 0.5 um arm and a 0.25 um arm, 2 um deep."""
    outline = [(0.0, 0.0), (0.75 + space, 0.0), (0.75 + space, 2.5), (0.5 + space, 2.5),
               (0.5 + space, 0.5), (0.5, 0.5), (0.5, 2.5), (0.0, 2.5)]
    return write(path, [(METAL1, outline)] + latchup_pair())


def no_nplus_case(path):
    return write(path, [(ACTIV, 0.0, 0.0, 1.0, 1.0), (PSD, -0.2, -0.2, 1.2, 1.2),
                        (METAL1, 0.0, 0.0, 1.0, 1.0)])


def no_tie_case(path):
    return write(path, [(ACTIV, 0.0, 0.0, 1.0, 1.0), (METAL1, 0.0, 0.0, 1.0, 1.0)])


def empty_cell_case(path):
    return write(path, [])


def no_cell_case(path):
    layout = db.Layout()
    layout.dbu = DBU
    layout.write(str(path))
    return Path(path)


def two_top_cells_case(path):
    layout = db.Layout()
    layout.dbu = DBU
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        for shape in latchup_pair():
            cell.shapes(layout.layer(*shape[0])).insert(db.DBox(*shape[1:]))
    layout.write(str(path))
    return Path(path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else ".")
    folder.mkdir(parents=True, exist_ok=True)
    tie_case(folder / "tie_19p9.gds", 19.9)
    tie_case(folder / "tie_20p1.gds", 20.1)
    spacing_case(folder / "metal1_0p21.gds", "metal1", 0.5, 0.21, 2.0)
    spacing_case(folder / "metal1_0p23.gds", "metal1", 0.5, 0.23, 2.0)
    notch_case(folder / "metal1_notch.gds", 0.21)
