#!/usr/bin/env python3
"""Draw sarp_pair: both sides' bootstrapped and top-plate switches as a common-centroid mirror pair.

The junctions of its n-wells on CB's top, which the extraction leaves out, go
to a netlist of their own for the level above.
"""

import argparse
import atexit
import math
import os
import shutil
import sys
import tempfile
from pathlib import Path

import gdstk

# The kit's PCell library writes its preprocessed modules to fixed names in the
# temporary folder, so two layouts drawn at once (a planted fault beside the
# design) remove each other's files. Each run gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="sarp-pcells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import klayout.db as kdb  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

# Devices of one side as in spice/: PCell, total width and length (um), fingers.
# A resistor is drawn straight, with one finger.
DEVICES = {
    # sarp_bootstrap
    "xmain": ("nmos", 24, 0.13, 12),
    "xpre": ("pmos", 8, 0.13, 4),
    "xprot": ("pmosHV", 16, 0.4, 4),
    "xlift": ("pmosHV", 8, 0.4, 4),
    "xguard": ("pmos", 2, 0.13, 1),
    "xrech": ("pmosHV", 24, 0.4, 6),
    "xgpre": ("nmosHV", 1, 0.45, 1),
    "xtgbn": ("nmos", 0.5, 0.4, 1),
    "xtgbp": ("pmos", 0.5, 0.4, 1),
    "xtgln": ("nmos", 0.5, 0.13, 1),
    "xtgc": ("nmos", 0.5, 0.13, 1),
    "xtglp": ("pmos", 0.5, 0.13, 1),
    "xtglt": ("nmos", 1, 0.13, 1),
    "xliftp": ("pmos", 0.5, 0.13, 1),
    "xlifth": ("pmos", 1, 0.13, 1),
    "xgdhv": ("nmosHV", 16, 0.45, 4),
    "xgdlv": ("nmos", 8, 0.13, 4),
    "xgdlf": ("nmos", 4, 0.13, 2),
    "xgrhv": ("nmosHV", 4, 0.45, 2),
    "xgrp": ("nmos", 0.5, 0.13, 1),
    "xgrh": ("nmos", 2, 0.13, 1),
    "xcbd": ("nmos", 2, 0.13, 1),
    "xcbr": ("nmos", 2, 0.13, 1),
    "xreln": ("nmos", 1, 0.13, 1),
    "xrelp": ("pmos", 3, 0.13, 2),
    # sarp_bpswitch
    "xrw": ("rppd", 1, 1.65, 1),
    "xweak": ("pmos", 16, 0.13, 8),
    "xstrong": ("pmos", 60, 0.13, 15),
    "xwn1": ("nmos", 0.5, 0.13, 1),
    "xwp1": ("pmos", 1, 0.13, 1),
    "xwn2": ("nmos", 1.5, 0.13, 1),
    "xwp2": ("pmos", 3, 0.13, 2),
    "xwn3": ("nmos", 4, 0.13, 2),
    "xwp3": ("pmos", 8, 0.13, 4),
    "xsn1": ("nmos", 0.5, 0.13, 1),
    "xsp1": ("pmos", 1, 0.13, 1),
    "xsn2": ("nmos", 1.5, 0.13, 1),
    "xsp2": ("pmos", 3, 0.13, 2),
    "xsn3": ("nmos", 1, 0.13, 1),
    "xsp3": ("pmos", 4, 0.13, 2),
}
CB_UNITS = (3, 6)  # columns, rows of 6.4 um cap_cmim units for each CB
CB_UNIT = 6.4

