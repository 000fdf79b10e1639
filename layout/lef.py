# ==============================================================================
# lef.py  LEF abstract of a drawn macro from its GDS
# ==============================================================================

import sys

import klayout.db as db

METALS = {
    "Metal1":    8,
    "Metal2":    10,
    "Metal3":    30,
    "Metal4":    50,
    "Metal5":    67,
    "TopMetal1": 126,
    "TopMetal2": 134,
}
DRAWN, PIN, LABEL = 0, 2, 25

# Direction and use of each pin of eupslew_csa
PINS = {
    "vdd":     ("INOUT",  "POWER"),
    "vss":     ("INOUT",  "GROUND"),
    "iref":    ("INPUT",  "ANALOG"),
    "vcm":     ("INPUT",  "ANALOG"),
    "in":      ("INOUT",  "ANALOG"),
    "out":     ("OUTPUT", "ANALOG"),
    "clk":     ("INPUT",  "SIGNAL"),
    "rst_n":   ("INPUT",  "SIGNAL"),
    "pd":      ("INPUT",  "SIGNAL"),
    "phi_int": ("OUTPUT", "SIGNAL"),
}


class LefError(Exception):
    """A GDS that does not make a whole abstract."""


def um(value):
    return f"{value:.3f}"


def rectangles(region):
    """The region as boxes in um, from its trapezoid decomposition."""
    boxes = []
    for polygon in region.decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        if polygon.area() != box.area():
            raise LefError(f"non-rectangular metal at {polygon}: the abstract takes boxes only")
        boxes.append(box)
    return sorted(boxes, key=lambda box: (box.bottom, box.left))


def pins_of(layout, top):
    """Pin boxes by net name, each a (metal, box) pair in database units."""
    pins = {}
    for metal, number in METALS.items():
        shapes = db.Region(top.shapes(layout.layer(number, PIN)))
        labels = [shape.text for shape in top.shapes(layout.layer(number, LABEL)).each()
                  if shape.is_text()]
        for label in labels:
            point = db.Point(label.x, label.y)
            hit = [box.bbox() for box in shapes.each() if box.bbox().contains(point)]
            if hit:
                pins.setdefault(label.string, []).append((metal, hit[0]))
    return pins


def abstract(gds, cell_name=None):
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f"{gds}: expected one top cell, found {len(tops)}")
    top = tops[0]
    name = cell_name or top.name
    outline = top.bbox()
    if outline.left != 0 or outline.bottom != 0:
        raise LefError(f"{gds}: the outline starts at ({outline.left}, {outline.bottom}), "
                       "not at the origin")
    dbu = layout.dbu

    pins = pins_of(layout, top)
    missing = sorted(set(PINS) - set(pins))
    extra = sorted(set(pins) - set(PINS))
    if missing or extra:
        raise LefError(f"{gds}: pins missing: {', '.join(missing) or 'none'}; "
                       f"unknown: {', '.join(extra) or 'none'}")

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {name} 0 0 ;",
             "  ORIGIN 0 0 ;",
             f"  SIZE {um(outline.width() * dbu)} BY {um(outline.height() * dbu)} ;"]

    for pin, (direction, use) in PINS.items():
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal, box in pins[pin]:
            lines += [f"      LAYER {metal} ;",
                      f"        RECT {um(box.left * dbu)} {um(box.bottom * dbu)} "
                      f"{um(box.right * dbu)} {um(box.top * dbu)} ;"]
        lines += ["    END", f"  END {pin}"]

    # Every metal shape that is not a pin is an obstruction.
    lines.append("  OBS")
    for metal, number in METALS.items():
        metal_region = db.Region(top.begin_shapes_rec(layout.layer(number, DRAWN))).merged()
        pin_region = db.Region([box for found in pins.values()
                                for layer, box in found if layer == metal])
        blocked = metal_region - pin_region
        if blocked.is_empty():
            continue
        lines.append(f"    LAYER {metal} ;")
        for box in rectangles(blocked):
            lines.append(f"      RECT {um(box.left * dbu)} {um(box.bottom * dbu)} "
                         f"{um(box.right * dbu)} {um(box.top * dbu)} ;")
    lines += ["  END", f"END {name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python3 layout/lef.py CELL.gds CELL.lef", file=sys.stderr)
        sys.exit(2)
    try:
        text = abstract(sys.argv[1])
    except LefError as error:
        print(f"lef.py: error: {error}", file=sys.stderr)
        sys.exit(1)
    with open(sys.argv[2], "w") as stream:
        stream.write(text)
