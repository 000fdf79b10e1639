# ==============================================================================
# eupslew_ota.py  layout of the recycling folded-cascode OTA
# ==============================================================================

import sys

sys.path.insert(0, "layout")

import kit

devices = kit.read_devices("cells/eupslew_ota.spice", "eupslew_ota")
drawing = kit.Drawing("eupslew_ota")

# ------------------------------------------------------------------------------
# Rules and spacings, in um
# ------------------------------------------------------------------------------

STRIP      = 0.30    # contact column of a PCell, in Activ
GATE_GAP   = 0.04    # Activ of a contact column to the next gate
CONTACT    = 0.38    # finger pitch less the gate length
TAP_REACH  = 0.34    # active edge to the centre of a gate contact
BUS        = 0.28    # gate bus in Metal1, narrow enough to keep M1.b
WIRE       = 0.30    # Metal2 and Metal3 wires
ISLAND_GAP = 0.50    # Activ between neighbouring islands of a row


def unit(name):
    """Width of one finger of a device."""
    device = devices[name]
    return device.um("w") / device.fingers


def length(name):
    return devices[name].um("l")


def param(value):
    """A size in um as the string a PCell takes."""
    return f"{round(value, 4):g}u"

# ------------------------------------------------------------------------------
# Islands of fingers that share diffusion
# ------------------------------------------------------------------------------

class Island:
    """One PCell of equal fingers, with the net of every strip and gate."""

    def __init__(self, kind, x, y, model, strips, gates):
        self.length, self.finger = length(model), unit(model)
        self.strips, self.gates = strips, gates
        self.x, self.bottom = x, y
        self.top = y + self.finger
        pitch = self.length + CONTACT
        fingers = len(gates)
        assert len(strips) == fingers + 1
        drawing.place(drawing.pcell(kind, w=param(self.finger * fingers),
                                    l=param(self.length), ng=str(fingers)), x, y)
        self.strip_x = [x + STRIP / 2 + k * pitch for k in range(fingers + 1)]
        self.gate_x = [x + STRIP + GATE_GAP + self.length / 2 + k * pitch
                       for k in range(fingers)]
        self.right = x + fingers * pitch + STRIP

    def strips_on(self, net):
        return [x for x, name in zip(self.strip_x, self.strips) if name == net]

    def gates_on(self, net):
        return [x for x, name in zip(self.gate_x, self.gates) if name == net]


def wire(layer, x1, y1, x2, y2, width=WIRE):
    """A straight wire through two points, with square ends around them."""
    half = width / 2
    drawing.box(layer, min(x1, x2) - half, min(y1, y2) - half,
                max(x1, x2) + half, max(y1, y2) + half)


