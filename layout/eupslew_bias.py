# ==============================================================================
# eupslew_bias.py  layout of the OTA bias generator
# ==============================================================================

import sys

sys.path.insert(0, "layout")

import klayout.db as db

import kit

SCHEMATIC = "cells/eupslew_bias.spice"
CELL      = "eupslew_bias"

GAP       = 0.5     # active to active between devices in a row
WIRE      = 0.2     # signal wires on Metal1 and Metal2
RAIL      = 0.4     # vdd and vss rails
BAR       = 0.3     # poly bar that joins gates

devices = kit.read_devices(SCHEMATIC, CELL)
drawing = kit.Drawing(CELL)

# ------------------------------------------------------------------------------
# Geometry helpers
# ------------------------------------------------------------------------------

def row(cells, x, y):
    placed = []
    for cell in cells:
        placed.append(kit.Placed(drawing, cell, x, y))
        x = placed[-1].active.right + GAP
    return placed


def vertical(layer, x, y1, y2, width=WIRE):
    drawing.box(layer, x - width / 2, y1, x + width / 2, y2)


def horizontal(layer, y, x1, x2, width=WIRE):
    drawing.box(layer, x1, y - width / 2, x2, y + width / 2)


def track(layer, y, *xs):
    """A horizontal wire through the wire ends at xs."""
    horizontal(layer, y, min(xs) - WIRE / 2, max(xs) + WIRE / 2)


def extend(strip, y):
    """Run a source or drain strip on Metal1 up or down to y."""
    drawing.box("Metal1", strip.left, min(y, strip.bottom), strip.right, max(y, strip.top))


def via(bottom, top, x, y):
    kit.via_stack(drawing, x, y, bottom, top)


def mos(device):
    kind = "pmos" if "pmos" in device.model else "nmos"
    return drawing.pcell(kind, w=device.params["w"], l=device.params["l"],
                         ng=device.params.get("ng", "1"))

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

mb1, mb2, mb4 = devices["xmb1"], devices["xmb2"], devices["xmb4"]
unit_w = mb1.um("w") / mb1.fingers
for finger in (mb2, mb4):
    assert abs(finger.um("w") - unit_w) < 1e-6 and finger.um("l") == mb1.um("l"), \
        f"{finger.name} is not a unit finger of xmb1"

dummy = drawing.pcell("nmos", w=f"{unit_w:g}u", l=mb1.params["l"], ng="1")
rbn   = devices["xrbn"]

# ------------------------------------------------------------------------------
# NMOS row: mirror between end dummies, then the vcn diode
# ------------------------------------------------------------------------------

left_dummy, sink2, reference, sink4, right_dummy, diode3, switch_r, switch_n = row(
    [dummy, mos(mb2), mos(mb1), mos(mb4), dummy, mos(devices["xmn3"]),
     mos(devices["xmsr"]), mos(devices["xmsn"])], 0.0, 0.0)
mirror = [sink2, reference, sink4]
vss_y  = -1.0

# Sources on the vss rail
for device in mirror + [diode3, switch_r, switch_n]:
    for strip in device.strips[::2]:
        extend(strip, vss_y)

# Dummies have every terminal on vss, so LVS drops them.
for device in (left_dummy, right_dummy):
    for strip in device.strips:
        extend(strip, vss_y)
    gate = device.gates[0]
    contact_y = vss_y + RAIL / 2 + 0.3
    drawing.box("GatPoly", gate.left, contact_y - 0.15, gate.right, gate.bottom)
    via("GatPoly", "Metal1", gate.center().x, contact_y)
    vertical("Metal1", gate.center().x, vss_y, contact_y)

# Mirror gates on one bar, contacted over the MB1 drain
bar_y = max(gate.top for device in mirror for gate in device.gates)
drawing.box("GatPoly", sink2.gates[0].left, bar_y - 0.1, sink4.gates[-1].right, bar_y + BAR)
iref_x, iref_y = reference.strip_x(1), bar_y + BAR / 2
extend(reference.strips[1], iref_y)
via("GatPoly", "Metal2", iref_x, iref_y)

# MN3 gate contact over its drain
drain3 = diode3.strips[1]
gate3  = diode3.gates[0]
contact3_y = gate3.top + 0.3
drawing.box("GatPoly", gate3.right - 0.4, gate3.top - 0.1, drain3.center().x + 0.15,
            contact3_y + 0.15)
via("GatPoly", "Metal1", drain3.center().x, contact3_y)

# ------------------------------------------------------------------------------
# PMOS row in one n-well: the MP2 and MP3 pair, then M11B and M11C
# ------------------------------------------------------------------------------