# Rows from the bottom up. Each side list runs from the centre line outwards
# and the n side repeats it in mirror image. A device entry is (name, back
# net, gate net, front net): the gate contact and front bar face one channel,
# the back bar the other, and an unflipped row faces its front up. A resistor
# entry is (name, outer net, inner net), with both heads on the front channel.
# A centre device is split in halves placed p n n p across the centre line,
# with a dummy at each end. ("tie", net, face) is an n-well tie, ("jumper",
# net) a Metal3 column joining the net's tracks below and above the row,
# ("well", net, entries) an n-well around its entries, and ("align", name)
# starts at a device of an earlier row.
# The PMOS of each side that see more than VDD share one n-well on CB's top,
# with its tie in the middle (LU.a), because the well's junction loads CB's
# top and most of it grows with the perimeter. Wiring on the guard and the
# lift costs the most VGS (at slow_cold the guard's 17 fF cost 0.07 VDD in
# pair_vgs), so the input gates come right after the gate's pull-down and
# xlift and xguard close the cbt well, above them.
SHARED = {"vdd", "vss", "pre", "pre_b", "trk", "trk_b", "hld_b", "smp", "rst"}
PORTS = {"vin": "in", "vout": "bot", "top": "top", "cbt": "cbt"}
ROWS = [
    dict(name="bootstrap n", flip=False,
         centre=("xmain", "vin", "gate", "vout", "vss"),
         side=[("xgdhv", "gdmid", "vdd", "gate"), ("xgdlv", "gdmid", "rel", "gdlow"),
               ("xgdlf", "vss", "lift", "gdlow"), ("xgrhv", "gmid", "vdd", "guard"), ("jumper", "guard"),
               ("xgpre", "guard", "trk", "vdd"), ("xtgbn", "vin", "guard", "cbb"),
               ("jumper", "vin"), ("xtgln", "tlm", "guard", "lift"), ("xtgc", "tlm", "hld_b", "cbb"), ("jumper", "lift"),
               ("xtglt", "lift", "trk", "cbb"), ("xgrh", "gmid", "rel", "vss"),
               ("xgrp", "gmid", "pre", "vss"), ("xreln", "vss", "hld_b", "rel"),
               ("jumper", "vss"),
               ("xcbd", "vss", "pre", "cbb"), ("xcbr", "vss", "rel", "cbb")]),
    dict(name="bootstrap p", flip=True, side=[
        ("gap", 1.0),
        ("well", "cbt", [("tie", "cbt", "back"), ("xpre", "pmid", "pre_b", "vdd"), ("xprot", "pmid", "guard", "gate"),
                         ("xrech", "cbt", "gate", "vdd"), ("tie", "cbt", "back"),
                         ("xlift", "cbt", "lift", "gate"), ("xguard", "gate", "lift", "guard")]),
        ("jumper", "gate"), ("jumper", "vdd"),
        ("well", "vdd", [("tie", "vdd", "back"), ("xlifth", "vdd", "hld_b", "lift"),
                         ("xliftp", "vdd", "pre_b", "lift"), ("xtglp", "cbb", "trk_b", "lift"),
                         ("xtgbp", "cbb", "trk_b", "vin"), ("xrelp", "vdd", "hld_b", "rel"), ("tie", "vdd", "back")])]),
    dict(name="top-plate p", flip=False, well="vdd",
         centre=("xweak", "vdd", "drvw", "topw", "vdd"),
         side=[("tie", "vdd", "back"), ("xstrong", "vdd", "drvs", "top"),
               ("xsp3", "vdd", "ss2", "drvs"), ("xsp2", "vdd", "ss1", "ss2"),
               ("xsp1", "vdd", "rst", "ss1"), ("xwp3", "vdd", "sw2", "drvw"),
               ("xwp2", "vdd", "sw1", "sw2"), ("xwp1", "vdd", "smp", "sw1"),
               ("tie", "vdd", "back")]),
    dict(name="top-plate n", flip=True,
         side=[("gap", 1.0), ("xrw", "top", "topw"),
               ("align", "xsp3"), ("xsn3", "vss", "ss2", "drvs"), ("xsn2", "vss", "ss1", "ss2"),
               ("xsn1", "vss", "rst", "ss1"), ("align", "xwp3"), ("xwn3", "vss", "sw2", "drvw"),
               ("xwn2", "vss", "sw1", "sw2"), ("xwn1", "vss", "smp", "sw1")]),
]

# Channels between the rows, bottom up, as Metal2 tracks from the bottom.
# Names on one track share it and must not overlap; a plain side net stands
# for both sides' copies. The outer channels start and end on the tie ring.
# The two sides' copies of a net that crosses the centre lie in mirror order
# (gate_p, guard_p, botp, botn, guard_n, gate_n), so that each couples to
# similar neighbours.
# Nets of the row below lie low in a channel, those of the row above high,
# and no two nets that switch together lie side by side. CB's bottom lies
# between vss and rel, away from the phases that fall at the end of track,
# because every kick below VSS there lands across xcbd and xtglp. The lift
# and the guard float between pre falling and trk rising, so neither lies
# beside pre or trk. The lift lies between rel and vdd, which are both still
# at that instant, and rel rises at the start of hold just ahead of xlifth,
# which must raise the lift before the gate's pull-down may act. Each guard
# lies between its gate and its bottom plate. With the lift beside trk and a
# guard beside pre, the wiring of an earlier bootstrap kicked the lift 0.1 V
# above VDD and the guard 80 mV below VSS at that instant.
CHANNELS = [
    ["vss", "tlm", "gdmid_p guard_p lift_p", "inp", "gmid", "inn", "gdmid_n guard_n lift_n"],
    ["vss", "cbb", "rel", "lift", "gdlow inp inn", "pre", "vdd", "gate_p", "guard_p", "botp", "botn", "guard_n",
     "gate_n", "hld_b", "trk", "trk_b", "pre_b"],
    ["gate", "pmid", "cbt", "cbb", "vdd"],
    ["drvw_p", "topw_p", "topp topn", "topw_n", "drvw_n", "drvs", "ss2 sw2", "ss1 sw1", "rst", "smp"],
    ["vss"],
]
# Channels that each CB plate is tied to
CB_TIES = {"cbb": [1, 2], "cbt": [2]}

