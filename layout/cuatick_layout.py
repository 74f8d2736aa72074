#!/usr/bin/env python3
"""Draws the timing core cuatick_timing into a GDS file.

usage: $PYTHON_EXE layout/cuatick_layout.py OUTPUT.gds

V1 and everything on it lie above the axis y = 0, V2 and everything on it are
their mirror image below it, except where the two nets cross: at the centre of the
capacitor array and of the comparator's input quad. Units are microns.
"""

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "topvia2": (133, 0), "tm2": (134, 0),
    "m1pin": (8, 2), "m1text": (8, 25),
}

# via, its size, and the pad drawn on the metal below and above it; 0.38 um meets the minimum area of metal2 to metal5
VIA = {
    "via1": ("m1", "m2", 0.19, 0.3, 0.38),
    "via2": ("m2", "m3", 0.19, 0.38, 0.38),
    "via3": ("m3", "m4", 0.19, 0.38, 0.38),
    "via4": ("m4", "m5", 0.19, 0.38, 0.38),
    "topvia1": ("m5", "tm1", 0.42, 0.62, 1.64),
    "topvia2": ("tm1", "tm2", 0.9, 1.9, 2.0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
VIA_ABOVE = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4", "m5": "topvia1", "tm1": "topvia2"}

layout = db.Layout()
layout.dbu = 0.001
layers = {name: layout.layer(*number) for name, number in LAYER.items()}
pcells = {}


def snap(value):
    return round(value / 0.005) * 0.005


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", params)
    return pcells[key]


def local_boxes(cell, layer):
    return sorted((db.DBox(box) * layout.dbu for box in (shape.bbox() for shape in cell.shapes(layers[layer]).each())),
                  key=lambda box: box.left)


def local_extent(cell, layer):
    extent = db.DBox()
    for box in local_boxes(cell, layer):
        extent += box
    return extent


class Mos:
    """One device of a kit PCell, placed by the centre of its active area."""

    def __init__(self, block, kind, w, l, x, y, flip_x=False, flip_y=False):
        cell = pcell(kind, w=f"{w}u", l=f"{l}u", ng=1)
        active = local_extent(cell, "activ")
        strips = local_boxes(cell, "m1")
        gate = local_extent(cell, "poly")
        rotation = {(False, False): db.DTrans.R0, (False, True): db.DTrans.M0,
                    (True, False): db.DTrans.M90, (True, True): db.DTrans.R180}[(flip_x, flip_y)]
        turned = db.DTrans(rotation, 0, 0)
        centre = turned * active.center()
        self.trans = db.DTrans(rotation, x - centre.x, y - centre.y)
        block.cell.insert(db.DCellInstArray(cell.cell_index(), self.trans))
        self.block = block
        self.active = self.trans * active
        self.a = self.trans * strips[0]
        self.b = self.trans * strips[-1]
        self.gate = self.trans * gate
        self.pmos = kind == "pmos"

    def pad(self, side, x=None, m1=(0.3, 0.32), reach=0.4):
        """Poly contact beyond the top (side +1) or bottom (side -1) of the active area; returns its centre."""
        x = self.gate.center().x if x is None else x
        edge = self.active.top if side > 0 else self.active.bottom
        y = edge + reach * side
        cell = self.block
        cell.box("poly", self.gate.left, min(edge, y), self.gate.right, max(edge, y))
        cell.box("poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        cell.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        cell.box("m1", x - m1[0] / 2, y - m1[1] / 2, x + m1[0] / 2, y + m1[1] / 2)
        return x, y

    def strip(self, name):
        box = getattr(self, name)
        return box.center().x, box.center().y


class Block:
    def __init__(self, name):
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
        self.cell.shapes(layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, layer, points, width=None):
        width = width or {"m1": 0.2, "tm1": 1.64, "tm2": 2.0}.get(layer, 0.2)
        path = db.DPath([db.DPoint(snap(x), snap(y)) for x, y in points], width, width / 2, width / 2)
        self.cell.shapes(layers[layer]).insert(path)

    def via(self, name, x, y):
        below, above, size, pad_below, pad_above = VIA[name]
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        self.box(below, x - pad_below / 2, y - pad_below / 2, x + pad_below / 2, y + pad_below / 2)
        self.box(above, x - pad_above / 2, y - pad_above / 2, x + pad_above / 2, y + pad_above / 2)

    def stack(self, x, y, bottom, top):
        for metal in METALS[METALS.index(bottom):METALS.index(top)]:
            self.via(VIA_ABOVE[metal], x, y)

    def place(self, block, x=0, y=0):
        self.cell.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans(x, y)))

    def label(self, text, x, y):
        self.box("m1pin", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.cell.shapes(layers["m1text"]).insert(db.DText(text, x, y))


def ptap(block, x, y, w, l):
    """Substrate tie centred on (x, y); returns its centre."""
    cell = pcell("ptap1", w=f"{w}u", l=f"{l}u")
    box = local_extent(cell, "activ")
    block.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.center().x, y - box.center().y)))
    return x, y