channel = bar_y + BAR
vcp_y   = channel + 0.45
vrep_y  = channel + 0.45
vcn_y   = channel + 1.1
pmos_y  = channel + 2.3

mp2, mp3, m11b, m11c, switch_v, switch_p = row(
    [mos(devices[name]) for name in ("xmp2", "xmp3", "xm11b", "xm11c", "xmsv", "xmsp")],
    1.0, pmos_y)
pmos_row = [mp2, mp3, m11b, m11c, switch_v, switch_p]
vdd_y    = max(device.active.top for device in pmos_row) + 0.6 + RAIL / 2

# Gate bars, each contacted under the diode drain that sets it
gate_bar_y = pmos_y - 0.18 - BAR
for first, last, drain in ((mp2, mp3, mp2.strips[1]), (m11b, m11c, m11c.strips[1])):
    right = max(last.gates[-1].right, drain.right + 0.07)
    drawing.box("GatPoly", first.gates[0].left, gate_bar_y, right, gate_bar_y + BAR + 0.05)
    via("GatPoly", "Metal1", drain.center().x, gate_bar_y + BAR / 2)

# Sources on the vdd rail, M11B drain into M11C source
for strip in (mp2.strips[0], mp3.strips[0], m11b.strips[0], switch_v.strips[1],
              switch_p.strips[0]):
    extend(strip, vdd_y)
n11_strip = m11b.strips[1]
drawing.box("Metal1", n11_strip.left, m11c.active.bottom, m11c.strips[0].right,
            m11c.active.top)

# ------------------------------------------------------------------------------
# Channel: vcp and vrep on Metal1, vcn on Metal2
# ------------------------------------------------------------------------------

extend(sink2.strips[1], vcp_y)
extend(mp2.strips[1], vcp_y)
track("Metal1", vcp_y, sink2.strip_x(1), mp2.strip_x(1))

extend(sink4.strips[1], vrep_y)
extend(m11c.strips[1], vrep_y)
track("Metal1", vrep_y, sink4.strip_x(1), m11c.strip_x(1))

extend(mp3.strips[1], vcn_y)
extend(drain3, vcn_y)
via("Metal1", "Metal2", mp3.strip_x(1), vcn_y)
via("Metal1", "Metal2", drain3.center().x, vcn_y)
track("Metal2", vcn_y, mp3.strip_x(1), switch_n.strip_x(1))

# ------------------------------------------------------------------------------
# Power-down switches at the right end of both rows
# ------------------------------------------------------------------------------

# sleep on a poly bar over the NMOS pair, sleep_b on one under the PMOS pair,
# each contacted between its two devices
sleep_x = (switch_r.active.right + switch_n.active.left) / 2
for switch in (switch_r, switch_n):
    gate = switch.gates[0]
    drawing.box("GatPoly", gate.left, gate.top - 0.05, gate.right, bar_y)
drawing.box("GatPoly", switch_r.gates[0].left, bar_y - 0.1, switch_n.gates[0].right, bar_y + BAR)
via("GatPoly", "Metal1", sleep_x, bar_y + BAR / 2)
sleep_y = bar_y + BAR / 2
drawing.box("Metal1", sleep_x - 0.25, sleep_y - 0.15, sleep_x + 0.25, sleep_y + 0.15)

sleep_b_x = (switch_v.active.right + switch_p.active.left) / 2
drawing.box("GatPoly", switch_v.gates[0].left, gate_bar_y, switch_p.gates[0].right,
            gate_bar_y + BAR + 0.05)
via("GatPoly", "Metal1", sleep_b_x, gate_bar_y + BAR / 2)
sleep_b_y = gate_bar_y + BAR / 2
drawing.box("Metal1", sleep_b_x - 0.25, sleep_b_y - 0.15, sleep_b_x + 0.25, sleep_b_y + 0.15)

# iref: along the row on Metal2 to the reference's drain
iref_drain = switch_r.strip_x(1)
drain_y = switch_r.active.center().y
via("Metal1", "Metal2", iref_drain, drain_y)

# vcn: up to its Metal2 track
vcn_drain = switch_n.strip_x(1)
via("Metal1", "Metal2", vcn_drain, drain_y)
vertical("Metal2", vcn_drain, drain_y - WIRE / 2, vcn_y + WIRE / 2)