# Layers
ACTIV, POLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
CUTS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
M1, M2, M3, M4, M5, TM1 = METALS

GRID = 0.005
PITCH = 0.8  # of the Metal2 tracks
WIRE = 0.3
GAP = 0.5  # between the parts of a row, 0.9 between thick-oxide ones
CLEAR = 0.6  # from a row's metal to the nearest track
VDD_STRAP = 4.5  # width of the Metal4 vdd strap
PI = 3.141592653589793


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def via(cell, x, y, low, high, pad=0.4):
    """Cuts from metal index low up to high at (x, y), with pads on the metals in between."""
    for level in range(low, high):
        half = 0.21 if level == 4 else 0.095
        rect(cell, CUTS[level], x - half, y - half, x + half, y + half)
    for level in range(low + 1, high):
        rect(cell, METALS[level], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def label(cell, net, metal, x, y):
    layer = METALS[metal][0]
    rect(cell, (layer, 2), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=layer, texttype=25))


def boxes(cell, layer):
    found = set()
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.add((snap(x0), snap(y0), snap(x1), snap(y1)))
    return sorted(found)


# Kit PCells, one variant at a time

class Kit:
    def __init__(self):
        self.library = kdb.Library.library_by_name("SG13_dev")
        self.layout = kdb.Layout()
        self.cells = {}

    def cell(self, pcell, **params):
        key = (pcell, *sorted(params.items()))
        if key not in self.cells:
            declaration = self.library.layout().pcell_declaration(pcell)
            values = {p.name: p.default for p in declaration.get_parameters()} | params
            source = self.layout.cell(self.layout.add_pcell_variant(self.library, declaration.id(), values))
            name = "_".join([pcell, *(f"{k}{v}" for k, v in sorted(params.items()))]).replace(".", "p")
            cell = gdstk.Cell(name)
            for index in self.layout.layer_indexes():
                info = self.layout.get_info(index)
                for polygon in kdb.Region(source.begin_shapes_rec(index)).each():
                    points = [(p.x * self.layout.dbu, p.y * self.layout.dbu) for p in polygon.to_simple_polygon().each_point()]
                    cell.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
            self.cells[key] = cell
        return self.cells[key]


# Parts of a row, drawn with the back edge of their Activ on y = 0

class Device:
    """A transistor with its gate strap and its two source/drain bars."""

    def __init__(self, kit, name, pcell, width, length, fingers, dummy=False):
        self.cell = gdstk.Cell(name)
        core = kit.cell(pcell, w=f"{width:g}u", l=f"{length:g}u", ng=str(fingers))
        self.cell.add(gdstk.Reference(core))
        top = snap(width / fingers)
        strips = [box for box in boxes(core, M1) if box[1] == 0 and box[3] == top]
        gates = [box for box in boxes(core, POLY) if box[1] < 0]

        # gate strap, contacted beyond the first strip
        rect(self.cell, POLY, -0.53, top + 0.10, gates[-1][2], top + 0.40)
        rect(self.cell, CONT, -0.46, top + 0.17, -0.30, top + 0.33)
        rect(self.cell, M1, -0.53, top + 0.10, -0.23, top + 0.40)

        # back bar on the even strips, front bar on the odd ones
        back, front = strips[0::2], strips[1::2]
        for x0, _, x1, _ in back:
            rect(self.cell, M1, x0, -0.70, x1, 0)
        for x0, _, x1, _ in front:
            rect(self.cell, M1, x0, top, x1, top + 0.90)
        back_x = snap((back[0][0] + back[-1][2]) / 2)
        front_x = snap((front[0][0] + front[-1][2]) / 2)
        rect(self.cell, M1, min(back[0][0], back_x - 0.2), -0.70, max(back[-1][2], back_x + 0.2), -0.40)
        rect(self.cell, M1, min(front[0][0], front_x - 0.2), top + 0.60, max(front[-1][2], front_x + 0.2), top + 0.90)
        self.pins = {"back": (back_x, -0.55), "gate": (-0.38, top + 0.25), "front": (front_x, top + 0.75)}
        self.bars = {"back": (min(back[0][0], back_x - 0.2), max(back[-1][2], back_x + 0.2), -0.55),
                     "front": (min(front[0][0], front_x - 0.2), max(front[-1][2], front_x + 0.2), top + 0.75)}

        # A dummy ties its gate and both bars together on its outer edge
        if dummy:
            rect(self.cell, M1, -0.53, -0.70, -0.23, top + 0.90)
            rect(self.cell, M1, -0.53, -0.70, back_x, -0.40)
            rect(self.cell, M1, -0.53, top + 0.60, front_x, top + 0.90)
            self.pins = {"back": self.pins["back"]}

        if pcell.endswith("HV"):
            (x0, y0), (x1, y1) = self.cell.bounding_box()
            rect(self.cell, TGO, x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)
        (x0, _), (x1, _) = self.cell.bounding_box()
        self.left, self.right, self.height = snap(x0), snap(x1), top
        self.space = GAP + 0.4 * pcell.endswith("HV")
        self.wells = boxes(self.cell, NWELL)


