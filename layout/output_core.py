# output_core layout
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "output_core.gds")
PNG = os.path.join(ROOT, "doc", "output_core_layout.png")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2),
       "Metal5": (67, 2), "TopMetal1": (126, 2)}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("output_core")


def layer(name):
    return layout.layer(*LAYERS[name])


def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x0, y0, x1, y1):
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(layer(name)).insert(box)
    return box


def box_rect(name, box, grow=0.0):
    return rect(name, box.left - grow, box.bottom - grow, box.right + grow, box.top + grow)


def vias(name, x0, y0, x1, y1):
    # fill a box with vias, inset by the metals' enclosure
    size, pitch, inset = (0.42, 1.0, 0.42) if name == "TopVia1" else (0.19, 0.48, 0.1)
    x0, x1 = min(x0, x1) + inset, max(x0, x1) - inset
    y0, y1 = min(y0, y1) + inset, max(y0, y1) - inset
    columns = max(1, int((x1 - x0 - size) / pitch) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch) + 1)
    left = snap((x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2)
    bottom = snap((y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            rect(name, x, y, x + size, y + size)


def stack(x0, y0, x1, y1, low, high):
    # stack metals and vias over one box
    first, last = METALS.index(low), METALS.index(high)
    for index in range(first, last + 1):
        rect(METALS[index], x0, y0, x1, y1)
    for index in range(first, last):
        vias(VIAS[index], x0, y0, x1, y1)


def label(text, name, x0, y0, x1, y1):
    # label a port on its metal
    rect(name, x0, y0, x1, y1)
    pin = layout.layer(*PIN[name])
    top.shapes(pin).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))
    top.shapes(pin).insert(db.DText(text, db.DTrans(snap((x0 + x1) / 2), snap((y0 + y1) / 2))))


def name(text, metal, x, y):
    # name an inner net for probes, without a port
    top.shapes(layout.layer(LAYERS[metal][0], 25)).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


def place(pcell, x, y, rotation=0, **parameters):
    cell = layout.create_cell(pcell, "SG13_dev", parameters)
    if cell is None:
        sys.exit(f"layout: no PCell {pcell}")
    trans = db.DTrans(rotation, False, snap(x), snap(y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def pins(device):
    # list a resistor's Metal1 pins, low end first
    cell, trans = device
    boxes = [trans * db.DBox(shape.box).transformed(db.DCplxTrans(layout.dbu))
             for shape in cell.shapes(layout.layer(8, 2)).each()]
    return sorted(boxes, key=lambda box: (box.left + box.bottom))


def npn(x, y, nx):
    # turn the npn13G2 so its base faces the input
    device = place("npn13G2", x, y, 3, Nx=nx)
    span = 1.85 * (nx - 1)
    trans = device[1]
    base = trans * db.DBox(-0.975, -1.26, span + 0.975, -1.02)
    emitter = trans * db.DBox(-0.925, -0.785, span + 0.925, 0.77)
    collector = trans * db.DBox(-0.925, 1.02 if nx > 1 else 1.01, span + 0.925, 1.46 if nx > 1 else 1.25)
    return base, emitter, collector


def mos(pcell, x, y, width, length, fingers, thick=False):
    # place a MOS, gates strapped above, sources below
    finger = width / fingers
    place(pcell, x, y, 0, w=f"{width:g}u", l=f"{length:g}u", ng=str(fingers))
    pitch = 0.38 + length
    strips = [x + 0.07 + pitch * index for index in range(fingers + 1)]
    gates = [x + 0.34 + pitch * index for index in range(fingers)]
    top_edge = y + finger

    # strap the gates above the channel
    poly_left, poly_right = gates[0] - 0.09, gates[-1] + length + 0.09
    rect("GatPoly", poly_left, top_edge + 0.1, poly_right, top_edge + 0.52)
    for gate in gates:
        centre = gate + length / 2
        rect("Cont", centre - 0.08, top_edge + 0.23, centre + 0.08, top_edge + 0.39)
    gate_bar = rect("Metal1", poly_left, top_edge + 0.2, poly_right, top_edge + 0.45)
    if thick:
        rect("ThickGateOx", x - 0.27, y - 0.52, strips[-1] + 0.43, top_edge + 0.9)

    # tie the even strips below the channel
    for strip in strips[0::2]:
        rect("Metal1", strip, y - 0.7, strip + 0.16, y)
    source_bar = rect("Metal1", strips[0], y - 1.0, strips[-1] + 0.16 if fingers % 2 == 0 else strips[-2] + 0.16, y - 0.7)

    # take the odd strips up on Metal2
    for strip in strips[1::2]:
        centre = strip + 0.08
        rect("Metal1", centre - 0.145, y, centre + 0.145, top_edge)
        rect("Metal2", centre - 0.145, y, centre + 0.145, top_edge + 1.2)
        vias("Via1", centre - 0.2, y, centre + 0.2, top_edge)
    drain_bar = rect("Metal2", strips[1] - 0.065, top_edge + 0.7, strips[-1] + 0.225 if fingers % 2 == 1 else strips[-2] + 0.225, top_edge + 1.2)
    return gate_bar, source_bar, drain_bar


def mim(x, y, size):
    # place a cap_cmim and return its plates
    cell, trans = place("cmim", x, y, 0, w=f"{size:g}u", l=f"{size:g}u")
    plate = [shape.dbox for shape in cell.shapes(layer("TopMetal1")).each()][0]
    return db.DBox(x - 0.6, y - 0.6, x + size + 0.6, y + size + 0.6), trans * plate


def resistor(pcell, x, y, width, length, rotation=0):
    parameters = {"w": f"{width:g}u", "l": f"{length:g}u", "ps": "0.18u"}
    if pcell != "rsil":
        parameters["b"] = 0
    return pins(place(pcell, x, y, rotation, **parameters))


def tap(x, y):
    # place a substrate tie
    place("ptap1", x, y, 0, w="1u", l="1u")
    return db.DBox(x + 0.08, y + 0.03, x + 0.92, y + 0.97)


# set the outline: RF line along the north edge, bias to the south
WEST, EAST, NORTH = -11.6, 88.1, 14.2

# place the input DC block and base stack
label("IN", "TopMetal1", WEST, -2.0, 6.0, 2.0)
mim(3.0, -10.0, 20.0)
rect("Metal5", 23.0, -5.6, 25.2, 5.6)
stack(24.0, -5.6, 25.2, 5.6, "Metal1", "Metal5")

# place the output cascode
q1_base, q1_emitter, q1_collector = npn(27.0, 4.625, 6)
q2_base, q2_emitter, q2_collector = npn(34.5, 4.625, 6)
rect("Metal1", 24.0, q1_base.bottom, q1_base.right, q1_base.top)

# join xq1's collector to xq2's emitter on Metal2
# Over xq2 the sheet narrows to a bridge, because Metal2 over its collector couples mid to COL
# and lets the cold state leak past the off cascode.
rect("Metal2", q1_collector.left, q1_emitter.bottom, 31.2, q1_emitter.top)
rect("Metal2", 31.2, -1.5, q2_emitter.left + 0.3, 1.5)
vias("Via1", q1_collector.left, q1_emitter.bottom + 0.2, q1_collector.right, q1_emitter.top - 0.2)

# take the collector up to TopMetal1 and the north edge
# The climb stands 0.6 um east of the collector strip and spans only the middle 5.5 um of it,
# widened to the load capacitor below TopVia1. Drawn beside the whole strip, its upper metals
# and the COL column coupled 0.4 fF more to xq2's emitter (mid).
rect("Metal1", q2_collector.left, q2_collector.bottom, 38.3, q2_collector.top)
stack(36.6, -2.75, 39.1, 2.75, "Metal1", "Metal5")
stack(36.6, -2.75, 38.3, 2.75, "Metal5", "TopMetal1")
label("COL", "TopMetal1", 36.6, 0.0, 38.3, NORTH)

# shield xq2's emitter from its collector with VSS
# The PCell's emitter sheet on Metal2 ends 0.25 um from its collector strip on Metal1, the main
# path of the off state past the cascode. A Metal2 strip over the collector strip and a Metal3
# sheet over the emitter, both on VSS, take that coupling from 1.6 fF to 0.9 fF.
rect("Metal2", 35.5, q2_collector.bottom, 36.0, 13.8)
rect("Metal3", 33.6, q2_collector.bottom, 36.0, q2_collector.top)
vias("Via2", 35.5, q2_collector.bottom, 36.0, q2_collector.top)
rect("Metal2", q1_emitter.left, 13.3, 36.0, 13.8)
rect("Metal2", q1_emitter.left, 12.6, q1_emitter.right, 13.8)

# join the load and DC block top plates
mim(40.0, -8.0, 16.0)
mim(58.0, -10.0, 20.0)
rect("TopMetal1", 36.6, -0.85, 62.0, 0.85)

# place the load resistor under its cap
rect("Metal5", 47.0, -10.6, 49.0, -8.0)
stack(47.0, -10.6, 49.0, -9.2, "Metal1", "Metal5")
load_vss, load_plate = resistor("rppd", 45.25, -12.0, 5.5, 1.0)
rect("Metal1", 47.0, load_plate.bottom, 49.0, -9.2)
stack(load_vss.left, -14.0, load_vss.right, load_vss.top, "Metal1", "Metal3")
rect("Metal3", 46.0, -23.5, 48.0, -14.0)

# place the attenuator's series leg in line
# The straps carry the current along the 28 um ends on Metal1 and Metal2 only, and the
# ports climb higher only where they must, which keeps the capacitance of att and OUT down.
series_att, series_out = resistor("rppd", 81.83, -14.0, 28.0, 1.0, rotation=1)
for end in (series_att, series_out):
    rect("Metal2", end.left, end.bottom, end.right, end.top)
    vias("Via1", end.left - 0.05, end.bottom, end.right + 0.05, end.top)
rect("Metal5", 78.0, -3.0, series_att.right, 3.0)
stack(series_att.left, -3.0, series_att.right, 3.0, "Metal2", "Metal5")
name("att", "Metal2", series_att.center().x, 5.0)
rect("Metal2", series_out.left, -0.85, 84.1, 0.85)
stack(82.4, -0.85, 84.1, 0.85, "Metal2", "TopMetal1")
label("OUT", "TopMetal1", 82.4, -0.85, EAST, 0.85)

# mirror the shunt legs about the series leg
for x, end in ((79.7, series_att), (81.96, series_out)):
    leg_vss, leg_top = resistor("rppd", x, -17.3, 1.0, 1.43)
    rect("Metal1", end.left, leg_top.bottom, end.right, end.bottom + 0.1)
    rect("Metal1", leg_vss.left, -19.0, leg_vss.right, leg_vss.top)
rect("Metal1", 79.5, -19.0, 83.2, -18.3)
stack(80.5, -23.5, 82.0, -18.3, "Metal1", "Metal3")

# place the mid hold divider north of the cascode
mid_vss, mid_low = resistor("rhigh", 30.6, 11.0, 1.0, 7.58, rotation=1)
mid_high, mid_cbase = resistor("rhigh", 35.7, 11.0, 1.0, 3.49, rotation=1)
rect("Metal2", 30.8, q1_emitter.top, 31.8, 11.7)
rect("Metal1", mid_low.left, 11.3, mid_high.right, 11.7)
vias("Via1", 30.8, 11.3, 31.8, 11.7)
rect("Metal1", q2_base.left - 0.14, q2_base.top - 0.3, q2_base.right + 0.12, 9.5)
rect("Metal1", q2_base.left - 0.14, 9.0, mid_cbase.right, 9.5)
rect("Metal1", mid_cbase.left - 0.25, 9.0, mid_cbase.right, mid_cbase.top)
rect("Metal1", mid_vss.left, mid_vss.bottom, mid_vss.right, 13.0)
rect("Metal1", mid_vss.left, 12.6, q1_emitter.right, 13.0)
rect("Metal2", q1_emitter.left, q1_emitter.top, q1_emitter.right, 13.0)
vias("Via1", q1_emitter.left + 0.1, 12.6, q1_emitter.right - 0.1, 13.0)

# place the mirror reference beside xq1
qref_base, qref_emitter, qref_collector = npn(27.0, -12.0, 1)
rect("Metal2", q1_emitter.left, -23.5, q1_emitter.right, q1_emitter.bottom)
vias("Via2", q1_emitter.left, -23.5, q1_emitter.right, -22.5)
rect("Metal3", 0.8, -23.5, EAST, -22.5)
label("VSS", "Metal3", 0.8, -23.5, 4.0, -22.5)

# wire ref, the base feed and the base-current resistor
rect("Metal1", 28.0, -17.48, 28.6, -10.0)
rb_ref, rb_base = resistor("rppd", 22.0, -10.0, 1.0, 3.6)
rect("Metal1", rb_base.left, rb_base.bottom, 25.2, -5.4)
stack(rb_ref.left, -10.6, rb_ref.right, rb_ref.top, "Metal1", "Metal3")
rect("Metal3", rb_ref.left, -10.6, 28.6, -10.0)
stack(28.0, -10.6, 28.6, -10.0, "Metal1", "Metal3")
rbref_refb, rbref_ref = resistor("rppd", 28.0, -17.5, 1.0, 18.0, rotation=1)
vias("Via1", rbref_refb.left, rbref_refb.bottom, rbref_refb.right, rbref_refb.top)
rect("Metal2", rbref_refb.left - 0.1, rbref_refb.bottom, rbref_refb.right + 0.1, -15.1)
rect("Metal2", rbref_refb.left - 0.1, -15.6, 25.98, -15.1)
rect("Metal1", 25.5, -15.6, qref_base.right, qref_base.bottom + 0.2)
vias("Via1", 25.5, -15.6, 25.98, -15.1)

# place the reference switch
sref_gate, sref_source, sref_drain = mos("nmos", 31.5, -19.5, 20.0, 0.13, 4)
rect("Metal2", 28.0, sref_drain.bottom, sref_drain.right, sref_drain.top)
vias("Via1", 28.0, sref_drain.bottom, 28.6, sref_drain.top)
rect("Metal1", 30.7, sref_gate.bottom, sref_gate.left, sref_gate.top)
rect("Metal1", 30.7, -14.8, 31.25, sref_gate.top)
vias("Via1", 30.7, -14.8, 31.25, -14.3)
rect("Metal2", 30.7, -40.3, 31.25, -14.3)
stack(32.0, -23.5, sref_source.right, sref_source.top, "Metal1", "Metal3")

# take the cascode base down to the cold-state divider
rect("Metal1", q2_base.left, -9.5, q2_base.right, q2_base.bottom + 0.3)
rect("Metal1", q2_base.left, -9.5, 36.0, -9.0)
rect("Metal1", 35.5, -22.4, 36.0, -9.0)
rlow_switch, rlow_base = resistor("rppd", 34.5, -34.0, 4.0, 11.6)
scb_gate, scb_source, scb_drain = mos("nmosHV", 34.0, -47.0, 60.0, 0.45, 6, thick=True)
rect("Metal2", scb_drain.left, scb_drain.bottom, scb_drain.right, rlow_switch.top)
vias("Via1", scb_drain.left, rlow_switch.bottom, scb_drain.right, rlow_switch.top)
rect("Metal1", 30.7, scb_gate.bottom, scb_gate.left, scb_gate.top)
rect("Metal1", 30.7, -37.1, 31.25, scb_gate.top)
vias("Via1", 30.7, -37.1, 31.25, scb_gate.top)
stack(scb_source.left, -50.5, scb_source.right, scb_source.top, "Metal1", "Metal3")

# feed IB into ref from the west edge
rin_ib, rin_ref = resistor("rppd", 27.0, -37.0, 3.0, 3.55)
rect("Metal2", 28.0, rin_ref.bottom - 0.05, 28.6, -16.45)
vias("Via1", 28.0, rin_ref.bottom, 28.6, rin_ref.top)
vias("Via1", 28.0, -17.48, 28.6, -16.6)
stack(rin_ib.left + 0.1, -38.0, rin_ib.right - 0.1, rin_ib.top, "Metal1", "Metal4")
label("IB", "Metal4", WEST, -38.0, rin_ib.right - 0.1, -37.5)

# run the southern VSS buses
rect("Metal3", -4.0, -50.5, 41.4, -49.5)
rect("Metal3", 0.8, -77.0, 2.2, -22.5)

# place the EN inverter with its well tap
inv_n_gate, inv_n_source, inv_n_drain = mos("nmos", 22.0, -47.0, 1.0, 0.13, 1)
inv_p_gate, inv_p_source, inv_p_drain = mos("pmos", 22.0, -43.0, 2.0, 0.13, 1)
place("ntap1", 20.0, -43.2, 0, w="1u", l="1u")
rect("NWell", 19.7, -43.45, 23.12, -40.69)
rect("Metal1", 20.08, -44.0, inv_p_source.right, -43.7)
rect("Metal1", 20.08, -44.0, 20.92, -42.23)
vias("Via1", 20.1, -44.0, 20.9, -43.4)
label("VDD", "Metal2", WEST, -44.0, 20.9, -43.4)
rect("Metal2", inv_n_drain.left, inv_n_drain.bottom, inv_n_drain.right, inv_p_drain.top)
rect("Metal2", 3.9, -40.3, 31.25, -39.8)
rect("Metal1", inv_n_gate.left, inv_n_gate.bottom, 23.8, inv_n_gate.top)
rect("Metal1", inv_p_gate.left, inv_p_gate.bottom, 23.8, inv_p_gate.top)
rect("Metal1", 23.2, -51.0, 23.8, inv_p_gate.top)
stack(21.8, -50.5, 22.8, inv_n_source.top, "Metal1", "Metal3")

# place the enb pull-down
rpd_vss, rpd_enb = resistor("rhigh", 4.0, -60.0, 0.5, 30.0)
rect("Metal1", 1.0, -61.0, rpd_vss.right, rpd_vss.top)
stack(1.0, -61.0, rpd_vss.right, rpd_vss.bottom, "Metal1", "Metal3")
rect("Metal2", 3.9, -40.3, 4.6, rpd_enb.top)
vias("Via1", rpd_enb.left, rpd_enb.bottom, rpd_enb.right, rpd_enb.top)

# place the EN filter at the west edge
_, cfilter_top = mim(-8.0, -62.0, 10.0)
stack(21.2, -55.0, 23.5, -51.0, "Metal1", "TopMetal1")
rect("TopMetal1", cfilter_top.right - 2.0, -55.0, 23.5, -53.0)
rect("Metal5", -4.0, -52.0, -2.0, -49.5)
stack(-4.0, -51.2, -2.0, -49.5, "Metal3", "Metal5")
rfilter_en, rfilter_node = resistor("rhigh", -10.0, -72.0, 0.5, 6.7)
stack(-10.6, -66.6, -8.4, rfilter_node.top, "Metal1", "TopMetal1")
rect("TopMetal1", -10.6, -66.6, cfilter_top.left + 2.0, -60.0)
label("EN", "Metal1", WEST, rfilter_en.bottom, rfilter_en.right, rfilter_en.top)

# place the cascode base network
rect("Metal1", 35.5, rlow_base.bottom, 41.0, rlow_base.top)
rect("Metal1", 40.5, -25.0, 41.0, rlow_base.top)
vias("Via1", 40.5, -25.0, 41.0, -24.5)
rect("Metal2", 40.5, -25.0, 60.6, -24.5)
_, cbot_top = mim(44.0, -30.5, 3.6)
stack(41.0, -30.0, 42.9, -26.5, "Metal2", "TopMetal1")
rect("Metal2", 41.0, -26.5, 42.9, -24.5)
rect("TopMetal1", 41.0, -30.0, cbot_top.center().x, -28.0)
rect("Metal5", 45.0, -26.9, 47.0, -22.5)
stack(45.0, -24.0, 47.0, -22.5, "Metal3", "Metal5")
rbot_base, rbot_vss = resistor("rppd", 87.5, -33.0, 2.0, 33.1, rotation=1)
rect("Metal2", rbot_base.left - 0.1, rbot_base.bottom, rbot_base.right + 0.1, -24.5)
vias("Via1", rbot_base.left, rbot_base.bottom, rbot_base.right, rbot_base.top)
rect("Metal1", rbot_vss.left, rbot_vss.bottom, EAST, rbot_vss.top)
stack(rbot_vss.left, rbot_vss.bottom, EAST, -22.5, "Metal1", "Metal3")
rtop_vcc, rtop_base = resistor("rppd", 44.0, -45.0, 4.0, 7.43)
rect("Metal2", 45.5, rtop_base.bottom, 46.5, -24.5)
vias("Via1", 45.5, rtop_base.bottom - 0.05, 46.5, rtop_base.top + 0.05)

# decouple the cascode base to FEED
rdamp_node, rdamp_base = resistor("rsil", 66.0, -55.5, 8.0, 1.0)
rect("Metal2", 60.0, rdamp_base.bottom, 60.6, -24.5)
rect("Metal2", 60.0, rdamp_base.bottom, 67.0, rdamp_base.top)
vias("Via1", 66.02, rdamp_base.bottom - 0.05, 67.0, rdamp_base.top + 0.05)
_, ccb_top = mim(66.0, -76.0, 18.2)
rect("Metal1", 62.0, rdamp_node.bottom, 67.0, rdamp_node.top)
stack(62.0, -57.0, 64.0, -55.3, "Metal1", "TopMetal1")
rect("TopMetal1", 62.0, -59.0, ccb_top.left + 2.0, -55.3)

# decouple FEED and take it to the east edge
_, cfeed_top = mim(35.5, -132.0, 52.0)
rect("Metal5", 62.0, -78.0, 66.0, -74.0)
stack(62.0, -78.0, 64.0, -74.0, "Metal5", "TopMetal1")
rect("TopMetal1", 62.0, cfeed_top.top - 1.5, 64.0, -74.0)
label("FEED", "TopMetal1", cfeed_top.right - 2.0, -106.0, EAST, -104.0)
rect("Metal5", 40.0, -79.5, 41.4, -77.0)
stack(40.0, -78.3, 41.4, -77.0, "Metal3", "Metal5")
rect("Metal3", 40.0, -78.3, 41.4, -49.5)

# place the feed resistor and VCC
rfeed_feed, rfeed_vcc = resistor("rsil", 44.0, -70.0, 10.0, 7.0)
rect("Metal1", rfeed_feed.left, -78.0, rfeed_feed.right, rfeed_feed.top)
stack(45.0, -78.0, 53.0, -71.0, "Metal1", "TopMetal1")
rect("TopMetal1", 45.0, cfeed_top.top - 1.5, 53.0, -71.0)
stack(rtop_vcc.left, -45.6, rtop_vcc.right, rtop_vcc.top, "Metal1", "Metal3")
stack(rfeed_vcc.left, rfeed_vcc.bottom, 46.0, -62.4, "Metal1", "Metal3")
rect("Metal3", 44.5, -62.9, 45.5, -45.13)
label("VCC", "Metal3", 44.5, -53.0, EAST, -52.0)

# decouple ref under the bias
_, cref_top = mim(-11.0, -122.0, 45.0)
stack(28.0, -26.6, 28.6, -26.0, "Metal2", "Metal4")
rect("Metal4", 28.0, -26.6, 33.6, -26.0)
rect("Metal4", 33.0, -77.9, 33.6, -26.0)
rect("Metal4", 33.0, -77.9, 36.8, -75.6)
stack(35.0, -77.9, 36.8, -75.6, "Metal4", "TopMetal1")
rect("TopMetal1", cref_top.right - 2.0, -77.9, 36.8, -75.6)
rect("Metal5", 0.8, -77.0, 2.2, -75.0)
stack(0.8, -76.3, 2.2, -75.0, "Metal3", "Metal5")

# tie the substrate to the VSS buses
for x, y in ((12.0, -23.5), (52.0, -23.5), (70.0, -23.5), (12.0, -50.5)):
    tie = tap(x, y)
    stack(tie.left, tie.bottom, tie.right, tie.top, "Metal1", "Metal3")
tie = tap(26.5, 8.5)
stack(tie.left, tie.bottom, tie.right, tie.top, "Metal1", "Metal2")

# write the GDS
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print(f"layout: wrote {GDS}")

# render a small picture for the notes
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(GDS, False)
lyp = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 900, 900)
print(f"layout: wrote {PNG}")