def ntap(block, x, y, w, l):
    cell = pcell("ntap1", w=f"{w}u", l=f"{l}u")
    box = local_extent(cell, "activ")
    block.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.center().x, y - box.center().y)))
    return x, y


def mirrored(block, layer, points, width=None):
    """A wire and its mirror image about the axis."""
    block.wire(layer, points, width)
    block.wire(layer, [(x, -y) for x, y in points], width)


# source pair

def draw_sources():
    block = Block("cuatick_sources")

    # Mirror units in one column, A B B A between dummies, with the axis between the two B units.
    # A common centroid cannot also be a mirror image, so only the cascodes and V1, V2 are mirrored.
    column = [("dummy", 5.0), ("xm1b", 3.0), ("xm2a", 1.0), ("xm2b", -1.0), ("xm1a", -3.0), ("dummy", -5.0)]
    units = [Mos(block, "pmos", 1, 16, 8.34, y, flip_y=y < 0) for _, y in column]
    unit = {name: device for (name, _), device in zip(column, units)}

    # cascodes and their dummies beside the column
    cascode_x = 20.0
    cascode = [Mos(block, "pmos", 2, 2, cascode_x, 1.4 * side, flip_y=side < 0) for side in (1, -1)]
    cascode_dummy = [Mos(block, "pmos", 2, 2, cascode_x, 4.2 * side, flip_y=side < 0) for side in (1, -1)]

    # one gate contact on the axis for each group
    for bottom, top in ((unit["xm1a"], unit["xm1b"]), (cascode[1], cascode[0])):
        x = top.gate.center().x
        block.box("poly", x - 0.5, bottom.gate.top, x + 0.5, top.gate.bottom)
        block.box("cont", x - 0.08, -0.08, x + 0.08, 0.08)
        block.box("m1", x - 0.15, -0.16, x + 0.15, 0.16)

    # left ends: MID2A between the B units, MID1A around it
    left = unit["xm2a"].a.center().x
    block.wire("m1", [(left, 1.0), (left, -1.0)], 0.3)
    block.wire("m1", [(left, 3.0), (-0.8, 3.0), (-0.8, -3.0), (left, -3.0)], 0.3)

    # Right ends: MID1 and MID2 to the cascodes. The metal here is its own mirror image to keep
    # V1 and V2 balanced, so MID2 has a spur down to y = -3 and each supply end has a short stub.
    right = unit["xm2a"].b.center().x
    for y, end in ((3.0, 17.3), (1.0, 16.8), (-1.0, 17.3), (-3.0, 16.8)):
        block.wire("m1", [(right, y), (end, y)], 0.3)
    for side in (1, -1):
        block.wire("m1", [(17.3, 1.0 * side), (17.3, 3.0 * side)], 0.3)
        block.wire("m1", [(17.3, 1.4 * side), (cascode[0].a.center().x, 1.4 * side)], 0.3)

    # supply: rails above and below, a column at each end
    rail = 6.3
    east = cascode_x + 2.48
    for x in (-2.0, east):
        block.wire("m1", [(x, -rail), (x, rail)], 0.4)
    for side in (1, -1):
        block.wire("m1", [(-2.0, rail * side), (east, rail * side)], 0.4)

    # The upper unit's supply is hemmed in by MID1, so both supplies on this side climb to the
    # rails on metal2, drawn alike above and below.
    for y, side in ((1.0, 1), (-3.0, -1)):
        block.via("via1", right, y)
        block.via("via1", right, rail * side)
        block.wire("m2", [(right, 1.0 * side), (right, rail * side)], 0.3)

    # dummies tied to the rails whole
    for side, device in zip((1, -1, 1, -1), [units[0], units[-1]] + cascode_dummy):
        x, y = device.pad(side)
        block.wire("m1", [(x, y), (x, rail * side)], 0.3)
        for strip in (device.a, device.b):
            block.wire("m1", [(strip.center().x, strip.top if side > 0 else strip.bottom), (strip.center().x, rail * side)], 0.16)

    # one well for the pair, one implant over it, well ties at both ends
    block.box("nwell", -3.0, -7.0, cascode_x + 3.58, 7.0)
    block.box("psd", -0.3, -5.8, cascode_x + 1.68, 5.8)
    ntap(block, -2.0, 0, 1, 6)
    ntap(block, east, 0, 1, 6)

    return block, {
        "VDD": (-2.0, rail), "VDD_east": (east, rail), "PBIAS": (unit["xm2a"].gate.center().x, 0), "PCAS": (cascode[0].gate.center().x, 0),
        "V1": cascode[0].strip("b"), "V2": cascode[1].strip("b"),
    }