class Resistor:
    """A straight rppd lying across the row, its inner head towards the centre line."""

    def __init__(self, kit, name, width, length):
        self.cell = gdstk.Cell(name)
        core = kit.cell("rppd", w=f"{width:g}u", l=f"{length:g}u", b="0")
        self.cell.add(gdstk.Reference(core, (length, 0), rotation=PI / 2))
        heads = boxes(self.cell, M1)
        middle = snap(width / 2)
        self.pins = {"outer": (snap((heads[0][0] + heads[0][2]) / 2), middle),
                     "inner": (snap((heads[-1][0] + heads[-1][2]) / 2), middle)}
        (x0, _), (x1, _) = self.cell.bounding_box()
        self.left, self.right, self.height = snap(x0), snap(x1), width
        self.space = GAP
        self.wells = []
        self.bars = {}


class Tie:
    """An n-well tie: Activ with four contacts under Metal1, in its own n-well."""

    def __init__(self):
        self.cell = gdstk.Cell("ntie")
        rect(self.cell, ACTIV, 0, 0, 0.64, 0.64)
        for x in (0.07, 0.41):
            for y in (0.07, 0.41):
                rect(self.cell, CONT, x, y, x + 0.16, y + 0.16)
        rect(self.cell, M1, 0, 0, 0.64, 0.64)
        rect(self.cell, NWELL, -0.24, -0.24, 0.88, 0.88)
        self.pins = {"back": (0.32, 0.32), "front": (0.32, 0.32)}
        self.left, self.right, self.height = -0.24, 0.88, 0.64
        self.space = GAP
        self.wells = [(-0.24, -0.24, 0.88, 0.88)]
        self.bars = {}


# Nets

def side_net(net, side):
    if net in SHARED:
        return net
    if net in PORTS:
        return PORTS[net] + side
    return f"{net}_{side}"


def track_names(entry):
    names = []
    for word in entry.split():
        whole = word in SHARED or word[-2:] in ("_p", "_n") or word[:-1] in PORTS.values()
        names += [word] if whole else [side_net(word, "p"), side_net(word, "n")]
    return names


# The pair