# vcp: on a Metal2 track under the vdd rail back to its Metal1 track, so the
# channel under the sleep_b contact stays free for the pin's via
vcp_high_y = vdd_y - RAIL / 2 - 0.45
vcp_drop_x = (sink2.strip_x(1) + mp2.strip_x(1)) / 2
extend(switch_p.strips[1], vcp_high_y)
via("Metal1", "Metal2", switch_p.strip_x(1), vcp_high_y)
track("Metal2", vcp_high_y, vcp_drop_x, switch_p.strip_x(1))
vertical("Metal2", vcp_drop_x, vcp_y - WIRE / 2, vcp_high_y)
via("Metal1", "Metal2", vcp_drop_x, vcp_y)

# vrep: joined to the M11C drain inside the row
drawing.box("Metal1", m11c.strips[1].left, switch_v.active.bottom, switch_v.strips[0].right,
            switch_v.active.top)

# ------------------------------------------------------------------------------
# Well, implant and ties
# ------------------------------------------------------------------------------

# One ntap above the pair and one above the switches keep every PMOS within
# the 20 um of LU.a. The deck grows nBuLay 1 um inside a wide well and joins
# the ntap's own to it, so each ntap touches the well's top edge to keep that
# joined part 1 um wide (NBL.a).
ntap = kit.Placed(drawing, drawing.pcell("ntap1", w="1u", l="1u"),
                  (mp2.active.right + mp3.active.left) / 2 - 0.5, vdd_y - 0.5)
switch_ntap = kit.Placed(drawing, drawing.pcell("ntap1", w="1u", l="1u"),
                         sleep_b_x - 0.5, vdd_y - 0.5)
well = ntap.extent + switch_ntap.extent
for device in pmos_row:
    well += device.extent
drawing.box("NWell", well.left, well.bottom, well.right, well.top)
horizontal("Metal1", vdd_y, well.left + 0.3, well.right - 0.3, RAIL)

# The PCells' pSD shapes are closer than pSD.b allows, so a box joins each pair
# of neighbours up to the shorter one's top.
for left, right in zip(pmos_row, pmos_row[1:]):
    drawing.box("pSD", left.active.left - 0.18, pmos_y - 0.3, right.active.right + 0.18,
                min(left.active.top, right.active.top) + 0.3)

ptap = drawing.pcell("ptap1")
ties = [kit.Placed(drawing, ptap, left_dummy.extent.left - 1.2, vss_y - 0.39),
        kit.Placed(drawing, ptap, switch_n.extent.right + 0.42, vss_y - 0.39)]
horizontal("Metal1", vss_y, ties[0].active.left, ties[1].active.right, RAIL)

# ------------------------------------------------------------------------------
# RBN under the rail, iref on Metal2 to its left end
# ------------------------------------------------------------------------------

# Turned to lie along the rail, with its first terminal on the left
resistor = drawing.pcell("rhigh", w=rbn.params["w"], l=rbn.params["l"], b="0")
span  = resistor.dbbox()
turn  = db.DCplxTrans(1.0, 270, False, -span.bottom, vss_y - RAIL / 2 - 0.6 + span.left)
drawing.place(resistor, turn.disp.x, turn.disp.y, rotation=270)
iref_pad, vbn_pad = sorted((turn * box for box in kit.boxes(drawing, resistor, "Metal1")),
                           key=lambda box: box.left)

via("Metal1", "Metal2", iref_pad.center().x, iref_pad.center().y)
vertical("Metal2", iref_x, iref_pad.center().y - WIRE / 2, iref_y)
track("Metal2", iref_pad.center().y, iref_pad.center().x, iref_x)
track("Metal2", drain_y, iref_x, iref_drain)

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

drawing.label("Metal1", well.left + 1.0, vdd_y, "vdd")
drawing.label("Metal1", left_dummy.extent.left + 0.5, vss_y, "vss")
drawing.label("Metal1", iref_pad.center().x, iref_pad.center().y, "iref")
drawing.label("Metal1", vbn_pad.center().x, vbn_pad.center().y, "vbn")
drawing.label("Metal2", (mp3.strip_x(1) + drain3.center().x) / 2, vcn_y, "vcn")
drawing.label("Metal1", (sink2.strip_x(1) + mp2.strip_x(1)) / 2, vcp_y, "vcp")
drawing.label("Metal1", (sink4.strip_x(1) + m11c.strip_x(1)) / 2, vrep_y, "vrep")
drawing.label("Metal1", sleep_x, sleep_y, "sleep")
drawing.label("Metal1", sleep_b_x, sleep_b_y, "sleep_b")
drawing.label("Metal1", (n11_strip.right + m11c.strips[0].left) / 2,
              m11c.active.center().y, "n11", port=False)

drawing.write(gds)