def via(x, y, bottom="Metal1", top="Metal2"):
    kit.via_stack(drawing, x, y, bottom, top)
    # A stack through Metal2 leaves a landing pad under M2.d's minimum area
    if bottom == "Metal1" and top == "Metal3":
        drawing.box("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def extend_strips(islands, net, y):
    """Metal1 from every strip on net to height y."""
    for island in islands:
        edge = island.top if y > island.top else island.bottom
        for x in island.strips_on(net):
            drawing.box("Metal1", x - 0.08, edge, x + 0.08, y)


def track(islands, net, y, reach=()):
    """Metal2 across the fingers at height y, with a via on every strip on net."""
    points = [x for island in islands for x in island.strips_on(net)]
    for x in points:
        via(x, y)
    points += list(reach)
    wire("Metal2", min(points), y, max(points), y)


def gate_bus(islands, net, side, reach=()):
    """Contacts on every gate on net and a Metal1 bus through them.

    side is +1 for a bus above the islands and -1 for one below.
    """
    points = []
    for island in islands:
        edge = island.top if side > 0 else island.bottom
        y = edge + side * TAP_REACH
        for x in island.gates_on(net):
            half = island.length / 2
            drawing.box("GatPoly", x - half, edge, x + half, y + side * 0.15)
            via(x, y, "GatPoly", "Metal1")
            points.append(x)
    points += list(reach)
    drawing.box("Metal1", min(points) - 0.15, y - BUS / 2, max(points) + 0.15, y + BUS / 2)
    return y


def tie_dummy(island, y):
    """Metal1 over a dummy's strips and gate contact, down or up to a rail at y."""
    side = 1 if y > island.top else -1
    edge = island.top if side > 0 else island.bottom
    contact = edge + side * TAP_REACH
    for x in island.gate_x:
        half = island.length / 2
        drawing.box("GatPoly", x - half, edge, x + half, contact + side * 0.15)
        via(x, contact, "GatPoly", "Metal1")
    drawing.box("Metal1", island.x + 0.07, edge, island.right - 0.07, y)


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Heights: the vss rail with the tie row, the NMOS band, then the n-well with
# the replica cascodes, the mirrors and the vdd rail with the well ties. The
# g3 and g4 pull-ups sit over the PMOS cascodes, under their two Metal2
# tracks to the mirror gates, and the rail clears both.
VSS_TOP    = 1.6
NMOS_Y     = VSS_TOP + 0.8
NMOS_TOP   = NMOS_Y + max(unit(name) for name in ("xm1a", "xm7", "xm9"))
WELL_Y     = NMOS_TOP + 1.2
REPLICA_Y  = WELL_Y + 1.0
MIRROR_Y   = REPLICA_Y + unit("xm3c") + 0.9
MIRROR_TOP = MIRROR_Y + unit("xm3a")
PMOS_CASCODE_Y = MIRROR_Y + 1.0
PULL_UP_Y  = PMOS_CASCODE_Y + unit("xm5") + 1.2
G3_HIGH_Y  = max(MIRROR_TOP - 1.4, PULL_UP_Y + unit("xms3") + 0.4)
G4_HIGH_Y  = G3_HIGH_Y + 0.8
VDD_Y      = max(MIRROR_TOP, G4_HIGH_Y) + 0.7
TOP        = VDD_Y + 1.8

# Metal2 tracks over the NMOS band
TAIL_Y     = NMOS_Y + 0.6
DRAIN_Y    = NMOS_Y + 1.6
JOG_Y      = NMOS_Y + 2.6
X2_Y       = NMOS_Y + 3.6
Y1_LOW_Y   = NMOS_Y + 4.1
VBN_Y      = NMOS_TOP + 0.9

# Metal2 tracks over the mirrors
REPLICA_TRACK_Y = REPLICA_Y + unit("xm3c") / 2
DROP_Y          = MIRROR_Y + 1.0
X1_Y            = MIRROR_Y + 2.0
X2_HIGH_Y       = MIRROR_Y + 3.0
Y1_HIGH_Y       = MIRROR_Y + 4.5

# ------------------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------------------

# Two ABBA groups on one tail: M1A and M2A share a centroid, and so do M1B and
# M2B. The drains sit at the ends of each group, so the dummies get their own
# diffusion and every terminal of theirs on vss.
x = 0.5
left_dummy = Island("nmos", x, NMOS_Y, "xm1a", ["vss", "vss"], ["vss"])
x = left_dummy.right + ISLAND_GAP
pair_a = Island("nmos", x, NMOS_Y, "xm1a",
                ["g3", "tail", "g4", "tail", "g3"], ["inp", "inn", "inn", "inp"])
x = pair_a.right + 0.6
pair_b = Island("nmos", x, NMOS_Y, "xm1b",
                ["x1", "tail", "x2", "tail", "x1"], ["inp", "inn", "inn", "inp"])
x = pair_b.right + ISLAND_GAP
right_dummy = Island("nmos", x, NMOS_Y, "xm1a", ["vss", "vss"], ["vss"])
pair = [pair_a, pair_b]

for dummy in (left_dummy, right_dummy):
    tie_dummy(dummy, VSS_TOP)

gate_bus(pair, "inp", -1)
via(pair_a.gate_x[0], NMOS_Y - TAP_REACH)
wire("Metal2", 0, NMOS_Y - TAP_REACH, pair_a.gate_x[0], NMOS_Y - TAP_REACH)
gate_bus(pair, "inn", +1, reach=[0.15])

# ------------------------------------------------------------------------------
# Tail
# ------------------------------------------------------------------------------

# Rows of unit fingers under one set of gate columns, so every finger keeps the
# width of the bias diode's unit finger.
TAIL_ROWS = 4
tail_columns = devices["xmt"].fingers // TAIL_ROWS
assert tail_columns * TAIL_ROWS == devices["xmt"].fingers
tail_strips = ["vss" if k % 2 == 0 else "tail" for k in range(tail_columns + 1)]
tail_rows = []
x = right_dummy.right + 0.8
row_y = NMOS_Y
for row in range(TAIL_ROWS):
    tail_rows.append(Island("nmos", x, row_y, "xmt", tail_strips, ["vbn"] * tail_columns))
    row_y += unit("xmt") + 0.3
first_row, last_row = tail_rows[0], tail_rows[-1]
assert last_row.top <= NMOS_TOP

for k, strip in enumerate(first_row.strip_x):
    bottom = VSS_TOP if tail_strips[k] == "vss" else first_row.bottom
    drawing.box("Metal1", strip - 0.08, bottom, strip + 0.08, last_row.top)
for gate in first_row.gate_x:
    half = length("xmt") / 2
    drawing.box("GatPoly", gate - half, first_row.bottom, gate + half, last_row.top)

vbn_bus = gate_bus([last_row], "vbn", +1)
vbn_x = first_row.gate_x[0]
via(vbn_x, vbn_bus)
wire("Metal2", vbn_x, vbn_bus, vbn_x, VBN_Y)
wire("Metal2", 0, VBN_Y, vbn_x, VBN_Y)

track(pair + [first_row], "tail", TAIL_Y)

# ------------------------------------------------------------------------------
# Output mirror and NMOS cascodes
# ------------------------------------------------------------------------------

x = first_row.right + 0.8
sink = Island("nmos", x, NMOS_Y, "xm9",
              ["z1", "vss", "z2", "vss", "z1"], ["y1", "y1", "y1", "y1"])
extend_strips([sink], "vss", VSS_TOP)

y1_x = sink.right + 0.5
x = y1_x + 0.5
cascode_n = [Island("nmos", x, NMOS_Y, "xm7", ["z1", "y1"], ["vcn"])]
x = cascode_n[0].right + ISLAND_GAP
cascode_n.append(Island("nmos", x, NMOS_Y, "xm8", ["z2", "out", "z2"], ["vcn", "vcn"]))
x = cascode_n[1].right + ISLAND_GAP
cascode_n.append(Island("nmos", x, NMOS_Y, "xm7", ["y1", "z1"], ["vcn"]))
WIDTH = cascode_n[-1].right + 0.6

vcn_bus = gate_bus(cascode_n, "vcn", -1, reach=[WIDTH - 0.15])
y1_bus = gate_bus([sink], "y1", +1, reach=[y1_x])
track([sink] + cascode_n, "z1", DRAIN_Y)
track([sink] + cascode_n, "z2", JOG_Y)
track(cascode_n, "y1", Y1_LOW_Y, reach=[y1_x])

# ------------------------------------------------------------------------------
# Supply rail and substrate ties
# ------------------------------------------------------------------------------

drawing.box("Metal1", 0, 0, WIDTH, VSS_TOP)

# Substrate tie row beside the input pair and the tail. No other tie is within
# 20 um of the pair, so the pair's LU.b rests on this row alone.
pair_ties = drawing.pcell("ptap1", w=param(first_row.right - 0.5), l="1u")
drawing.place(pair_ties, 0.5, 0.3)

# Substrate tie row beside the output mirror and the NMOS cascodes
output_ties = drawing.pcell("ptap1", w=param(WIDTH - 0.5 - sink.x), l="1u")
drawing.place(output_ties, sink.x, 0.3)

# ------------------------------------------------------------------------------
# Recycling mirrors and replica cascodes
# ------------------------------------------------------------------------------

def mirror(x, big, small, gate, wide_drain, narrow_drain):
    """Dummy, A..A B B A..A with the drains at the ends, dummy."""
    side = devices[big].fingers // 2
    owners = [big] * side + [small] * devices[small].fingers + [big] * side
    drains = {big: wide_drain, small: narrow_drain}
    strips = []
    for k in range(len(owners) + 1):
        if k % 2:
            strips.append("vdd")
        else:
            neighbours = {owners[j] for j in (k - 1, k) if 0 <= j < len(owners)}
            assert len(neighbours) == 1, "fingers on one drain strip must be one device"
            strips.append(drains[neighbours.pop()])
    left = Island("pmos", x, MIRROR_Y, big, ["vdd", "vdd"], ["vdd"])
    body = Island("pmos", left.right + ISLAND_GAP, MIRROR_Y, big, strips, [gate] * len(owners))
    right = Island("pmos", body.right + ISLAND_GAP, MIRROR_Y, big, ["vdd", "vdd"], ["vdd"])
    for dummy in (left, right):
        tie_dummy(dummy, VDD_Y)
    extend_strips([body], "vdd", VDD_Y)
    return body, right.right


# Each replica cascode sits under its mirror and feeds the mirror's gate bus
replica_strips = ["g3" if k % 2 == 0 else "n3" for k in range(devices["xm3c"].fingers + 1)]
replica_3 = Island("pmos", 0.5, REPLICA_Y, "xm3c", replica_strips,
                   ["vrep"] * devices["xm3c"].fingers)
mirror_3, mirror_3_end = mirror(0.5, "xm3a", "xm3b", "g3", "x2", "n3")

g3_end = max(mirror_3_end, replica_3.right) + 0.05
column_4 = g3_end + 0.3
replica_strips = ["g4" if k % 2 == 0 else "n4" for k in range(devices["xm4c"].fingers + 1)]
replica_4 = Island("pmos", column_4 + 0.2, REPLICA_Y, "xm4c", replica_strips,
                   ["vrep"] * devices["xm4c"].fingers)
mirror_4, mirror_4_end = mirror(column_4 + 0.2, "xm4a", "xm4b", "g4", "x1", "n4")

vrep_bus = gate_bus([replica_3, replica_4], "vrep", -1, reach=[0.15])
g3_bus = gate_bus([mirror_3], "g3", -1, reach=[0.5 + 0.15, g3_end - 0.15])
g4_bus = gate_bus([mirror_4], "g4", -1,
                  reach=[column_4 + 0.15, max(mirror_4_end, replica_4.right) - 0.1])
extend_strips([replica_3], "g3", g3_bus)
extend_strips([replica_4], "g4", g4_bus)

for replica, body, net in ((replica_3, mirror_3, "n3"), (replica_4, mirror_4, "n4")):
    track([replica], net, REPLICA_TRACK_Y)
    centre = body.strips_on(net)[0]
    wire("Metal2", centre, REPLICA_TRACK_Y, centre, DROP_Y)
    via(centre, DROP_Y)

# ------------------------------------------------------------------------------
# PMOS cascodes M5 and M6
# ------------------------------------------------------------------------------

x = cascode_n[0].x
assert x > mirror_4_end + 0.5
cascode_p = [Island("pmos", x, PMOS_CASCODE_Y, "xm5", ["x1", "y1"], ["vcp"])]
x = cascode_p[0].right + ISLAND_GAP
cascode_p.append(Island("pmos", x, PMOS_CASCODE_Y, "xm6", ["x2", "out", "x2"], ["vcp", "vcp"]))
x = cascode_p[1].right + ISLAND_GAP
cascode_p.append(Island("pmos", x, PMOS_CASCODE_Y, "xm5", ["y1", "x1"], ["vcp"]))

vcp_bus = gate_bus(cascode_p, "vcp", +1, reach=[WIDTH - 0.15])

# ------------------------------------------------------------------------------
# Signal routing
# ------------------------------------------------------------------------------

# g3: pair drains up to the M3 mirror gates
g3_x = pair_a.strips_on("g3")[0]
track([pair_a], "g3", DRAIN_Y)
via(g3_x, DRAIN_Y, "Metal2", "Metal3")
wire("Metal3", g3_x, DRAIN_Y, g3_x, g3_bus)
via(g3_x, g3_bus, "Metal1", "Metal3")

# g4: across the tail in Metal2, then up to the M4 mirror gates
g4_x = column_4 + 1.0
g4_strip = pair_a.strips_on("g4")[0]
via(g4_strip, JOG_Y)
wire("Metal2", g4_strip, JOG_Y, g4_x, JOG_Y)
via(g4_x, JOG_Y, "Metal2", "Metal3")
wire("Metal3", g4_x, JOG_Y, g4_x, g4_bus)
via(g4_x, g4_bus, "Metal1", "Metal3")

# x1 and x2: pair drains up to the mirror outputs and the PMOS cascodes
x1_x = pair_b.strips_on("x1")[-1]
track([pair_b], "x1", DRAIN_Y)
via(x1_x, DRAIN_Y, "Metal2", "Metal3")
wire("Metal3", x1_x, DRAIN_Y, x1_x, X1_Y)
via(x1_x, X1_Y, "Metal2", "Metal3")
track([mirror_4] + cascode_p, "x1", X1_Y, reach=[x1_x])

x2_x = pair_b.strips_on("x2")[0]
via(x2_x, X2_Y, "Metal1", "Metal3")
wire("Metal3", x2_x, X2_Y, x2_x, X2_HIGH_Y)
via(x2_x, X2_HIGH_Y, "Metal2", "Metal3")
track([mirror_3] + cascode_p, "x2", X2_HIGH_Y, reach=[x2_x])

# y1: PMOS cascode drain down to M7 and the M9/M10 gates
track(cascode_p, "y1", Y1_HIGH_Y, reach=[y1_x])
via(y1_x, Y1_HIGH_Y, "Metal2", "Metal3")
wire("Metal3", y1_x, Y1_LOW_Y, y1_x, Y1_HIGH_Y)
via(y1_x, Y1_LOW_Y, "Metal2", "Metal3")
via(y1_x, y1_bus, "Metal1", "Metal3")

# out: M8 drain up to M6 drain, then to the right edge
out_low = cascode_n[1].strips_on("out")[0]
out_high = cascode_p[1].strips_on("out")[0]
via(out_low, TAIL_Y, "Metal1", "Metal3")
via(out_high, PMOS_CASCODE_Y + 0.4, "Metal1", "Metal3")
out_y = (NMOS_TOP + REPLICA_Y) / 2
wire("Metal3", out_low, TAIL_Y, out_low, out_y)
wire("Metal3", out_low, out_y, out_high, out_y)
wire("Metal3", out_high, out_y, out_high, PMOS_CASCODE_Y + 0.4)
wire("Metal3", out_high, out_y, WIDTH - 0.15, out_y)

# ------------------------------------------------------------------------------
# Power-down switches
# ------------------------------------------------------------------------------

# The y1 and out pull-downs sit under the vss rail, with out's drain right
# under the M8 drain so that one Metal3 riser joins them.
SWITCH_Y = -1.3
switch_pitch = length("xmsy") + CONTACT
x = out_low - STRIP / 2 - 2 * switch_pitch
pull_down = Island("nmos", x, SWITCH_Y, "xmsy", ["y1", "vss", "out"], ["sleep", "sleep"])
extend_strips([pull_down], "vss", VSS_TOP / 2)
sleep_bus = gate_bus([pull_down], "sleep", -1, reach=[WIDTH - 0.15])

riser_y = pull_down.bottom + pull_down.finger / 2
y1_riser = pull_down.strips_on("y1")[0]
via(y1_riser, riser_y, "Metal1", "Metal3")
wire("Metal3", y1_riser, riser_y, y1_riser, Y1_LOW_Y)
via(y1_riser, Y1_LOW_Y, "Metal2", "Metal3")

via(out_low, riser_y, "Metal1", "Metal3")
wire("Metal3", out_low, riser_y, out_low, TAIL_Y)

# The g3 and g4 pull-ups reach the mirror gates on Metal2 tracks over the
# mirrors and the gates' own risers.
pull_up = Island("pmos", cascode_p[0].x, PULL_UP_Y, "xms3", ["g3", "vdd", "g4"],
                 ["sleep_b", "sleep_b"])
extend_strips([pull_up], "vdd", VDD_Y)
sleep_b_bus = gate_bus([pull_up], "sleep_b", -1, reach=[WIDTH - 0.15])

for net, riser, bus, high in (("g3", g3_x, g3_bus, G3_HIGH_Y), ("g4", g4_x, g4_bus, G4_HIGH_Y)):
    strip = pull_up.strips_on(net)[0]
    drawing.box("Metal1", strip - 0.08, pull_up.top, strip + 0.08, high)
    via(strip, high)
    wire("Metal2", riser, high, strip, high)
    wire("Metal3", riser, high, riser, bus)
    via(riser, high, "Metal2", "Metal3")

# ------------------------------------------------------------------------------
# N-well, well ties and vdd rail
# ------------------------------------------------------------------------------

drawing.box("NWell", 0, WELL_Y, WIDTH, TOP)

# One pSD over every PMOS, since the islands' own pSD leave gaps under pSD.b
drawing.box("pSD", 0.2, REPLICA_Y - 0.3, WIDTH - 0.2, MIRROR_TOP + 0.3)
drawing.box("Metal1", 0, VDD_Y, WIDTH, TOP)
well_ties = drawing.pcell("ntap1", w=param(WIDTH - 1.0), l="1u")
drawing.place(well_ties, 0.5, VDD_Y + 0.4)

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

ports = [
    ("Metal1", WIDTH / 2,     TOP - 0.4,            "vdd"),
    ("Metal1", WIDTH / 2,     VSS_TOP / 2,          "vss"),
    ("Metal2", 0.2,           NMOS_Y - TAP_REACH,   "inp"),
    ("Metal1", 0.2,           NMOS_TOP + TAP_REACH, "inn"),
    ("Metal3", WIDTH - 0.2,   out_y,                "out"),
    ("Metal2", 0.2,           VBN_Y,                "vbn"),
    ("Metal1", WIDTH - 0.2,   vcn_bus,              "vcn"),
    ("Metal1", WIDTH - 0.2,   vcp_bus,              "vcp"),
    ("Metal1", 0.2,           vrep_bus,             "vrep"),
    ("Metal1", WIDTH - 0.2,   sleep_bus,            "sleep"),
    ("Metal1", WIDTH - 0.2,   sleep_b_bus,          "sleep_b"),
]
inner = [
    ("Metal2", first_row.strips_on("tail")[0], TAIL_Y,    "tail"),
    ("Metal1", g3_end - 0.3,                   g3_bus,    "g3"),
    ("Metal1", mirror_4_end - 0.3,             g4_bus,    "g4"),
    ("Metal2", replica_3.strips_on("n3")[-1],  REPLICA_TRACK_Y, "n3"),
    ("Metal2", replica_4.strips_on("n4")[-1],  REPLICA_TRACK_Y, "n4"),
    ("Metal2", mirror_4.strip_x[-1],           X1_Y,      "x1"),
    ("Metal2", mirror_3.strip_x[-1],           X2_HIGH_Y, "x2"),
    ("Metal2", cascode_p[-1].strip_x[0],       Y1_HIGH_Y, "y1"),
    ("Metal2", sink.strip_x[0],                DRAIN_Y,   "z1"),
    ("Metal2", sink.strip_x[2],                JOG_Y,     "z2"),
]
for layer, x, y, text in ports:
    drawing.label(layer, x, y, text)
for layer, x, y, text in inner:
    drawing.label(layer, x, y, text, port=False)

drawing.write(gds)