class Pair:
    def __init__(self, moves=None):
        self.kit = Kit()
        self.top = gdstk.Cell("sarp_pair")
        self.parts = {}
        self.pins = []  # (net, x, y, row, up, centre)
        self.bars = []  # (net, row, x0, x1, y) of the source and drain bars
        self.wells = []  # (net, box)
        self.spans = {}  # (channel, net): x0, x1, y of each track
        self.jumpers = []  # (net, x, row, key)
        self.moves = moves or {}  # jumpers that an earlier drawing moved, by key
        self.moved = {}
        self.extent = 0.0
        self.outers = {}  # where each device of the p side starts, from the centre line
        self.half_widths = {}  # of the centre part of each row that has one

    def part(self, name, dummy=False, half=False):
        key = (name, dummy, half)
        if key not in self.parts:
            if name == "tie":
                self.parts[key] = Tie()
            elif DEVICES[name][0] == "rppd":
                _, width, length, fingers = DEVICES[name]
                if fingers != 1 or half or dummy:
                    raise SystemExit(f"{name}: a resistor is drawn whole and straight")
                self.parts[key] = Resistor(self.kit, name, width, length)
            else:
                pcell, width, length, fingers = DEVICES[name]
                if half:
                    width, fingers = width / 2, fingers // 2
                if dummy:
                    width, fingers = width / fingers, 1
                self.parts[key] = Device(self.kit, name + "_half" * half + "_dummy" * dummy, pcell, width, length, fingers, dummy)
        return self.parts[key]

    def place(self, part, outer, left, base, flip, row, nets, centre=False, mirror=None):
        """Put a part outer um from the centre line, on the left or on the right, where it is
        mirrored unless told otherwise; returns its n-wells."""
        mirror = not left if mirror is None else mirror
        sign_x, sign_y = (-1 if mirror else 1), (-1 if flip else 1)
        if left:
            origin = snap(-outer + part.left if mirror else -outer - part.right)
        else:
            origin = snap(outer + part.right if mirror else outer - part.left)
        self.top.add(gdstk.Reference(part.cell, (origin, base), rotation=PI if mirror else 0, x_reflection=mirror != flip))
        for face, net in nets.items():
            x, y = part.pins[face]
            up = (face == "back") == flip
            self.pins.append((net, snap(origin + sign_x * x), snap(base + sign_y * y), row, up, centre))
            if face in part.bars:
                x0, x1, y = part.bars[face]
                self.bars.append((net, row, *sorted((snap(origin + sign_x * x0), snap(origin + sign_x * x1))), snap(base + sign_y * y)))
        return [(min(a, c), min(b, d), max(a, c), max(b, d)) for a, b, c, d in
                ((origin + sign_x * x0, base + sign_y * y0, origin + sign_x * x1, base + sign_y * y1) for x0, y0, x1, y1 in part.wells)]

    def row(self, index, spec, base):
        flip, wells, outer = spec["flip"], [], 0.0
        if spec.get("centre"):
            name, back, gate, front, dummy_net = spec["centre"]
            for left in (True, False):
                outer = self.part(name, half=True).space / 2
                # The inner halves turn their gate contacts to the centre line, so that no
                # gate contact sits beside the other side's half.
                for side in "np":
                    part = self.part(name, half=True)
                    nets = {"back": side_net(back, side), "gate": side_net(gate, side), "front": side_net(front, side)}
                    wells += self.place(part, outer, left, base, flip, index, nets, centre=True, mirror=left == (side == "n"))
                    outer += part.right - part.left + part.space
                part = self.part(name, dummy=True)
                wells += self.place(part, outer, left, base, flip, index, {"back": dummy_net}, centre=True)
                outer += part.right - part.left + part.space
            self.half_widths[index] = outer
        for left, side in ((True, "p"), (False, "n")):
            self.side(index, spec["side"], outer, left, side, base, flip, wells if spec.get("well") else None)
        if spec.get("well"):
            self.well(wells, spec["well"])

    def side(self, index, entries, outer, left, side, base, flip, wells):
        for entry in entries:
            kind = entry[0]
            if kind == "gap":
                outer += entry[1]
            elif kind == "align":
                outer = max(outer, self.outers[entry[1]])
            elif kind == "jumper":
                x = snap(-(outer + 0.6) if left else outer + 0.6)
                self.jumpers.append((side_net(entry[1], side), self.moves.get((x, index), x), index, (x, index)))
                outer += 1.2
            elif kind == "well":
                group = []
                outer = self.side(index, entry[2], outer, left, side, base, flip, group)
                self.well(group, side_net(entry[1], side))
            else:
                part = self.part(kind)
                if kind == "tie":
                    nets = {entry[2]: side_net(entry[1], side)}
                elif isinstance(part, Resistor):
                    nets = {"outer": side_net(entry[1], side), "inner": side_net(entry[2], side)}
                else:
                    nets = {"back": side_net(entry[1], side), "gate": side_net(entry[2], side), "front": side_net(entry[3], side)}
                placed = self.place(part, outer, left, base, flip, index, nets)
                self.outers[kind] = outer
                if wells is not None:
                    wells += placed
                outer += part.right - part.left + part.space
        self.extent = max(self.extent, outer)
        return outer

    def well(self, boxes_, net):
        x0, y0 = min(b[0] for b in boxes_), min(b[1] for b in boxes_)
        x1, y1 = max(b[2] for b in boxes_), max(b[3] for b in boxes_)
        rect(self.top, NWELL, x0, y0, x1, y1)
        self.wells.append((net, (x0, y0, x1, y1)))

    # channels

    def track(self, channel, net):
        for entry, y in zip(CHANNELS[channel], self.ys[channel]):
            if net in track_names(entry):
                return y
        raise SystemExit(f"channel {channel} has no track for {net}")

    def channel(self, index):
        pins = [pin for pin in self.pins if (pin[3] == index - 1 and pin[4]) or (pin[3] == index and not pin[4])]
        for track, (entry, y) in enumerate(zip(CHANNELS[index], self.ys[index])):
            taken = []
            for net in track_names(entry):
                own = [pin for pin in pins if pin[0] == net]
                xs = [pin[1] for pin in own]
                xs += [x for name, x, row, _ in self.jumpers if name == net and row in (index - 1, index)]
                xs += [x for name, channel, x in self.stacks if name == net and channel == index]
                if not xs:
                    raise SystemExit(f"channel {index}: {net} has a track and no pin")
                for pin in own:
                    if pin[5]:
                        xs += [-self.half_widths[pin[3]], self.half_widths[pin[3]]]
                x0, x1 = min(xs) - 0.15, max(xs) + 0.15
                if net == "vss" and index in (0, len(CHANNELS) - 1):
                    x0, x1 = -self.ring_x, self.ring_x
                    for step in range(1, int(2 * self.ring_x)):
                        via(self.top, x0 + step, y, 0, 1)
                if any(x0 < b + 0.5 and a < x1 + 0.5 for a, b in taken):
                    raise SystemExit(f"channel {index}: {net} overlaps another net on track {track}")
                taken.append((x0, x1))
                rect(self.top, M2, x0, y - WIRE / 2, x1, y + WIRE / 2)
                self.ends[net] = self.ends.get(net, (x0, x1, y))
                self.spans[index, net] = (x0, x1, y)

                # stubs: Metal1 up from the row below, Metal3 down from the row above
                on_ring = net == "vss" and index in (0, len(CHANNELS) - 1)
                for _, x, pin_y, _, up, _ in own:
                    if up:
                        self.vertical(M1, net, x, pin_y, y)
                        if not on_ring:
                            via(self.top, x, y, 0, 1)
                    else:
                        via(self.top, x, pin_y, 0, 2)
                        self.vertical(M3, net, x, y, pin_y)
                        via(self.top, x, y, 1, 2)
        left = [pin for pin in pins if pin[0] not in {n for e in CHANNELS[index] for n in track_names(e)}]
        if left:
            raise SystemExit(f"channel {index}: no track for {sorted({pin[0] for pin in left})}")

    def jumper(self, net, x, row, key):
        """Metal3 across a row, between its net's tracks in the channels below and above.

        It joins a stub of its own net in line with it, or else moves up to
        1 um along the row, outwards first so that both sides move alike,
        until it clears the stubs of other nets. A jumper that moved is
        noted, and the pair is drawn again so that its tracks reach it.
        """
        low, high = self.track(row, net), self.track(row + 1, net)
        above = [pin[1] for pin in self.pins if pin[0] == net and pin[3] == row + 1 and not pin[4] and abs(pin[1] - x) < 0.6]
        outwards = 1 if x > 0 else -1
        places = above[:1] + [snap(x + sign * outwards * step * 0.05) for step in range(21) for sign in (1, -1)]
        place = next((place for place in places if not self.crowds(M3, net, place, low, high)), x)
        if place != x:
            self.moved[key] = x = place
        via(self.top, x, low, 1, 2)
        via(self.top, x, high, 1, 2)
        self.vertical(M3, net, x, low, high)

    def crowds(self, layer, net, x, y0, y1):
        y0, y1 = min(y0, y1) - WIRE / 2, max(y0, y1) + WIRE / 2
        for other, ox, oy0, oy1 in self.verticals.get(layer, []):
            if (other, ox) != (net, x) and abs(ox - x) < WIRE + 0.25 and y0 < oy1 + 0.25 and oy0 < y1 + 0.25:
                return f"{net} at x = {x:g} crowds {other} at x = {ox:g} on layer {layer[0]}"
        return None

    def vertical(self, layer, net, x, y0, y1):
        """A vertical wire, refused where it would touch or crowd another one on its layer."""
        if problem := self.crowds(layer, net, x, y0, y1):
            raise SystemExit(problem)
        self.verticals.setdefault(layer, []).append((net, x, min(y0, y1) - WIRE / 2, max(y0, y1) + WIRE / 2))
        rect(self.top, layer, x - WIRE / 2, min(y0, y1) - WIRE / 2, x + WIRE / 2, max(y0, y1) + WIRE / 2)

    # sampling capacitors

    def capacitors(self, left):
        """One CB: its units, the top plate on TopMetal1 over them, the bottom plate on Metal5."""
        sign = -1 if left else 1
        columns, rows = CB_UNITS
        inner = self.extent + 3.0  # inner edge of the Metal5 plate
        unit = self.kit.cell("cmim", w=f"{CB_UNIT:g}u", l=f"{CB_UNIT:g}u")
        pitch = CB_UNIT + 1.2
        height = rows * pitch - 1.2
        low, high = self.ys[0][0] + 1.5, self.ys[-1][0] - 1.5 - height
        if low > high:
            raise SystemExit("CB is taller than the rows beside it")
        bottom = snap(min(max((self.ys[1][0] + self.ys[2][-1]) / 2 - height / 2, low), high))
        for column in range(columns):
            near = inner + 0.6 + column * pitch
            for row in range(rows):
                self.top.add(gdstk.Reference(unit, (snap(-(near + CB_UNIT)) if left else snap(near + CB_UNIT), bottom + row * pitch),
                                             rotation=0 if left else PI, x_reflection=not left))
        far = inner + columns * pitch
        rect(self.top, M5, sign * inner, bottom - 0.6, sign * far, bottom + height + 0.6)
        rect(self.top, TM1, sign * (inner + 0.65), bottom + 0.05, sign * (far - 0.65), bottom + height - 0.05)

        # bottom plate down to its tracks, top plate through a Metal5 island
        side = "p" if left else "n"
        x_bottom, x_top = snap(sign * (self.extent + 2.5)), snap(sign * (self.extent + 1.0))
        for channel in CB_TIES["cbb"]:
            y = self.track(channel, side_net("cbb", side))
            via(self.top, x_bottom, y, 1, 4)
            rect(self.top, M5, x_bottom - sign * 0.25, y - 0.4, sign * inner, y + 0.4)
            self.stacks.append((side_net("cbb", side), channel, x_bottom))
        for channel in CB_TIES["cbt"]:
            y = self.track(channel, side_net("cbt", side))
            via(self.top, x_top, y, 1, 5)
            rect(self.top, M5, x_top - 0.5, y - 0.5, x_top + 0.5, y + 0.5)
            rect(self.top, TM1, x_top - sign * 0.7, y - 0.82, sign * (inner + 0.7), y + 0.82)
            self.stacks.append((side_net("cbt", side), channel, x_top))
        return far

    # supply straps

    def straps(self):
        """vdd on Metal4 over the top-plate PMOS sources, vss on Metal4 over the tie ring."""
        row = [spec["name"] for spec in ROWS].index("top-plate p")
        x0, x1, y = self.spans[row, "vdd"]
        bars = [bar for bar in self.bars if bar[:2] == ("vdd", row)]
        x0, x1 = min(x0, *(bar[2] for bar in bars)), max(x1, *(bar[3] for bar in bars))
        top = max(bar[4] for bar in bars) + 0.15

        # Metal2 and Metal3 band from the channel's vdd track up over the source bars
        for layer in (M2, M3):
            rect(self.top, layer, x0, y - WIRE / 2, x1, top)

        # Via1 along every source bar, clear of the cut under its own pin
        for _, _, a, b, bar_y in bars:
            pins = [pin[1] for pin in self.pins if pin[0] == "vdd" and pin[3] == row and pin[2] == bar_y]
            count = int((b - a - 0.29) / 0.41) + 1
            for step in range(count):
                x = snap((a + b) / 2 + (step - (count - 1) / 2) * 0.41)
                if all(abs(x - pin) >= 0.41 for pin in pins):
                    rect(self.top, CUTS[0], x - 0.095, bar_y - 0.095, x + 0.095, bar_y + 0.095)

        # Via2 and Via3 in two rows over the band, clear of the stubs' cuts
        stubs = [x for _, x, y0, y1 in self.verticals[M3] if y0 <= y <= y1]
        for row_y in (y, y + 0.45):
            for step in range(int((x1 - 0.2) / 0.41) + 1):
                for x in (snap(0.205 + step * 0.41), snap(-0.205 - step * 0.41)):
                    if x0 + 0.2 <= x <= x1 - 0.2 and all(abs(x - stub) >= 0.45 for stub in stubs):
                        for cut in CUTS[1:3]:
                            rect(self.top, cut, x - 0.095, row_y - 0.095, x + 0.095, row_y + 0.095)

        # Metal4 strap over the band, ending short of the CB stacks
        edge = self.extent
        rect(self.top, M4, -edge, y - WIRE / 2, edge, y - WIRE / 2 + VDD_STRAP)
        for x in (-edge + 0.3, edge - 0.3):
            label(self.top, "vdd", 3, x, y + VDD_STRAP / 2)

        # vss: Metal4 over the ring, down to its Metal2 tracks wherever Metal3 is free
        y0, y1, ring = self.ys[0][0], self.ys[-1][0], self.ring_x
        rect(self.top, M4, -ring - 0.8, y0 - 1.1, ring + 0.8, y0 + 0.5)
        rect(self.top, M4, -ring - 0.8, y1 - 0.5, ring + 0.8, y1 + 1.1)
        for x in (-ring, ring):
            rect(self.top, M4, x - 0.8, y0 - 1.1, x + 0.8, y1 + 1.1)
            label(self.top, "vss", 3, x, y0 - 0.3)
        for y in (y0, y1):
            for x in [sign * (step + 0.5) for step in range(int(ring - 1)) for sign in (1, -1)]:
                if not any(abs(x - ox) < 0.6 and oy0 < y + 0.5 and y - 0.5 < oy1 for _, ox, oy0, oy1 in self.verticals[M3]):
                    via(self.top, x, y, 1, 3)

    # substrate tie ring

    def ring(self, x, y0, y1):
        for a, b, c, d in ((-x, y0, x, y0), (-x, y1, x, y1), (-x, y0, -x, y1), (x, y0, x, y1)):
            rect(self.top, ACTIV, a - 0.3, b - 0.3, c + 0.3, d + 0.3)
            rect(self.top, PSD, a - 0.33, b - 0.33, c + 0.33, d + 0.33)
            rect(self.top, M1, a - 0.3, b - 0.3, c + 0.3, d + 0.3)
        for y in (y0, y1):
            for step in range(int((2 * x) / 0.5)):
                cx = -x + 0.1 + step * 0.5
                rect(self.top, CONT, cx - 0.08, y - 0.08, cx + 0.08, y + 0.08)
        for side in (-x, x):
            for step in range(1, int((y1 - y0) / 0.5)):
                cy = y0 + step * 0.5
                if cy < y1 - 0.4:
                    rect(self.top, CONT, side - 0.08, cy - 0.08, side + 0.08, cy + 0.08)

    def build(self):
        # heights of the rows, and the track positions of the channels between them
        self.ys, self.bases, y = [], [], 0.0
        for index, channel in enumerate(CHANNELS):
            self.ys.append([snap(y + track * PITCH) for track in range(len(channel))])
            if index == len(ROWS):
                break
            spec = ROWS[index]
            height = max(self.height(entry) for entry in spec["side"] + ([spec["centre"]] if spec.get("centre") else []))
            last = self.ys[-1][-1] + WIRE / 2 + CLEAR
            base = snap(last + height + 0.95 if spec["flip"] else last + 0.75)
            self.bases.append(base)
            y = base + 0.75 + CLEAR + WIRE / 2 if spec["flip"] else base + height + 0.95 + CLEAR + WIRE / 2
        self.ys[-1] = [snap(self.ys[-1][0] + 0.6)]

        for index, spec in enumerate(ROWS):
            self.row(index, spec, self.bases[index])
        self.stacks = []
        far = max(self.capacitors(True), self.capacitors(False))
        self.ring_x = snap(far + 1.5)
        self.ring(self.ring_x, self.ys[0][0], self.ys[-1][0])

        self.ends, self.verticals = {}, {}
        for index in range(len(CHANNELS)):
            self.channel(index)
        for jumper in self.jumpers:
            self.jumper(*jumper)
        self.straps()

        # ports, each labelled at the outer end of its track
        for net in ["inp", "inn", "botp", "botn", "topp", "topn", "cbtp", "cbtn", "pre", "pre_b", "trk", "trk_b", "hld_b", "smp", "rst"]:
            x0, x1, y = self.ends[net]
            label(self.top, net, 1, x1 - 0.15 if net.endswith("n") and net[:-1] in PORTS.values() else x0 + 0.15, y)
        return self.top

    def junctions(self):
        """Area (um2) and perimeter (um) of each merged n-well on a CB top, by net."""
        region = kdb.Region()
        for polygon in self.top.get_polygons(layer=NWELL[0], datatype=NWELL[1]):
            region.insert(kdb.Polygon([kdb.Point(round(x * 1000), round(y * 1000)) for x, y in polygon.points]))
        found = []
        for polygon in region.merged().each():
            nets = {net for net, (x0, y0, x1, y1) in self.wells
                    if polygon.inside(kdb.Point(round((x0 + x1) * 500), round((y0 + y1) * 500)))}
            if len(nets) != 1:
                raise SystemExit(f"an n-well at {polygon.bbox()} holds the wells of {sorted(nets) or 'no net'}")
            net = nets.pop()
            if net.startswith(PORTS["cbt"]):
                found.append((net, polygon.area() * 1e-6, polygon.perimeter() * 1e-3))
        return sorted(found, reverse=True)

    def height(self, entry):
        if entry[0] == "well":
            return max(self.height(one) for one in entry[2])
        if entry[0] in ("gap", "jumper", "align"):
            return 0
        if entry[0] == "tie":
            return 0.64
        _, width, _, fingers = DEVICES[entry[0]]
        return width / fingers