# switches

def draw_switches():
    block = Block("cuatick_switches")

    # left to right on each side of the axis; S1 to S4 share one row and one orientation
    row = [("dummy", 0.3), ("s5b", 0.3), ("s5a", 0.3), ("s1b", 0.4), ("s1a", 0.4), ("s3a", 0.4), ("s3b", 0.4), ("dummy", 0.3)]
    pitch = 1.4
    right = pitch * len(row) + 1.6
    lines, pads = {}, {}
    for side in (1, -1):
        lines[side] = [Mos(block, "nmos", width, 0.13, 1.5 + pitch * index, (1.6 + width / 2) * side, flip_y=side < 0)
                       for index, (_, width) in enumerate(row)]
        pads[side] = [device.pad(side) for device in lines[side]]
        line = lines[side]

        # neighbours share a node: ground, s5m, C, s1m, V and s3m
        y = 1.75 * side
        for left, right_device in zip(line[:-2], line[1:-1]):
            block.wire("m1", [(left.b.center().x, y), (right_device.a.center().x, y)], 0.2)

        # gates joined in pairs
        for first in (1, 3, 5):
            block.wire("m1", [pads[side][first], pads[side][first + 1]], 0.3)

        # dummies tied to the ground rail whole
        ground = 5.0 * side
        for device in (line[0], line[-1]):
            block.box("m1", device.a.left, device.active.center().y, device.b.right, ground)
        block.wire("m1", [(0.0, ground), (right, ground)], 0.4)

    ptap(block, -0.2, 0, 1, 10.6)
    ptap(block, right - 0.2, 0, 1, 10.6)
    for x in (-0.2, right - 0.2):
        block.wire("m1", [(x, -5.0), (x, 5.0)], 0.4)

    # RT joins S3 and S4 across the axis on metal2
    top, bottom = lines[1], lines[-1]
    x = top[6].b.center().x
    for device in (top[6], bottom[6]):
        block.via("via1", x, device.b.center().y)
    block.wire("m2", [(x, top[6].b.center().y), (x, bottom[6].b.center().y)], 0.3)

    points = {"RT": (x, top[6].b.center().y), "VSS": (0.0, 5.0)}
    for side, tag, gates in ((1, "1", ("S5", "S1", "S3")), (-1, "2", ("S6", "S2", "S4"))):
        line = lines[side]
        points["C" + tag] = ((line[2].b.center().x + line[3].a.center().x) / 2, 1.75 * side)
        points["V" + tag] = ((line[4].b.center().x + line[5].a.center().x) / 2, 1.75 * side)
        for name, index in zip(gates, (1, 3, 5)):
            points[name] = pads[side][index]
    return block, points


