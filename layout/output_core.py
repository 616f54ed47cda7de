# output_core layout
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "output_core.gds")
PNG = os.path.join(ROOT, "doc", "output_core_layout.png")

# device sizes, as in the schematic
# Capacitors are cap_cmim (width, length), resistors (PCell, width, length), HBTs their emitter
# count and MOS (width, length, fingers). A group of equal instances shares one entry.
SIZES = {
    "xcin": (20.0, 20.0),
    "xcload": (16.0, 16.0),
    "xcout": (20.0, 20.0),
    "xccs": (28.0, 28.0),
    "xccd": (28.0, 28.0),
    "xcsb": (28.0, 28.0),
    "xcdb": (28.0, 28.0),
    "xcrep": (10.0, 10.0),
    "xcref": (45.0, 45.0),
    "xcfeed": (52.0, 52.0),
    "xcfilter": (10.0, 10.0),
    "xrhold": ("rhigh", 0.5, 4.4),
    "xrholdlow": ("rhigh", 0.5, 3.7),
    "xrin": ("rppd", 3.0, 3.55),
    "xrb": ("rppd", 1.0, 3.6),
    "xrbref": ("rppd", 1.0, 18.0),
    "xres": ("rppd", 1.0, 1.0),
    "xred": ("rppd", 1.0, 1.0),
    "xrrep": ("rppd", 1.0, 2.1),
    "xrcs": ("rsil", 16.0, 1.0),
    "xrcd": ("rsil", 16.0, 1.0),
    "xrsb": ("rsil", 1.0, 4.6),
    "xrdb": ("rsil", 1.0, 4.6),
    "xrfilter": ("rhigh", 0.5, 6.7),
    "xrpd": ("rhigh", 0.5, 30.0),
    "xrload": ("rppd", 5.5, 1.0),
    "xrfeed": ("rsil", 10.0, 7.0),
    "xrshunt": ("rppd", 1.0, 2.9),
    "xrseries": ("rppd", 50.0, 1.0),
    "xq1": 6,
    "xqref": 1,
    "xqs": 2,
    "xqd": 2,
    "xrs": 2,
    "xrd": 2,
    "xqrep": 2,
    "xsref": (20.0, 0.13, 4),
    "xinvn": (1.0, 0.13, 1),
    "xinvp": (2.0, 0.13, 1),
}
SIGNAL_COUNT = 6
DUMP_COUNT = 5

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0),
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