def write_wells(path, junctions):
    """The n-well junctions on the CB tops as the kit's ddnwpsub, whose w and l give the drawn area and perimeter."""
    lines = ["* sarp_pair_wells: generated by layout/sarp_pair.py (make layout), do not edit",
             "* Junctions to the substrate of sarp_pair's n-wells on CB's top, which the extraction leaves out",
             ".subckt sarp_pair_wells cbtp cbtn vss"]
    for index, (net, area, perimeter) in enumerate(junctions):
        half = perimeter / 4
        if half * half >= area:
            width, length = half + math.sqrt(half * half - area), half - math.sqrt(half * half - area)
        else:
            lines.append("* no rectangle has this area and perimeter: w = l keeps the area, the perimeter is the nearest")
            width = length = math.sqrt(area)
        lines.append(f"xwell{index} {net} vss ddnwpsub w={width:.4f}u l={length:.4f}u ; {area:.3f} um2, {perimeter:.3f} um")
    lines.append(".ends sarp_pair_wells")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default="build/gds/sarp_pair.gds")
    parser.add_argument("--wells", default=str(Path(__file__).resolve().parent.parent / "spice/sarp_pair_wells.spice"))
    args = parser.parse_args()
    moves = {}
    for _ in range(3):
        pair = Pair(moves)
        top = pair.build()
        if not pair.moved:
            break
        moves |= pair.moved
    else:
        raise SystemExit("the jumpers found no place to stay")
    library = gdstk.Library("sarp_pair", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.output)
    write_wells(args.wells, pair.junctions())
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{args.output}: {x1 - x0:.1f} um x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