# capacitors

def draw_caps():
    block = Block("cuatick_caps")
    pitch = 28.0
    order = ["DABBAD", "DBAABD"]
    unit = pcell("cmim", w="25.12u", l="25.12u")
    half = 25.12 / 2
    plate = half + 0.04
    centres = [16.0 + pitch * column for column in range(6)]

    # Only the dummies follow the order string. A and B are set by the wiring below, where the
    # bus stubs reach columns 1 and 4 and the centre straps join columns 2 and 3.
    for row, side in zip(order, (1, -1)):
        y = 14.0 * side
        for column, name in enumerate(row):
            x = centres[column]
            block.cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x - half, y - half)))

            # dummies: top plate to the bottom plate beside the array
            if name == "D":
                outward = -1 if column == 0 else 1
                edge = x + plate * outward
                block.box("tm1", edge - 0.5 * outward, y - 1.5, edge + 2.4 * outward, y + 1.5)
                block.via("topvia1", edge + 1.4 * outward, y)

    # one bottom plate under the array, the ground of every unit
    block.box("m5", 0.0, -14.0 - half - 0.6, centres[-1] + half + 3.6, 14.0 + half + 0.6)

    # C1 bus above the array, C2 below; stubs to the outer units of each row
    bus = 14.0 + plate + 1.64 + 1.5
    for column in (1, 4):
        mirrored(block, "tm1", [(centres[column], 14.0 + plate - 0.5), (centres[column], bus)], 3.0)
    mirrored(block, "tm1", [(centres[1] - 1.5, bus), (centres[-1] + half + 10.0, bus)], 3.0)

    # the two inner units of each row joined across the centre gap
    middle = (centres[2] + centres[3]) / 2
    mirrored(block, "tm1", [(middle - 1.5, 14.0), (middle + 1.5, 14.0)], 4.0)

    # The two nets cross the axis here on topmetal2, side by side. Exact mirror images would
    # meet on the axis, so the crossing is a half-turn image of itself instead.
    for net, x in ((1, middle - 2.0), (-1, middle + 2.0)):
        block.wire("tm2", [(x, bus * net), (x, -14.0 * net)], 2.0)
        block.via("topvia2", x, bus * net)
        block.via("topvia2", x, -14.0 * net)

    return block, {"C1": (centres[-1] + half + 10.0, bus), "C2": (centres[-1] + half + 10.0, -bus),
                   "VSS": (centres[-1] + half + 2.0, 0.0)}


# comparator