def place(pcell, x, y, rotation=0, mirror=False, **parameters):
    cell = layout.create_cell(pcell, "SG13_dev", parameters)
    if cell is None:
        sys.exit(f"layout: no PCell {pcell}")
    trans = db.DTrans(rotation, mirror, snap(x), snap(y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def pins(device):
    # list a resistor's Metal1 pins, low end first
    cell, trans = device
    boxes = [trans * db.DBox(shape.box).transformed(db.DCplxTrans(layout.dbu))
             for shape in cell.shapes(layout.layer(8, 2)).each()]
    return sorted(boxes, key=lambda box: (box.left + box.bottom))


class Npn:
    # terminal strips of a placed npn13G2: base and collector on Metal1, emitter sheet on Metal2
    def __init__(self, base, emitter, collector):
        self.base, self.emitter, self.collector = base, emitter, collector


def npn(x, y, nx, rotation=3, mirror=False):
    # place an npn13G2; turned (rotation 3) its base faces west and its collector east
    device = place("npn13G2", x, y, rotation, mirror, Nx=nx)
    span = 1.85 * (nx - 1)
    trans = device[1]
    base = trans * db.DBox(-0.975, -1.26, span + 0.975, -1.02)
    emitter = trans * db.DBox(-0.925, -0.785, span + 0.925, 0.77)
    collector = trans * db.DBox(-0.925, 1.02 if nx > 1 else 1.01, span + 0.925, 1.46 if nx > 1 else 1.25)
    return Npn(base, emitter, collector)


def mos(pcell, x, y, width, length, fingers):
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


def mim(device, x, y):
    # place a cap_cmim and return its outline and top plate
    width, length = SIZES[device]
    cell, trans = place("cmim", x, y, 0, w=f"{width:g}u", l=f"{length:g}u")
    plate = [shape.dbox for shape in cell.shapes(layer("TopMetal1")).each()][0]
    return db.DBox(x - 0.6, y - 0.6, x + width + 0.6, y + length + 0.6), trans * plate


def resistor(device, x, y, rotation=0):
    pcell, width, length = SIZES[device]
    parameters = {"w": f"{width:g}u", "l": f"{length:g}u", "ps": "0.18u"}
    if pcell != "rsil":
        parameters["b"] = 0
    return pins(place(pcell, x, y, rotation, **parameters))


def tap(x, y):
    # place a substrate tie
    place("ptap1", x, y, 0, w="1u", l="1u")
    return db.DBox(x + 0.08, y + 0.03, x + 0.92, y + 0.97)


# set the rows: the tail runs east at y = 0 between the signal row above and the dump row below,
# and COL leaves the signal row along the north side
WEST = -11.6
PITCH = 6.21
COLUMN = 34.5
SIGNAL_Y, SIGNAL_REPLICA_Y = 6.275, 14.725
DUMP_Y, DUMP_REPLICA_Y = -6.275, -14.725
REPLICA_RESISTOR_Y = 19.05
columns = [COLUMN + PITCH * index for index in range(SIGNAL_COUNT)]

# place the input DC block and base stack
_, cin_top = mim("xcin", 23.0 - SIZES["xcin"][0], -SIZES["xcin"][1] / 2)
label("IN", "TopMetal1", WEST, -2.0, cin_top.left + 3.0, 2.0)
rect("Metal5", 23.0, -5.6, 25.2, 5.6)
stack(24.0, -5.6, 25.2, 5.6, "Metal1", "Metal5")

# place the common-emitter device and take its collector onto the tail
q1 = npn(27.0, 4.625, SIZES["xq1"])
rect("Metal1", 24.0, q1.base.bottom, q1.base.right, q1.base.top)
rect("Metal2", q1.collector.left, q1.emitter.bottom, q1.collector.right + 0.34, q1.emitter.top)
vias("Via1", q1.collector.left, q1.emitter.bottom + 0.2, q1.collector.right, q1.emitter.top - 0.2)
tail_east = columns[-1] + 1.45
rect("Metal2", q1.collector.left, -1.2, tail_east, 1.2)
stack(q1.collector.right + 0.4, -1.2, tail_east, 1.2, "Metal2", "Metal3")
name("tail", "Metal2", q1.collector.right + 1.0, 0.0)

# place the signal cascodes, each with its replica north of it
# Each cascode reaches the tail from its south end, so the tail never runs beside a collector.
# The collector climbs from its north end to the COL line on TopMetal1, and the base strip
# continues north on Metal1 to the replica, whose collector and base are joined at its south end.
signal_resistors = []
for x in columns:
    cascode = npn(x, SIGNAL_Y, SIZES["xqs"])
    replica = npn(x, SIGNAL_REPLICA_Y, SIZES["xrs"])
    rect("Metal2", cascode.emitter.left, 1.2, cascode.emitter.right, cascode.emitter.bottom)
    rect("Metal1", cascode.base.left, 2.6, cascode.base.right, cascode.base.bottom)
    rect("Metal1", cascode.collector.left, cascode.collector.top, cascode.collector.right, 8.95)
    stack(x + 1.0, 8.05, x + 1.9, 8.95, "Metal1", "Metal5")
    vias("TopVia1", x + 1.0, 8.05, x + 1.9, 8.95)
    rect("Metal1", cascode.base.left, cascode.base.top, cascode.base.right, replica.base.bottom)
    rect("Metal1", replica.base.left, replica.base.bottom - 0.55, replica.collector.right, replica.collector.bottom + 0.2)
    resistor_es, resistor_rep = resistor("xres", x - 0.5, REPLICA_RESISTOR_Y)
    rect("Metal2", replica.emitter.left, replica.emitter.top, replica.emitter.right, resistor_es.top)
    vias("Via1", resistor_es.left, resistor_es.bottom, resistor_es.right, resistor_es.top)
    signal_resistors.append(resistor_rep)

# join the signal bases along the tail
rect("Metal1", columns[0] - 1.26, 2.6, columns[-1] + 3.2, 3.0)

# place the dump cascodes, mirrored about the tail, each with its replica south of it
# The collectors climb only to Metal4, because the signal base capacitor covers this row.
dump_resistors = []
for x in columns[:DUMP_COUNT]:
    cascode = npn(x, DUMP_Y, SIZES["xqd"], 1, True)
    replica = npn(x, DUMP_REPLICA_Y, SIZES["xrd"], 1, True)
    rect("Metal2", cascode.emitter.left, cascode.emitter.top, cascode.emitter.right, -1.2)
    rect("Metal1", cascode.base.left, cascode.base.top, cascode.base.right, -2.6)
    rect("Metal1", cascode.collector.left, -7.65, cascode.collector.right, cascode.collector.bottom)
    stack(x + 0.9, -9.35, x + 2.6, -7.65, "Metal1", "Metal4")
    rect("Metal1", cascode.base.left, replica.base.top, cascode.base.right, cascode.base.bottom)
    rect("Metal1", replica.base.left, replica.collector.top - 0.2, replica.collector.right, replica.base.top + 0.55)
    resistor_rep, resistor_es = resistor("xred", x - 0.5, -REPLICA_RESISTOR_Y - SIZES["xred"][2])
    rect("Metal2", replica.emitter.left, resistor_es.bottom, replica.emitter.right, replica.emitter.bottom)
    vias("Via1", resistor_es.left, resistor_es.bottom, resistor_es.right, resistor_es.top)
    dump_resistors.append(resistor_rep)

# join the dump bases along the tail and the dump collectors on FEED
rect("Metal1", columns[0] - 1.26, -3.0, 63.0, -2.6)
rect("Metal4", columns[0] + 0.9, -9.35, tail_east, -7.65)

# join the COL climbs on TopMetal1
rect("TopMetal1", columns[0] + 0.7, 7.65, columns[-1] + 7.0, 9.35)

# join the replica emitter resistors on both rep lines
north_rep = rect("Metal1", 30.13, signal_resistors[0].bottom, signal_resistors[-1].right, signal_resistors[0].top)
south_rep = rect("Metal1", 30.13, dump_resistors[0].bottom, dump_resistors[-1].right, dump_resistors[0].top)
for line in (north_rep, south_rep):
    stack(30.6, line.bottom, 31.3, line.top, "Metal1", "Metal4")
rect("Metal4", 30.7, south_rep.bottom, 31.2, north_rep.top)
name("rep", "Metal1", columns[0], north_rep.center().y)

# hold the tail from FEED in the free dump slot
hold_feed, hold_tail = resistor("xrhold", 64.4, -2.0 - SIZES["xrhold"][2] - 0.41)
holdlow_vss, holdlow_tail = resistor("xrholdlow", 66.4, -2.0 - SIZES["xrholdlow"][2] - 0.41)
for pin in (hold_tail, holdlow_tail):
    rect("Metal2", pin.left, pin.bottom, pin.right, -1.0)
    vias("Via1", pin.left, pin.bottom, pin.right, pin.top)
rect("Metal1", hold_feed.left, -9.35, hold_feed.right, hold_feed.top)
stack(hold_feed.left - 0.1, -9.35, hold_feed.right + 0.5, -7.65, "Metal1", "Metal4")
stack(holdlow_vss.left, holdlow_vss.bottom - 0.6, holdlow_vss.right + 0.12, holdlow_vss.top, "Metal1", "Metal3")
rect("Metal3", holdlow_vss.left, -23.5, holdlow_vss.right + 0.12, holdlow_vss.bottom)

# decouple the signal bases over the dump rows
# TopVia1 cannot land inside the capacitor's Metal5 plate, so each tap climbs just north of it
# beside a signal collector and bridges south on TopMetal1.
ccs_outline, ccs_top = mim("xccs", 60.0 - SIZES["xccs"][0], 3.0 - SIZES["xccs"][1])
for x in columns:
    if x + 4.2 > ccs_top.right:
        continue
    rect("Metal1", x + 2.55, 2.6, x + 3.85, 3.9)
    stack(x + 2.55, ccs_outline.top + 0.3, x + 3.85, ccs_outline.top + 1.6, "Metal1", "Metal5")
    rect("TopMetal1", x + 2.55, ccs_top.top - 1.0, x + 4.2, ccs_outline.top + 1.6)
    vias("TopVia1", x + 2.55, ccs_outline.top + 0.3, x + 4.2, ccs_outline.top + 1.6)
rect("TopMetal1", ccs_top.left, ccs_top.bottom - 2.0, ccs_top.left + 2.0, ccs_top.bottom)
label("IBS", "TopMetal1", ccs_top.left, ccs_top.bottom - 2.0, ccs_top.left + 2.0, ccs_top.bottom - 0.5)

# decouple the dump bases beside it
ccd_outline, ccd_top = mim("xccd", 65.5, -4.0 - SIZES["xccd"][1])
stack(61.7, -2.9, 63.0, -1.6, "Metal1", "Metal5")
vias("TopVia1", 61.7, -2.9, 63.35, -1.6)
rect("TopMetal1", 61.7, ccd_top.top - 2.0, 63.35, -1.6)
rect("TopMetal1", 61.7, ccd_top.top - 2.0, ccd_top.left + 1.7, ccd_top.top)
label("IBD", "TopMetal1", ccd_top.left, ccd_top.bottom - 2.0, ccd_top.left + 2.0, ccd_top.bottom - 0.5)
rect("TopMetal1", ccd_top.left, ccd_top.bottom - 0.5, ccd_top.left + 2.0, ccd_top.bottom)

# damp both base capacitors to VSS under them, just north of the VSS bus
for device, x in (("xrcs", ccs_top.left + 1.0), ("xrcd", ccd_top.left + 2.0)):
    damp_vss, damp_plate = resistor(device, x, -22.9)
    stack(damp_plate.left, damp_plate.bottom, damp_plate.right, damp_plate.top, "Metal1", "Metal5")
    stack(damp_vss.left, damp_vss.bottom - 0.25, damp_vss.right, damp_vss.top, "Metal1", "Metal3")

# hang the dump bulk capacitor below xccd on the IBD tab
cdb_outline, cdb_top = mim("xcdb", ccd_outline.left + 0.6, ccd_outline.bottom - 2.6 - SIZES["xcdb"][1])
rect("TopMetal1", ccd_top.left, cdb_top.top - 1.0, ccd_top.left + 2.0, ccd_top.bottom - 0.5)

# damp it to VSS under its own plate
# No VSS runs near this plate, so a Metal3 spur brings it south from the bus under xccd.
bulk_plate, bulk_vss = resistor("xrdb", cdb_top.right - 4.0, cdb_outline.top - 7.5)
stack(bulk_plate.left, bulk_plate.bottom - 0.8, bulk_plate.right, bulk_plate.top, "Metal1", "Metal5")
stack(bulk_vss.left, bulk_vss.bottom, bulk_vss.right, bulk_vss.top + 0.8, "Metal1", "Metal3")
rect("Metal3", bulk_vss.left, bulk_vss.bottom, bulk_vss.right, -22.5)

# join the load and DC block top plates to COL
load_outline, load_top = mim("xcload", columns[-1] + 6.45, 0.5)
out_outline, out_top = mim("xcout", load_outline.right + 1.3, -1.5)
rect("TopMetal1", load_top.right - 1.0, 7.65, out_top.left + 1.0, 9.35)
label("COL", "TopMetal1", columns[-1] + 4.05, 7.65, columns[-1] + 7.0, 9.35)

# place the load resistor under its capacitor
load_vss, load_end = resistor("xrload", load_top.left + 2.0, -1.6)
stack(load_end.left, load_end.bottom, load_end.right, load_outline.bottom + 0.3, "Metal1", "Metal5")
rect("Metal1", load_vss.left, -3.0, load_vss.left + 1.5, load_vss.top)
stack(load_vss.left, -3.0, load_vss.left + 1.5, load_vss.bottom, "Metal1", "Metal3")

# return its VSS through the hold divider's strap
rect("Metal3", holdlow_vss.left, -3.0, load_vss.left + 1.5, -2.5)
rect("Metal3", holdlow_vss.left, holdlow_vss.bottom, holdlow_vss.right + 0.12, -2.5)

# place the attenuator's series leg in line
# The straps carry the current along the 28 um ends on Metal1 and Metal2 only, and the
# ports climb higher only where they must, which keeps the capacitance of att and OUT down.
att_x, att_y = out_outline.right + 3.9, out_top.center().y - SIZES["xrseries"][1] / 2
att_mid = out_top.center().y
series_att, series_out = resistor("xrseries", att_x, att_y, rotation=1)
for end in (series_att, series_out):
    rect("Metal2", end.left, end.bottom, end.right, end.top)
    vias("Via1", end.left - 0.05, end.bottom, end.right + 0.05, end.top)
rect("Metal5", out_outline.right - 0.6, att_mid - 3.0, series_att.right, att_mid + 3.0)
stack(series_att.left, att_mid - 3.0, series_att.right, att_mid + 3.0, "Metal2", "Metal5")
name("att", "Metal2", series_att.center().x, att_mid + 5.0)
EAST = att_x + 6.27
rect("Metal2", series_out.left, att_mid - 0.85, att_x + 2.27, att_mid + 0.85)
stack(att_x + 0.57, att_mid - 0.85, att_x + 2.27, att_mid + 0.85, "Metal2", "TopMetal1")
label("OUT", "TopMetal1", att_x + 0.57, att_mid - 0.85, EAST, att_mid + 0.85)

# mirror the shunt legs about the series leg
# The legs hang below the series leg's ends, so their drop follows their length.
leg_drop = SIZES["xrshunt"][2] + 1.87
for x, end in ((att_x - 2.13, series_att), (att_x + 0.13, series_out)):
    leg_vss, leg_top = resistor("xrshunt", x, att_y - leg_drop)
    rect("Metal1", end.left, leg_top.bottom, end.right, end.bottom + 0.1)
    rect("Metal1", leg_vss.left, att_y - leg_drop - 1.7, leg_vss.right, leg_vss.top)
rect("Metal1", att_x - 2.33, att_y - leg_drop - 1.7, att_x + 1.37, att_y - leg_drop - 1.0)
stack(att_x - 1.33, -23.5, att_x + 0.17, att_y - leg_drop - 1.0, "Metal1", "Metal3")

# place the mirror reference beside xq1
qref = npn(27.0, -12.0, SIZES["xqref"])
rect("Metal2", q1.emitter.left, -23.5, q1.emitter.right, q1.emitter.bottom)
vias("Via2", q1.emitter.left, -23.5, q1.emitter.right, -22.5)
rect("Metal3", 0.8, -23.5, EAST, -22.5)
label("VSS", "Metal3", 0.8, -23.5, 4.0, -22.5)

# wire ref, the base feed and the base-current resistor
rect("Metal1", 28.0, -17.48, 28.6, -10.0)
rb_ref, rb_base = resistor("xrb", 22.0, -10.0)
rect("Metal1", rb_base.left, rb_base.bottom, 25.2, -5.4)
stack(rb_ref.left, -10.6, rb_ref.right, rb_ref.top, "Metal1", "Metal3")
rect("Metal3", rb_ref.left, -10.6, 28.6, -10.0)
stack(28.0, -10.6, 28.6, -10.0, "Metal1", "Metal3")
rbref_refb, rbref_ref = resistor("xrbref", 28.0, -17.5, rotation=1)
vias("Via1", rbref_refb.left, rbref_refb.bottom, rbref_refb.right, rbref_refb.top)
rect("Metal2", rbref_refb.left - 0.1, rbref_refb.bottom, rbref_refb.right + 0.1, -15.1)
rect("Metal2", rbref_refb.left - 0.1, -15.6, 25.98, -15.1)
rect("Metal1", 25.5, -15.6, qref.base.right, qref.base.bottom + 0.2)
vias("Via1", 25.5, -15.6, 25.98, -15.1)

# feed IB into ref from the west edge
rin_ib, rin_ref = resistor("xrin", 27.0, -37.0)
# 0.28 um clear of xq1's emitter sheet, over the 0.24 um needed beside a line wider than 0.39 um
rect("Metal2", q1.emitter.right + 0.28, rin_ref.bottom - 0.05, 28.6, -16.45)
vias("Via1", 28.0, rin_ref.bottom, 28.6, rin_ref.top)
vias("Via1", 28.0, -17.48, 28.6, -16.6)
stack(rin_ib.left + 0.1, -38.0, rin_ib.right - 0.1, rin_ib.top, "Metal1", "Metal4")
label("IB", "Metal4", WEST, -38.0, rin_ib.right - 0.1, -37.5)

# place the reference switch below the base capacitor
width, length, fingers = SIZES["xsref"]
sref_gate, sref_source, sref_drain = mos("nmos", 31.5, -36.0, width, length, fingers)
rect("Metal2", 28.0, sref_drain.bottom, sref_drain.right, sref_drain.top)
rect("Metal1", 30.7, sref_gate.bottom, sref_gate.left, sref_gate.top)
rect("Metal1", 30.7, sref_gate.bottom - 0.5, 31.25, sref_gate.top)
vias("Via1", 30.7, sref_gate.bottom - 0.5, 31.25, sref_gate.bottom)
rect("Metal2", 30.7, -40.3, 31.25, sref_gate.bottom)
stack(32.0, -50.5, sref_source.right, sref_source.top, "Metal1", "Metal3")

# run the southern VSS buses
rect("Metal3", -4.0, -50.5, 41.4, -49.5)
rect("Metal3", 0.8, -77.0, 2.2, -22.5)

# place the EN inverter with its well tap
width, length, fingers = SIZES["xinvn"]
inv_n_gate, inv_n_source, inv_n_drain = mos("nmos", 22.0, -47.0, width, length, fingers)
width, length, fingers = SIZES["xinvp"]
inv_p_gate, inv_p_source, inv_p_drain = mos("pmos", 22.0, -43.0, width, length, fingers)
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
rpd_vss, rpd_enb = resistor("xrpd", 4.0, -60.0)
rect("Metal1", 1.0, -61.0, rpd_vss.right, rpd_vss.top)
stack(1.0, -61.0, rpd_vss.right, rpd_vss.bottom, "Metal1", "Metal3")
rect("Metal2", 3.9, -40.3, 4.6, rpd_enb.top)
vias("Via1", rpd_enb.left, rpd_enb.bottom, rpd_enb.right, rpd_enb.top)

# place the EN filter at the west edge
cfilter_outline, cfilter_top = mim("xcfilter", -8.0, -62.0)
stack(21.2, -55.0, 23.5, -51.0, "Metal1", "TopMetal1")
rect("TopMetal1", cfilter_top.right - 2.0, -55.0, 23.5, -53.0)
rect("Metal5", -4.0, cfilter_outline.top - 0.6, -2.0, -49.5)
stack(-4.0, -51.2, -2.0, -49.5, "Metal3", "Metal5")
rfilter_en, rfilter_node = resistor("xrfilter", -10.0, -72.0)
stack(-10.6, rfilter_node.top - 2.0, -8.4, rfilter_node.top, "Metal1", "TopMetal1")
rect("TopMetal1", -10.6, rfilter_node.top - 2.0, cfilter_top.left + 2.0, cfilter_top.bottom + 2.0)
label("EN", "Metal1", WEST, rfilter_en.bottom, rfilter_en.right, rfilter_en.top)

# decouple ref under the bias
cref_outline, cref_top = mim("xcref", 34.0 - SIZES["xcref"][0], -77.0 - SIZES["xcref"][1])
stack(28.0, -26.6, 28.6, -26.0, "Metal2", "Metal4")
rect("Metal4", 28.0, -26.6, 33.6, -26.0)
rect("Metal4", 33.0, -77.9, 33.6, -26.0)
rect("Metal4", 33.0, -77.9, 36.8, -75.6)
stack(35.0, -77.9, 36.8, -75.6, "Metal4", "TopMetal1")
rect("TopMetal1", cref_top.right - 2.0, -77.9, 36.8, -75.6)
rect("Metal5", 0.8, -77.0, 2.2, -75.0)
stack(0.8, -76.3, 2.2, -75.0, "Metal3", "Metal5")

# decouple FEED south of the base capacitors
# Two Metal4 straps take FEED down from the dump collectors, under the signal base capacitor.
feed_top = cdb_top.bottom - 4.0
cfeed_outline, cfeed_top = mim("xcfeed", 40.0, feed_top - SIZES["xcfeed"][1])
for x in (56.6, 60.6):
    rect("Metal4", x, ccs_outline.bottom - 3.7, x + 1.6, -7.65)
    stack(x, ccs_outline.bottom - 3.7, x + 1.7, ccs_outline.bottom - 1.2, "Metal4", "TopMetal1")
    rect("TopMetal1", x, cfeed_top.top - 1.0, x + 1.7, ccs_outline.bottom - 1.2)
rect("Metal5", cfeed_outline.left - 2.0, cfeed_top.top - 4.0, cfeed_outline.left + 0.6, cfeed_top.top - 2.0)
stack(cfeed_outline.left - 2.0, cfeed_top.top - 4.0, cfeed_outline.left - 0.4, cfeed_top.top - 2.0, "Metal3", "Metal5")
rect("Metal3", cfeed_outline.left - 2.0, -50.5, cfeed_outline.left - 0.4, cfeed_top.top - 2.0)
label("FEED", "TopMetal1", cfeed_top.right - 2.0, cfeed_top.center().y - 1.0, EAST, cfeed_top.center().y + 1.0)

# place the feed resistor and VCC east of the dump base capacitors
rfeed_feed, rfeed_vcc = resistor("xrfeed", ccd_outline.right + 2.0, feed_top + 1.23)
stack(rfeed_feed.left, rfeed_feed.bottom - 1.5, rfeed_feed.right, rfeed_feed.top, "Metal1", "TopMetal1")
rect("TopMetal1", cfeed_top.right - 2.0, rfeed_feed.bottom - 3.4, rfeed_feed.right, rfeed_feed.top)
stack(rfeed_vcc.left, rfeed_vcc.bottom, rfeed_vcc.right, rfeed_vcc.top + 0.5, "Metal1", "Metal3")
label("VCC", "Metal3", rfeed_vcc.left, rfeed_vcc.bottom, EAST, rfeed_vcc.top + 0.5)

# place the rep diode, resistor and capacitor north of xq1
qrep = npn(27.0, SIGNAL_REPLICA_Y, SIZES["xqrep"])
rect("Metal2", q1.emitter.left, q1.emitter.top, q1.emitter.right, qrep.emitter.bottom)
rect("Metal1", qrep.base.left, qrep.collector.top - 0.2, qrep.collector.right, qrep.base.top + 0.55)
rrep_repd, rrep_rep = resistor("xrrep", 30.0, 19.2, rotation=1)
rect("Metal1", rrep_repd.left, qrep.base.top, rrep_repd.right, rrep_repd.bottom)
rect("Metal1", rrep_rep.left, rrep_rep.bottom, rrep_rep.right, north_rep.top)
crep_outline, crep_top = mim("xcrep", 12.0, 12.9)
rect("TopMetal1", crep_top.right - 1.0, 19.5, 31.6, 21.2)
stack(29.9, 19.5, 31.6, 21.2, "Metal4", "TopMetal1")
rect("Metal5", crep_outline.right - 0.6, 12.3, 25.5, 13.0)
rect("Metal5", 24.2, 11.3, 25.5, 13.0)
stack(24.2, 11.3, 25.5, 12.0, "Metal2", "Metal5")
rect("Metal2", 24.2, 11.3, q1.emitter.right, 12.0)

# place the signal bulk capacitor north of the signal replicas
# Each tap leaves a replica's collector strip on Metal2 and climbs to TopMetal1 only level
# with the emitter resistors, 8 um from the COL line, so COL gains almost no capacitance.
csb_outline, csb_top = mim("xcsb", columns[0] - 0.5, 23.0)
for x in columns:
    if x + 3.55 > csb_top.right:
        continue
    rect("Metal1", x + 1.2, 14.6, x + 3.55, 15.6)
    stack(x + 1.85, 14.6, x + 3.55, 15.6, "Metal1", "Metal2")
    rect("Metal2", x + 1.85, 14.6, x + 3.55, 19.6)
    stack(x + 1.85, 17.5, x + 3.55, 19.6, "Metal2", "Metal5")
    vias("TopVia1", x + 1.85, 17.5, x + 3.55, 19.6)
    rect("TopMetal1", x + 1.85, 17.5, x + 3.55, csb_top.bottom + 1.0)

# damp it to the VSS plate of xcrep, west of it
bulk_vss, bulk_plate = resistor("xrsb", 27.0, 24.0)
stack(bulk_vss.left, bulk_vss.bottom - 1.0, bulk_vss.right, bulk_vss.top, "Metal1", "Metal5")
rect("Metal5", crep_outline.right - 1.0, crep_outline.top - 1.0, bulk_vss.right, bulk_vss.top)
stack(bulk_plate.left, bulk_plate.bottom, bulk_plate.right, bulk_plate.top + 1.0, "Metal1", "Metal5")
rect("Metal5", bulk_plate.left, bulk_plate.bottom, csb_outline.left + 0.6, bulk_plate.top + 1.0)

# tie the substrate to the VSS buses
for x, y in ((12.0, -23.5), (61.5, -23.5), (100.0, -23.5), (12.0, -50.5)):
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
