# ==============================================================================
# eupslew_csa.py  macro of the amplifier from its four blocks
# ==============================================================================

import sys

sys.path.insert(0, "layout")

import klayout.db as db

import kit

drawing = kit.Drawing("eupslew_csa")

METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67}
LABEL  = 25

# ------------------------------------------------------------------------------
# Spacings, in um
# ------------------------------------------------------------------------------

WIRE     = 0.30    # signal wires on Metal1 to Metal4
PITCH    = 0.80    # signal tracks of one layer
STRAP    = 2.00    # vdd and vss straps on Metal5
PAD      = 0.50    # via landing pads, over the kit's minimum metal area
EDGE_PIN = 0.20    # the clock generator's pins, as the flow draws them
GAP      = 3.20    # between the feedback block and the OTA, for in and the bias lines
CHANNEL  = 7.20    # above the OTA, for out, the bias lines and sleep, sleep_b
SPARE    = 2       # pitches between out and its neighbours
MARGIN   = 1.00    # outline beyond the outermost shape

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

class Block:
    """A block's GDS copied into the macro, with its outline and labelled pins."""

    def __init__(self, name):
        source = db.Layout()
        source.read(f"build/gds/{name}.gds")
        tops = source.top_cells()
        if len(tops) != 1:
            raise RuntimeError(f"{name}.gds: expected one top cell, found {len(tops)}")
        self.name = name
        self.cell = drawing.layout.create_cell(name)
        self.cell.copy_tree(tops[0])
        self.outline = self.cell.dbbox()
        self.labels = {}
        for metal, number in METALS.items():
            index = drawing.layout.layer(number, LABEL)
            for shape in self.cell.shapes(index).each():
                if shape.is_text():
                    text = shape.dtext
                    self.labels[text.string] = (metal, text.x, text.y)
        self.shift = db.DVector()

    def place(self, left, bottom):
        self.shift = db.DVector(left - self.outline.left, bottom - self.outline.bottom)
        drawing.place(self.cell, self.shift.x, self.shift.y)

    def pin(self, net):
        """Metal, x and y of a labelled pin in the macro."""
        if net not in self.labels:
            raise RuntimeError(f"{self.name} has no label {net}")
        metal, x, y = self.labels[net]
        return metal, x + self.shift.x, y + self.shift.y

    def rail(self, net):
        """The widest box of the block's own metal under a pin's label, in the macro."""
        metal, x, y = self.labels[net]
        index = drawing.layout.layer(METALS[metal], 0)
        point = db.DPoint(x, y)
        found = [shape.dbbox() for shape in self.cell.shapes(index).each()
                 if shape.is_box() and shape.dbbox().contains(point)]
        if not found:
            raise RuntimeError(f"{self.name} has no {metal} box under its label {net}")
        return metal, max(found, key=lambda box: box.width()).moved(self.shift)

    @property
    def box(self):
        return self.outline.moved(self.shift)


ota, bias, fb, clkgen = (Block(name) for name in
                         ("eupslew_ota", "eupslew_bias", "eupslew_fb", "eupslew_clkgen"))

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The feedback block sits left of the OTA with its inn pin level with the
# OTA's, so in crosses the gap as one straight wire. The clock generator sits
# over the feedback block, the bias generator over the OTA, and the supply
# straps at the right edge.
fb.place(0.0, MARGIN)
_, _, fb_inn_y = fb.pin("inn")
_, _, ota_inn_y = ota.pin("inn")
ota.place(fb.box.right + GAP, fb_inn_y - ota_inn_y + ota.outline.bottom)

channel = ota.box.top
bias.place(ota.box.left, channel + CHANNEL)
clkgen.place(fb.box.left, channel + CHANNEL)

# Verticals beside the OTA, from its edge outwards
gap_x   = [ota.box.left - 0.7 - PITCH * step for step in range(4)]
right_x = [ota.box.right + 1.0 + PITCH * step
           for step in (0, SPARE, SPARE + 1, SPARE + 2, SPARE + 3)]

VDD_X = right_x[-1] + 1.2 + STRAP / 2
VSS_X = VDD_X + STRAP + 1.0
right_edge = VSS_X + STRAP / 2

row_top  = max(bias.box.top, clkgen.box.top)
VDD_Y    = row_top + 1.2 + STRAP / 2
VSS_Y    = VDD_Y + STRAP + 1.0
top_edge = VSS_Y + STRAP / 2 + MARGIN
bottom_edge = 0.0

# ------------------------------------------------------------------------------
# Wires
# ------------------------------------------------------------------------------