def draw_comparator():
    block = Block("cuatick_comparator")

    # name: kind, w, l, x, y of the active centre, flip_x, flip_y
    # The input pair is a cross quad about the origin, xm2 (INP) top left and bottom right.
    devices = {
        "xm2_1": ("pmos", 1, 0.5, -0.9, 1.4, False, False),
        "xm1_1": ("pmos", 1, 0.5, 0.9, 1.4, True, False),
        "xm1_2": ("pmos", 1, 0.5, -0.9, -1.4, False, True),
        "xm2_2": ("pmos", 1, 0.5, 0.9, -1.4, True, True),
        "xtail1": ("pmos", 1, 32, 23.0, 1.2, False, False),
        "xtail2": ("pmos", 1, 32, 23.0, -1.2, False, True),
        "xm3a": ("nmos", 0.22, 0.25, 7.5, 4.4, False, False),
        "xm3b": ("nmos", 0.22, 0.25, 9.0, 4.4, False, False),
        "xm4a": ("nmos", 0.22, 0.25, 11.0, 4.4, False, False),
        "xm4b": ("nmos", 0.22, 0.25, 12.5, 4.4, False, False),
        "xm5a": ("nmos", 0.22, 0.25, 14.5, 4.4, False, False),
        "xm5b": ("nmos", 0.22, 0.25, 16.0, 4.4, False, False),
        "xinv_n": ("nmos", 0.15, 0.13, 18.0, 4.4, False, False),
        "xleg_n": ("nmos", 0.15, 5, 21.6, 4.4, False, False),
        "xbuf_n": ("nmos", 0.15, 0.3, 25.5, 4.4, False, False),
        "xm6": ("pmos", 0.25, 8, 11.2, -4.6, False, False),
        "xleg_p": ("pmos", 0.15, 10, 22.0, -4.6, False, False),
        "xinv_p": ("pmos", 0.15, 0.13, 28.2, -4.6, False, False),
        "xoff": ("pmos", 0.15, 0.13, 29.8, -4.6, False, False),
        "xbuf_p": ("pmos", 0.3, 0.3, 31.5, -4.6, False, False),
    }
    m = {name: Mos(block, *spec[:5], flip_x=spec[5], flip_y=spec[6]) for name, spec in devices.items()}

    def at(name, end):
        return m[name].strip(end)

    def riser(point, y, bottom="m1"):
        """Metal3 from a metal1 point (or a metal2 one) to a metal2 lane at y."""
        if bottom == "m1":
            block.via("via1", *point)
        block.via("via2", *point)
        block.wire("m3", [point, (point[0], y)])
        block.via("via2", point[0], y)

    def bridge(left, right, y):
        block.wire("m1", [(at(left, "b")[0], y), (at(right, "a")[0], y)], 0.16)
        return (at(left, "b")[0] + at(right, "a")[0]) / 2

    # input pair: gate contacts towards the axis, the inputs crossing at the centre
    pads = {name: m[name].pad(-1 if m[name].active.center().y > 0 else 1) for name in ("xm2_1", "xm1_1", "xm1_2", "xm2_2")}
    inp_a, inn_a, inn_b, inp_b = (pads[name] for name in ("xm2_1", "xm1_1", "xm1_2", "xm2_2"))
    for x, y in pads.values():
        block.via("via1", x, y)
    block.wire("m2", [inp_a, (inp_a[0], 0), (inp_b[0], 0), inp_b])
    for x, y in (inn_a, inn_b):
        block.via("via2", x, y)
    block.wire("m3", [inn_a, (inn_a[0], 0), (inn_b[0], 0), inn_b])

    # tail: inner strips, the pair's own well tie and the two tail drains
    for y in (1.4, -1.4):
        block.wire("m1", [(-0.46, y), (0.46, y)], 0.2)
    block.wire("m1", [(0, -1.4), (0, 1.4)], 0.2)
    block.wire("m1", [(0, 0), (at("xtail1", "a")[0], 0)], 0.2)
    block.wire("m1", [at("xtail1", "a"), at("xtail2", "a")], 0.16)
    ntap(block, 3.5, 0, 1, 1)
    block.box("nwell", -2.2, -2.3, 4.3, 2.3)
    block.box("psd", -1.7, -2.2, 1.7, 2.2)

    # first-stage drains: stage1 around the right on metal3, mirror around the left on metal4
    for name, top in (("xm2_1", "m3"), ("xm2_2", "m3"), ("xm1_1", "m4"), ("xm1_2", "m4")):
        x, y = at(name, "a")
        block.box("m1", x - 0.15, y - 0.3, x + 0.15, y + 0.3)
        block.stack(x, y + 0.2 * (1 if y > 0 else -1), "m1", top)
    top_left, bottom_right = at("xm2_1", "a"), at("xm2_2", "a")
    top_right, bottom_left = at("xm1_1", "a"), at("xm1_2", "a")
    block.wire("m3", [(top_left[0], 1.6), (top_left[0], 2.8), (2.7, 2.8), (2.7, -2.8), (bottom_right[0], -2.8), (bottom_right[0], -1.6)])
    block.wire("m4", [(top_right[0], 1.6), (top_right[0], 2.4), (-2.7, 2.4), (-2.7, -2.4), (bottom_left[0], -2.4), (bottom_left[0], -1.6)])

    # tail bias, one contact between the two tail devices
    x = m["xtail1"].gate.center().x
    block.box("poly", x - 0.5, m["xtail2"].gate.top, x + 0.5, m["xtail1"].gate.bottom)
    block.box("cont", x - 0.08, -0.08, x + 0.08, 0.08)
    block.box("m1", x - 0.15, -0.16, x + 0.15, 0.16)
    pbiasc = (x, 0)

    # supplies
    vdd_rail, vss_rail = -7.0, 6.6
    block.wire("m1", [(5.0, vdd_rail), (40.8, vdd_rail)], 0.4)
    block.wire("m1", [(5.0, vss_rail), (27.0, vss_rail)], 0.4)
    block.wire("m1", [(40.4, vdd_rail), (40.4, 1.7)], 0.4)
    for name in ("xtail1", "xtail2"):
        block.wire("m1", [at(name, "b"), (40.4, at(name, "b")[1])], 0.3)
    ntap(block, 40.4, -3.0, 1, 3)
    ntap(block, 7.5, -6.2, 1, 1)
    block.wire("m1", [(7.5, -6.2), (7.5, vdd_rail)], 0.84)
    ptap(block, 6.0, vss_rail, 1, 1)

    # NMOS row, gates contacted above
    row = 4.4
    gate = {name: m[name].pad(1, reach=0.6) for name in ("xm3a", "xm3b", "xm4a", "xm4b", "xm5a", "xm5b", "xinv_n", "xleg_n", "xbuf_n")}
    for left, right in (("xm3a", "xm3b"), ("xm4a", "xm4b"), ("xm5a", "xm5b"), ("xleg_n", "xbuf_n")):
        x = bridge(left, right, row)
        block.wire("m1", [(x, row), (x, vss_rail)], 0.2)
    bridge("xinv_n", "xleg_n", row)

    # mirror and stage1 lanes over the diode and load units
    lane = {"mirror": 5.4, "stage1": 5.9}
    block.wire("m2", [(6.2, lane["mirror"]), (gate["xm4a"][0], lane["mirror"])])
    block.wire("m2", [(at("xm4a", "a")[0], lane["stage1"]), (gate["xm5b"][0], lane["stage1"])])
    for name, net in (("xm3a", "mirror"), ("xm3b", "mirror"), ("xm4a", "mirror"), ("xm4b", "stage1"), ("xm5a", "stage1"), ("xm5b", "stage1")):
        block.via("via1", *gate[name])
        block.wire("m2", [gate[name], (gate[name][0], lane[net])])
    for name, end, net in (("xm3a", "a", "mirror"), ("xm3b", "b", "mirror"), ("xm4a", "a", "stage1"), ("xm4b", "b", "stage1")):
        riser(at(name, end), lane[net])
    block.box("m2", gate["xm4b"][0] - 0.1, lane["stage1"] - 0.19, at("xm4b", "b")[0], lane["stage1"] + 0.19)

    # first-stage drains up to the lanes
    block.wire("m3", [(2.7, 2.8), (2.7, 3.6), (at("xm4a", "a")[0], 3.6), at("xm4a", "a")])
    block.stack(-2.7, 2.4, "m2", "m4")
    block.wire("m2", [(-2.7, 2.4), (-2.7, 3.2), (6.2, 3.2), (6.2, lane["mirror"])])

    # upper lanes: stage2, drive, EN and COMP, each ending at its column
    stage2, drive, en, comp = 7.0, 7.5, 8.0, 8.5
    for name, end in (("xm5a", "a"), ("xm5b", "b")):
        riser(at(name, end), stage2)
    block.wire("m2", [(at("xm5a", "a")[0], stage2), (34.0, stage2)])
    block.via("via1", *gate["xinv_n"])
    block.wire("m2", [gate["xinv_n"], (gate["xinv_n"][0], stage2)])
    riser(at("xinv_n", "a"), drive)
    riser(gate["xbuf_n"], drive)
    block.wire("m2", [(at("xinv_n", "a")[0], drive), (35.0, drive)])
    riser(gate["xleg_n"], en)
    block.wire("m2", [(gate["xleg_n"][0], en), (36.0, en)])
    comp_stub = (26.6, row)
    block.wire("m1", [at("xbuf_n", "b"), comp_stub], 0.2)
    riser(comp_stub, comp)
    block.wire("m2", [(comp_stub[0], comp), (37.0, comp)])

    # PMOS row below the tails, gates contacted below
    prow = -4.6
    pgate = {name: m[name].pad(-1, reach=0.6) for name in ("xm6", "xleg_p", "xinv_p", "xoff", "xbuf_p")}
    block.wire("m1", [at("xm6", "b"), (at("xm6", "b")[0], vdd_rail)], 0.16)
    block.wire("m1", [at("xleg_p", "a"), (at("xleg_p", "a")[0], vdd_rail)], 0.16)
    bridge("xleg_p", "xinv_p", prow)
    drive_low = (bridge("xinv_p", "xoff", prow), prow)
    x = bridge("xoff", "xbuf_p", prow)
    block.wire("m1", [(x, prow), (x, vdd_rail)], 0.2)

    # lower lanes, fed by metal3 columns from the upper ones
    low = {"stage2": -9.0, "drive": -9.6, "en": -10.2, "comp": -10.8}
    for x, y_from, y_to in ((34.0, stage2, low["stage2"]), (35.0, drive, low["drive"]), (36.0, en, low["en"]), (37.0, comp, low["comp"])):
        block.via("via2", x, y_from)
        block.wire("m3", [(x, y_from), (x, y_to)])
        block.via("via2", x, y_to)
    riser(at("xm6", "a"), low["stage2"])
    riser(pgate["xinv_p"], low["stage2"])
    block.wire("m2", [(at("xm6", "a")[0], low["stage2"]), (34.0, low["stage2"])])
    riser(drive_low, low["drive"])
    riser(pgate["xbuf_p"], low["drive"])
    block.wire("m2", [(drive_low[0], low["drive"]), (35.0, low["drive"])])
    riser(pgate["xoff"], low["en"])
    block.wire("m2", [(pgate["xoff"][0], low["en"]), (36.0, low["en"])])
    comp_low = (at("xbuf_p", "b")[0] + 0.7, prow)
    block.wire("m1", [at("xbuf_p", "b"), comp_low], 0.2)
    riser(comp_low, low["comp"])
    block.wire("m2", [(comp_low[0], low["comp"]), (37.0, low["comp"])])

    # PBIASC to xm6; the long PMOS leg's gate to the ground rail of the top cell
    block.via("via1", *pbiasc)
    block.via("via1", *pgate["xm6"])
    block.wire("m2", [pbiasc, (pbiasc[0], -3.2), (pgate["xm6"][0], -3.2), pgate["xm6"]])
    riser(pgate["xleg_p"], -12.5)
    block.via("via1", pgate["xleg_p"][0], -12.5)

    # wells and implant of the supply devices
    block.box("nwell", 6.5, -8.0, 41.5, 2.1)
    block.box("psd", 6.7, -5.5, 38.8, 1.9)

    return block, {
        "V1_pad": inp_a, "V2_pad": inn_b, "PBIASC": pbiasc, "VDD": (5.0, vdd_rail), "VSS": (5.0, vss_rail),
        "EN": gate["xleg_n"], "COMP": comp_stub,
    }


