#!/usr/bin/env python3
# ==============================================================================
# rules.py  latch-up tie distance and wide-metal spacing of drawn cells
# ==============================================================================

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

ACTIV = (1, 0)
PSD   = (14, 0)
NWELL = (31, 0)

# Ties are grown by a true circle, a 256-gon with its vertices on the circle,
# not by sized() with its square or octagon corners. Diagonal distances then
# read high by at most 0.008 % (1.5 nm at 20 um), axis-aligned ones exactly.
CIRCLE_POINTS = 256


@dataclass
class Tier:
    name: str
    layer: tuple
    width: float
    run: float
    rule: float
    reach: float

    @property
    def figure(self):
        return f"{self.name}_space_um"


# name, layer, wider than (um), run above (um), least space (um), search reach (um)
TIERS = [
    Tier("metal1_wide",     (8, 0),    0.30,  1.0, 0.22,  5.0),
    Tier("metal2_wide",     (10, 0),   0.39,  1.0, 0.24,  5.0),
    Tier("metal3_wide",     (30, 0),   0.39,  1.0, 0.24,  5.0),
    Tier("metal4_wide",     (50, 0),   0.39,  1.0, 0.24,  5.0),
    Tier("metal5_wide",     (67, 0),   0.39,  1.0, 0.24,  5.0),
    Tier("metal2_wide10",   (10, 0),   10.0, 10.0, 0.60,  5.0),
    Tier("metal3_wide10",   (30, 0),   10.0, 10.0, 0.60,  5.0),
    Tier("metal4_wide10",   (50, 0),   10.0, 10.0, 0.60,  5.0),
    Tier("metal5_wide10",   (67, 0),   10.0, 10.0, 0.60,  5.0),
    Tier("topmetal2_wide",  (134, 0),  5.0,  50.0, 5.00, 20.0),
]


class RuleError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

class Cell:
    """The single top cell of one GDS file, flattened, by layer."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise RuleError(f"{path}: no such file")

        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RuleError(f"{path}: not a readable layout ({error})") from None

        tops = self.layout.top_cells()
        if not tops:
            raise RuleError(f"{path}: no top cell")
        if len(tops) > 1:
            raise RuleError(f"{path}: {len(tops)} top cells, expected one")
        self.top = tops[0]
        self.path = path

        if all(self.top.bbox_per_layer(index).empty() for index in self.layout.layer_indexes()):
            raise RuleError(f"{path}: cell {self.top.name} holds no shapes")

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def dbu(self, microns):
        return int(round(microns / self.layout.dbu))

    def microns(self, units):
        return units * self.layout.dbu


# ------------------------------------------------------------------------------
# Latch-up tie distance (LU.b)
# ------------------------------------------------------------------------------

def grown(region, radius):
    if radius == 0:
        return region.dup()
    step = 2 * math.pi / CIRCLE_POINTS
    circle = db.Polygon([db.Point(round(radius * math.cos(k * step)),
                                  round(radius * math.sin(k * step)))
                         for k in range(CIRCLE_POINTS)])
    return region.minkowski_sum(circle).merged() + region


def tie_distance(cell):
    """Least radius (um) of circles around the ties that covers every N+ area.

    Every point of an N+ shape must be covered. The kit's check passes a shape
    that merely touches the grown ties."""
    activ = cell.region(ACTIV)
    psd   = cell.region(PSD)
    nwell = cell.region(NWELL)

    nplus = (activ - psd) - nwell
    tie   = (activ & psd) - nwell
    if nplus.is_empty():
        raise RuleError(f"{cell.path}: no N+ active outside an n-well")
    if tie.is_empty():
        raise RuleError(f"{cell.path}: no substrate tie (p+ active outside an n-well)")

    def covered(radius):
        return (nplus - grown(tie, radius)).is_empty()

    # bisection on whole database units
    box = nplus.bbox() + tie.bbox()
    low, high = 0, int(1.01 * math.hypot(box.width(), box.height())) + 2
    if covered(low):
        return 0.0
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return cell.microns(high)


# ------------------------------------------------------------------------------
# Spacing beside wide metal
# ------------------------------------------------------------------------------

def wide_space(cell, tier):
    """Least facing space (um) beside a wide part of the layer, or None."""
    metal = cell.region(tier.layer)
    if metal.is_empty():
        return None

    # Opening by half the width. A line exactly at the width vanishes, so only
    # lines wider than the limit are kept, as the rule reads.
    half = cell.dbu(tier.width / 2)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None
    outline = wide.edges()

    # Space and notch check of the merged layer, shielded, so a neighbour is
    # another polygon or a notch of the same polygon with nothing in between.
    # The wide part is not checked against the layer itself because its own
    # coincident edges would shield every neighbour.
    run = cell.dbu(tier.run) + 1
    pairs = metal.space_check(cell.dbu(tier.reach), False, db.Region.Projection,
                              None, run, None, True)

    # facing run on a wide part above the limit
    least = None
    for pair in pairs.each():
        distance = pair.distance()
        beside = max((db.Edges([edge]) & outline).length() for edge in (pair.first, pair.second))
        if beside < run:
            continue
        if least is None or distance < least:
            least = distance
    return None if least is None else cell.microns(least)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def figures(paths):
    """Figures over all files, with comment lines, as (name or None, value or text)."""
    cells = [Cell(path) for path in paths]
    lines = []

    distances = [tie_distance(cell) for cell in cells]
    for cell, distance in zip(cells, distances):
        lines.append((None, f"{cell.path.name}: N+ to tie {distance:.3f} um"))
    lines.append(("tie_distance_um", max(distances)))

    margins = []
    for tier in TIERS:
        found = [space for space in (wide_space(cell, tier) for cell in cells)
                 if space is not None]
        if found:
            space = min(found)
        else:
            space = tier.reach
            lines.append((None, f"{tier.figure}: no neighbour within {tier.reach:g} um "
                                f"over a run above {tier.run:g} um, reach printed"))
        lines.append((tier.figure, space))
        margins.append(space - tier.rule)

    lines.append(("wide_space_margin_um", min(margins)))
    return lines


def netlist_cells(path, folder):
    """GDS files in folder of the subcircuits that an extracted netlist holds."""
    try:
        with open(path) as stream:
            names = [line.split()[1] for line in stream
                     if line.lower().startswith(".subckt") and len(line.split()) > 1]
    except OSError as error:
        raise RuleError(f"{path}: cannot read the netlist ({error.strerror})") from None
    paths = [os.path.join(folder, f"{name}.gds") for name in names
             if os.path.exists(os.path.join(folder, f"{name}.gds"))]
    if not paths:
        raise RuleError(f"{path}: no subcircuit of the netlist has a GDS in {folder}")
    return paths


def main(argv):
    # With --netlist, the cells measured are those whose extracted subcircuits
    # the netlist holds, so the figures belong to the layout that is simulated.
    if len(argv) == 3 and argv[0] == "--netlist":
        try:
            argv = netlist_cells(argv[1], argv[2])
        except RuleError as error:
            print(f"rules: {error}", file=sys.stderr)
            return 1
    if not argv or argv[0].startswith("-"):
        print("usage: rules.py GDS [GDS ...] | rules.py --netlist NETLIST GDS_FOLDER",
              file=sys.stderr)
        return 2
    try:
        lines = figures(argv)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    for name, value in lines:
        if name is None:
            print(f"# {value}")
        else:
            print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