# Wires run half their width past each end, so corners close, except at the
# outline, where they stop.
ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def horizontal(layer, y, x1, x2, width=WIRE):
    left = min(x1, x2) - width / 2
    right = max(x1, x2) if max(x1, x2) >= right_edge else max(x1, x2) + width / 2
    drawing.box(layer, left, y - width / 2, right, y + width / 2)


def vertical(layer, x, y1, y2, width=WIRE):
    bottom = min(y1, y2) if min(y1, y2) <= bottom_edge else min(y1, y2) - width / 2
    top = max(y1, y2) if max(y1, y2) >= top_edge else max(y1, y2) + width / 2
    drawing.box(layer, x - width / 2, bottom, x + width / 2, top)


def via(x, y, first, second):
    """Vias from one metal to another at (x, y), in either order.

    The stack's own landing pads are under the kit's minimum area, so each
    metal between the two ends gets a square pad of its own.
    """
    if first != second:
        low, high = sorted((first, second), key=ORDER.index)
        kit.via_stack(drawing, x, y, low, high)
        for layer in ORDER[ORDER.index(low) + 1:ORDER.index(high)]:
            drawing.box(layer, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def route(start, corner_x, track_y, end, up="Metal3", across="Metal4", down="Metal3",
          width=WIRE):
    """Out of a pin to corner_x, along a track at track_y and down onto another pin."""
    metal, x, y = start
    end_metal, end_x, end_y = end
    horizontal(metal, y, x, corner_x)
    via(corner_x, y, metal, up)
    vertical(up, corner_x, y, track_y, width)
    via(corner_x, track_y, up, across)
    horizontal(across, track_y, corner_x, end_x)
    via(end_x, track_y, across, down)
    vertical(down, end_x, track_y, end_y)
    via(end_x, end_y, down, end_metal)


def pin(layer, x, y, net, side, width=WIRE):
    """A port at the outline: the last 1 um of the wire that reaches it, labelled."""
    if side in ("bottom", "top"):
        y1 = bottom_edge if side == "bottom" else top_edge - 1.0
        box = (x - width / 2, y1, x + width / 2, y1 + 1.0)
    else:
        box = (right_edge - 1.0, y - width / 2, right_edge, y + width / 2)
    for datatype in (None, kit.PIN_DATATYPE):
        drawing.box(layer, *box, datatype)
    drawing.label(layer, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, net, port=False)

# ------------------------------------------------------------------------------
# in and vcm: down the gap to the bottom edge
# ------------------------------------------------------------------------------

# in joins the feedback block's inn on Metal2 and the OTA's on its own metal,
# and nothing else runs over it.
_, fb_inn_x, in_y = fb.pin("inn")
ota_inn_metal, ota_inn_x, _ = ota.pin("inn")
in_x = gap_x[3]
horizontal("Metal2", in_y, fb_inn_x, in_x)
horizontal(ota_inn_metal, in_y, in_x, ota_inn_x)
via(in_x, in_y, ota_inn_metal, "Metal2")
vertical("Metal2", in_x, bottom_edge, in_y)
pin("Metal2", in_x, 0, "in", "bottom")

inp_metal, inp_x, inp_y = ota.pin("inp")
horizontal(inp_metal, inp_y, gap_x[2], inp_x)
via(gap_x[2], inp_y, inp_metal, "Metal2")
vertical("Metal2", gap_x[2], bottom_edge, inp_y)
pin("Metal2", gap_x[2], 0, "vcm", "bottom")

# ------------------------------------------------------------------------------
# Bias lines and out: tracks over the OTA
# ------------------------------------------------------------------------------

# out keeps two pitches from the bias lines, whose level its swing would
# otherwise kick through the coupling of a neighbouring track.
tracks = [channel + 0.8 + PITCH * step for step in [0] + list(range(SPARE, SPARE + 6))]
out_track, vrep_track, vbn_track, vcn_track, vcp_track, sleep_track, sleep_b_track = tracks

route(ota.pin("vbn"), gap_x[0], vbn_track, bias.pin("vbn"))
route(ota.pin("vrep"), gap_x[1], vrep_track, bias.pin("vrep"))
route(ota.pin("vcp"), right_x[1], vcp_track, bias.pin("vcp"))
route(ota.pin("vcn"), right_x[2], vcn_track, bias.pin("vcn"))

# out rises at the OTA's right edge and drops onto the feedback block's pin
# on Metal2, below the clock lines' Metal3 tracks.
out_pin = ota.pin("out")
out_metal, _, out_y = out_pin
route(out_pin, right_x[0], out_track, fb.pin("out"), down="Metal2")
via(right_x[0], out_y, out_metal, "Metal2")
horizontal("Metal2", out_y, right_x[0], right_edge)
pin("Metal2", 0, out_y, "out", "right")

# ------------------------------------------------------------------------------
# Clock lines
# ------------------------------------------------------------------------------

phase_tracks = [fb.box.top + 1.0 + PITCH * step for step in range(2)]
for net, track in zip(("phi_rst", "phi_rst_b"), phase_tracks):
    metal, x, y = clkgen.pin(net)
    route((metal, x, clkgen.box.bottom), x, track, fb.pin(net), up="Metal2", across="Metal3",
          down="Metal3", width=EDGE_PIN)

for net in ("clk", "rst_n", "pd", "phi_int"):
    metal, x, y = clkgen.pin(net)
    vertical(metal, x, clkgen.box.top, top_edge, EDGE_PIN)
    pin(metal, x, 0, net, "top", EDGE_PIN)

# sleep and sleep_b drop from the clock generator onto their tracks over the
# OTA, which rise to the bias generator and reach the OTA round its right edge.
# Under the clock generator they run on Metal3, clear of its vdd strap, which
# drops on Metal4 to the feedback block.
for net, track, corner in (("sleep", sleep_track, right_x[3]),
                           ("sleep_b", sleep_b_track, right_x[4])):
    route(ota.pin(net), corner, track, bias.pin(net))
    metal, x, y = clkgen.pin(net)
    vertical(metal, x, track, clkgen.box.bottom, EDGE_PIN)
    via(x, track, metal, "Metal3")
    horizontal("Metal3", track, x, clkgen.box.right)
    via(clkgen.box.right, track, "Metal3", "Metal4")
    horizontal("Metal4", track, clkgen.box.right, bias.pin(net)[1])

# iref leaves the bias generator on Metal3, which no block uses there.
metal, x, y = bias.pin("iref")
via(x, y, metal, "Metal3")
vertical("Metal3", x, y, top_edge)
pin("Metal3", x, 0, "iref", "top")

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

vertical("Metal5", VDD_X, bottom_edge, VDD_Y, STRAP)
vertical("Metal5", VSS_X, bottom_edge, VSS_Y, STRAP)
horizontal("Metal5", VDD_Y, clkgen.pin("VDD")[1], VDD_X, STRAP)
horizontal("Metal5", VSS_Y, clkgen.pin("VSS")[1], VSS_X, STRAP)
pin("Metal5", VDD_X, 0, "vdd", "bottom", STRAP)
pin("Metal5", VSS_X, 0, "vss", "bottom", STRAP)


def rail(block, net, strap_x):
    """A block's rail carried on at its own width to a strap."""
    metal, box = block.rail(net)
    y = box.center().y
    horizontal(metal, y, box.right - box.height() / 2, strap_x, box.height())
    via(strap_x, y, metal, "Metal5")


rail(ota, "vdd", VDD_X)
rail(ota, "vss", VSS_X)
rail(bias, "vdd", VDD_X)
rail(bias, "vss", VSS_X)
rail(fb, "vss", VSS_X)

# The clock generator's straps rise to the top rails, and its vdd strap
# drops to the feedback block's top rail.
for net, rail_y in (("VDD", VDD_Y), ("VSS", VSS_Y)):
    metal, x, y = clkgen.pin(net)
    vertical(metal, x, clkgen.box.top - 0.5, rail_y, 1.2)
    via(x, rail_y, metal, "Metal5")
metal, x, _ = clkgen.pin("VDD")
_, _, fb_vdd_y = fb.pin("vdd")
vertical(metal, x, fb_vdd_y, clkgen.box.bottom + 0.5, 1.2)
via(x, fb_vdd_y, metal, "Metal1")

# ------------------------------------------------------------------------------
# Inner nets and outline
# ------------------------------------------------------------------------------

for net, track in (("vbn", vbn_track), ("vrep", vrep_track), ("vcn", vcn_track),
                   ("vcp", vcp_track), ("sleep", sleep_track), ("sleep_b", sleep_b_track)):
    drawing.label("Metal4", ota.box.center().x, track, net, port=False)
for net, track in zip(("phi_rst", "phi_rst_b"), phase_tracks):
    drawing.label("Metal3", fb.box.center().x, track, net, port=False)

drawing.box("prBoundary", 0, bottom_edge, right_edge, top_edge)

drawing.write(gds)