# top cell

def draw_top():
    top = Block("cuatick_timing")
    caps, cap_points = draw_caps()
    switches, switch_points = draw_switches()
    sources, source_points = draw_sources()
    comparator, comparator_points = draw_comparator()

    origin = {"caps": (0, 0), "switches": (182.0, 0), "sources": (200.0, 0), "comparator": (233.0, 0)}
    top.place(caps, *origin["caps"])
    top.place(switches, *origin["switches"])
    top.place(sources, *origin["sources"])
    top.place(comparator, *origin["comparator"])

    def point(points, name, block):
        x, y = points[name]
        return x + origin[block][0], y + origin[block][1]

    # C1 and C2 from the bus down to the switches on topmetal1
    c1 = point(switch_points, "C1", "switches")
    bus = point(cap_points, "C1", "caps")
    top.stack(c1[0], c1[1], "m1", "tm1")
    top.stack(c1[0], -c1[1], "m1", "tm1")
    mirrored(top, "tm1", [(bus[0] - 2.0, bus[1]), (c1[0], bus[1]), c1], 1.64)

    # V1 and V2 from the switches over the source pair to the comparator
    lane = 9.0
    v1_switch = point(switch_points, "V1", "switches")
    v1_source = point(source_points, "V1", "sources")
    v1_pad = point(comparator_points, "V1_pad", "comparator")
    entry = v1_pad[0] - 3.6
    for x, y in (v1_switch, v1_source):
        top.via("via1", x, y)
        top.via("via1", x, -y)
        mirrored(top, "m2", [(x, y), (x, lane)], 0.3)
    mirrored(top, "m2", [(v1_switch[0], lane), (entry, lane), (entry, v1_pad[1]), v1_pad], 0.3)

    # ground of the capacitor array into the switch ties
    ground = point(cap_points, "VSS", "caps")
    top.stack(ground[0], ground[1], "m1", "m5")
    top.wire("m1", [ground, (point(switch_points, "VSS", "switches")[0] - 0.2, 0)], 0.4)

    # supplies: ground rails above and below, the comparator's supply rail to the source pair
    rail = 12.5
    switch_ground = point(switch_points, "VSS", "switches")
    comparator_ground = point(comparator_points, "VSS", "comparator")
    comparator_supply = point(comparator_points, "VDD", "comparator")
    for side in (1, -1):
        top.wire("m1", [(switch_ground[0] - 0.2, 5.0 * side), (switch_ground[0] - 0.2, rail * side)], 0.4)
        top.wire("m1", [(switch_ground[0] - 0.4, rail * side), (comparator_supply[0] + 37.0, rail * side)], 0.6)
    top.wire("m1", [comparator_ground, (comparator_ground[0], rail)], 0.4)
    east, supply_rail = point(source_points, "VDD_east", "sources")
    top.wire("m1", [(east, -supply_rail), (comparator_supply[0] - 7.0, -supply_rail),
                    (comparator_supply[0] - 7.0, comparator_supply[1]), (comparator_supply[0] + 0.2, comparator_supply[1])], 0.4)

    # The supply wire crosses V2 on its way into the comparator. Its stub above crosses V1 alike.
    top.wire("m1", [(east, supply_rail), (comparator_supply[0] - 7.0, supply_rail),
                    (comparator_supply[0] - 7.0, -comparator_supply[1]), (comparator_supply[0] - 3.0, -comparator_supply[1])], 0.4)

    # labels
    labels = {
        "V1": v1_switch, "V2": (v1_switch[0], -v1_switch[1]),
        "RT": point(switch_points, "RT", "switches"), "VSS": point(switch_points, "VSS", "switches"),
        "VDD": point(source_points, "VDD", "sources"), "PBIAS": point(source_points, "PBIAS", "sources"),
        "PCAS": point(source_points, "PCAS", "sources"), "PBIASC": point(comparator_points, "PBIASC", "comparator"),
        "EN": point(comparator_points, "EN", "comparator"), "COMP": point(comparator_points, "COMP", "comparator"),
    }
    for name in ("S1", "S2", "S3", "S4", "S5", "S6"):
        labels[name] = point(switch_points, name, "switches")
    for name, (x, y) in labels.items():
        top.label(name, x, y)
    return top


def main():
    top = draw_top()
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/cuatick_timing.gds"
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)
    print(f"{output}: {top.cell.dbbox()}")


if __name__ == "__main__":
    main()
