#!/usr/bin/env python3
# ==============================================================================
# alcap_core.py    amplifier core under its MIM array, kit PCells and gdstk
# ==============================================================================

import os
import pathlib
import sys
import tempfile

import gdstk

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

# The kit's PCell library writes each preprocessed module to
# <temp dir>/<module>_pre.py, runs it and deletes it. Two layout builds at once
# (sign-off builds its faults side by side) would delete each other's copies,
# so this run takes a temp dir of its own before the import.
_PRIVATE_TMP = tempfile.TemporaryDirectory(prefix="alcap_layout_")
tempfile.tempdir = _PRIVATE_TMP.name

import klayout.db as kdb  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUT_GDS = ROOT / "build/gds/alcap_core.gds"

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# name: (PCell, total width um, length um, fingers, drain, gate, source, bulk)
# Every finger is W/fingers wide. MIN and MIP are 28 fingers of 7.145 um, so
# 200.06 um stands for the schematic's 200 um, within LVS's 1%. MD are the
# pair's dummies, shorted to TAIL, which LVS drops. RT is one chain of fingers
# in series from T to VT, drawn as two rows that meet on RTM.
DEVICES = {
    "MTN": ("nmos",   4.0,   8.0,  1,  "TN",   "VBN",  "STN",   "VSS"),
    "MTC": ("nmos",   40.0,  2.0,  8,  "VBT",  "VBN",  "TN",    "VSS"),
    "MTM": ("pmosHV", 32.0,  8.0,  4,  "VBT",  "VBT",  "VDD",   "VDD"),
    "MT":  ("pmosHV", 168.0, 4.0,  8,  "TAIL", "VBT",  "VDD",   "VDD"),
    "MIN": ("pmosHV", 200.06, 1.0, 28, "FOUT", "X",    "TAIL",  "TAIL"),
    "MIP": ("pmosHV", 200.06, 1.0, 28, "FREF", "REF",  "TAIL",  "TAIL"),
    "MD":  ("pmosHV", 71.45, 1.0,  10, "TAIL", "TAIL", "TAIL",  "TAIL"),
    "MSR": ("nmos",   24.0,  8.0,  4,  "FREF", "VBN",  "SREF",  "VSS"),
    "MSO": ("nmos",   24.0,  8.0,  4,  "FOUT", "VBN",  "SOUT",  "VSS"),
    "MCR": ("nmos",   8.0,   8.0,  2,  "DREF", "VBNC", "FREF",  "VSS"),
    "MCO": ("nmos",   8.0,   8.0,  2,  "OUT",  "VBNC", "FOUT",  "VSS"),
    "MPR": ("pmos",   32.0,  8.0,  4,  "PREF", "DREF", "VDD",   "VDD"),
    "MPO": ("pmos",   32.0,  8.0,  4,  "POUT", "DREF", "VDD",   "VDD"),
    "MQR": ("pmos",   4.0,   2.0,  2,  "DREF", "VBPC", "PREF",  "VDD"),
    "MQO": ("pmos",   4.0,   2.0,  2,  "OUT",  "VBPC", "POUT",  "VDD"),
    "R":   ("pmosHV", 0.3,   2.0,  1,  "X",    "T",    "Y",     "Y"),
    "RTA": ("pmosHV", 2.4,   2.0,  8,  "RTM",  "VTG",  "T",     "VT"),
    "RTB": ("pmosHV", 2.4,   2.0,  8,  "RTM",  "VTG",  "VT",    "VT"),
    "LS":  ("nmos",   0.5,   8.0,  1,  "VDD",  "OUT",  "Y",     "VSS"),
    "LSI": ("nmos",   1.0,   8.0,  1,  "Y",    "VBLS", "VSS",   "VSS"),
    "SX":  ("nmosHV", 0.3,   0.45, 1,  "X",    "RST",  "REF",   "VSS"),
    "ST":  ("nmosHV", 0.3,   0.45, 1,  "T",    "RST",  "VT",    "VSS"),
    "F":   ("nmosHV", 0.6,   8.0,  1,  "X",    "GF",   "Y",     "VSS"),
    "FD1": ("nmosHV", 0.3,   4.0,  1,  "FM",   "GD",   "X",     "VSS"),
    "FD2": ("nmosHV", 0.3,   4.0,  1,  "X",    "GD",   "FM",    "VSS"),
    "FBN": ("nmos",   0.3,   0.13, 1,  "FB",   "FAST", "VSS",   "VSS"),
    "FBP": ("pmos",   0.3,   0.13, 1,  "FB",   "FAST", "VDD",   "VDD"),
    "GFN": ("nmosHV", 0.3,   0.45, 1,  "GF",   "FB",   "VSS",   "VSS"),
    "GFP": ("pmos",   0.3,   0.13, 1,  "GF",   "FB",   "VFAST", "VFAST"),
    "GDN": ("nmosHV", 0.3,   0.45, 1,  "GD",   "FAST", "VSS",   "VSS"),
    "GDP": ("pmos",   0.3,   0.13, 1,  "GD",   "FAST", "VFAST", "VFAST"),
    "SON": ("nmos",   1.0,   0.13, 1,  "OUT",  "RST",  "VOREF", "VSS"),
    "SOP": ("pmos",   1.0,   0.13, 1,  "OUT",  "RSTB", "VOREF", "VDD"),
    "RBN": ("nmos",   0.3,   0.13, 1,  "RSTB", "RST",  "VSS",   "VSS"),
    "RBP": ("pmos",   0.3,   0.13, 1,  "RSTB", "RST",  "VDD",   "VDD"),
}
SERIES = ("RTA", "RTB")

# name: (PCell, width um, total length um, bars, end, end)
# The bars of one resistor are in series, which LVS merges back into one.
RESISTORS = {
    "RTN": ("rhigh", 1.0, 181.0, 3, "STN",  "VSS"),
    "RSR": ("rhigh", 1.0, 30.0,  2, "SREF", "VSS"),
    "RSO": ("rhigh", 1.0, 30.0,  2, "SOUT", "VSS"),
}
# resistors drawn side by side in one cell
RESISTOR_GROUPS = {
    "degeneration": ("RSR", "RSO"),
    "master":       ("RTN",),
}
BAR_PITCH = 1.82

# MIM units of 125 fF: (top plate on TopMetal1, bottom plate on Metal5, side um)
# C2 is two pairs of units in series whose top plates meet on XT, so that X
# and T face bottom plates only.
CAPACITORS = {
    "C1":  ("ELEC", "X",   9.08),
    "C2X": ("XT",   "X",   9.08),
    "C2T": ("XT",   "T",   9.08),
    "C3":  ("VSS",  "T",   9.08),
    "C4":  ("OUT",  "T",   9.08),
    "C5":  ("OUT",  "VSS", 9.08),
}

PORTS = ["ELEC", "REF", "RST", "FAST", "OUT", "VT", "VTG", "VBN", "VBNC", "VBP", "VBPC", "VBLS", "VOREF",
         "VFAST", "VDD", "VSS"]

# ------------------------------------------------------------------------------
# MIM array
# ------------------------------------------------------------------------------

# Top row first. The X plates (C1, C2X) fill the three left columns and the
# T plates (C2T, C3, C4) the two middle columns of the right half, so X meets
# T along one straight gap, which holds a grounded Metal5 guard. C2 and C4
# have C1 and C3 units on every side. No OUT top plate sits beside an X
# bottom plate: the slot left of the lowest C1 row stays empty and its C5 unit
# is placed below the array, and a wide gap parts that row from the C5 row.
ARRAY = [
    ["C1", "C1", "C1",  "C3",  "C3", "C5"],
    ["C1", "C1", "C1",  "C4",  "C3", "C5"],
    ["C1", "C1", "C2X", "C2T", "C3", "C5"],
    ["C1", "C1", "C2X", "C2T", "C3", "C5"],
    ["--", "C1", "C1",  "C3",  "C3", "C5"],
    ["C5", "C5", "C5",  "C5",  "C5", "C5"],
    ["--", "--", "--",  "--",  "--", "C5"],
]

# Metal5 gap right of each column and below each row. A plate's exit (TopMetal1
# stub onto a TopVia1 outside the MIM) needs 2.2 um, for TM1.b to the next
# plate, and the guard 1.8 um, for M5.f on both sides.
COLUMN_GAPS = (0.62, 0.62, 1.8, 2.2, 2.2)
ROW_GAPS    = (0.62, 0.62, 0.62, 0.62, 2.2, 0.62)
GUARD_COLUMN = 2                        # guard in the gap right of this column
GUARD_ROW    = 5                        # down to the VSS bridge of this row
GUARD_WIDTH  = 0.6
ARRAY_TOP    = 80.0

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
NWELL, THICKGATEOX = (31, 0), (44, 0)
TEXT = {METAL1: 8, METAL2: 10, METAL3: 30, METAL4: 50, METAL5: 67, TOPMETAL1: 126}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


# ------------------------------------------------------------------------------
# Kit PCells
# ------------------------------------------------------------------------------

def make_pcells(wanted):
    """Each PCell is made once by KLayout, as a static cell of its own name, and read into gdstk."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    for name, (pcell, params) in wanted.items():
        variant = layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise SystemExit(f"the kit has no PCell {pcell}")
        static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
        static.name = name
        layout.delete_cell(variant.cell_index())
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "pcells.gds"
        layout.write(str(path))
        return {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}


def boxes_on(cell, layer):
    boxes = {tuple(map(tuple, polygon.bounding_box())) for polygon in cell.get_polygons()
             if (polygon.layer, polygon.datatype) == layer}
    return sorted(boxes)


def finger_width(device):
    _, width, _, fingers, *_ = DEVICES[device]
    return snap(width / fingers)


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def place(self, cell, x, y, rotation=0):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation))

    def rect(self, layer, x0, y0, x1, y1):
        corner0 = (snap(min(x0, x1)), snap(min(y0, y1)))
        corner1 = (snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.add(gdstk.rectangle(corner0, corner1, layer=layer[0], datatype=layer[1]))

    def box(self, layer, x, y, half_x, half_y=None):
        half_y = half_x if half_y is None else half_y
        self.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def via(self, cut, below, above, x, y):
        self.box(cut, x, y, 0.095)
        self.box(below, x, y, 0.155 if below == METAL1 else 0.15)
        self.box(above, x, y, 0.15)

    def via1(self, x, y):
        self.via(VIA1, METAL1, METAL2, x, y)

    def via2(self, x, y):
        self.via(VIA2, METAL2, METAL3, x, y)

    def via3(self, x, y):
        self.via(VIA3, METAL3, METAL4, x, y)

    def via4_array(self, x, y):
        for dx in (-0.21, 0.21):
            for dy in (-0.21, 0.21):
                self.box(VIA4, x + dx, y + dy, 0.095)
        self.box(METAL4, x, y, 0.36)
        self.box(METAL5, x, y, 0.36)

    def topvia1(self, x, y):
        self.box(TOPVIA1, x, y, 0.21)
        self.box(METAL5, x, y, 0.31)

    def poly_contact(self, x, y):
        self.box(GATPOLY, x, y, 0.18)
        self.box(CONT, x, y, 0.08)
        self.box(METAL1, x, y, 0.18)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer], texttype=25))


# ------------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------------

# A row is a list of groups, one well each: (well net or None, thick oxide,
# items). An item is a list of finger names drawn as one multi-finger PCell
# with shared diffusions, a tap ("ntap", net) or ("ptap", net), or a gap in um.
# Gates join on a poly strap above the row (below for the nets a row names in
# its "bottom" set); "pads" rows give every gate a pad of its own instead.

GATE_LEVEL  = 0.54                      # strap and pad centre beyond the Activ
BUS_PITCH   = 0.6
WELL_MARGIN = 0.62
TAP_GAP     = 0.6
ROW_GAP     = 0.4


def strip_nets(fingers):
    """Diffusion nets of a run of fingers that share their diffusions, left to right."""
    if fingers[0] in SERIES:
        _, _, _, _, drain, _, source, _ = DEVICES[fingers[0]]
        name = fingers[0] + "_"
        return [drain] + [f"{name}{index}" for index in range(1, len(fingers))] + [source]
    for first in (0, 1):
        nets, ok = [], True
        for number, finger in enumerate(fingers):
            _, _, _, _, drain, _, source, _ = DEVICES[finger]
            pair = (source, drain)
            if number == 0:
                left, right = pair if first == 0 else pair[::-1]
                nets += [left, right]
                continue
            if nets[-1] == pair[0]:
                nets.append(pair[1])
            elif nets[-1] == pair[1]:
                nets.append(pair[0])
            else:
                ok = False
                break
        if ok:
            return nets
    raise SystemExit(f"no shared diffusion fits the fingers {fingers}")


def strip_cell_name(fingers):
    kind, _, length, *_ = DEVICES[fingers[0]]
    width = finger_width(fingers[0])
    return f"{kind}_w{width:g}_l{length:g}_ng{len(fingers)}".replace(".", "p")


def wanted_pcells():
    wanted = {}
    for block in BLOCKS.values():
        for row in block["rows"]:
            for _, _, items in row["groups"]:
                for item in items:
                    if isinstance(item, list):
                        kind, _, length, *_ = DEVICES[item[0]]
                        width = finger_width(item[0])
                        wanted[strip_cell_name(item)] = (kind, {"w": f"{snap(width * len(item)):g}u",
                                                                 "l": f"{length:g}u", "ng": str(len(item))})
    for name, (kind, width, length, bars, *_) in RESISTORS.items():
        wanted[f"{name}_bar"] = (kind, {"w": f"{width:g}u", "l": f"{snap(length / bars):g}u", "b": "0"})

    # a 1 um tap keeps the ntap's nBuLay wide enough (NBL.a)
    wanted["ntap"] = ("ntap1", {"w": "1u", "l": "1u"})
    wanted["ptap"] = ("ptap1", {"w": "1u", "l": "1u"})
    for group, (*_, side) in CAPACITORS.items():
        wanted[f"cmim_{group}"] = ("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"})
    return wanted


class Row:
    """One row of devices on its own baseline, with its buses and gate straps, in a cell of its own."""

    def __init__(self, cells, spec, name):
        self.cell = gdstk.Cell(name)
        self.drawing, self.cells, self.spec = Drawing(self.cell), cells, spec
        self.buses, self.groups, self.pmos_runs = [], [], []
        self.bottom_gates = set(spec.get("bottom", ()))
        self.pads = spec.get("pads", False)
        self.contacts, self.gates = [], []
        x = spec.get("x0", 0.0)
        for well, thick, items in spec["groups"]:
            group_x0, run_x0, heights = x, None, [1.0]
            for item in items + [None]:
                is_pmos = isinstance(item, list) and DEVICES[item[0]][0].startswith("pmos")
                if run_x0 is not None and not is_pmos:
                    self.pmos_runs.append((run_x0, x - TAP_GAP))
                    run_x0 = None
                if item is None:
                    break
                if isinstance(item, (int, float)):
                    x += item - TAP_GAP
                    continue
                if isinstance(item, tuple):
                    x = self.place_tap(item, x) + TAP_GAP
                    continue
                if is_pmos and run_x0 is None:
                    run_x0 = x
                heights.append(finger_width(item[0]))
                x = self.place_strip(item, x) + TAP_GAP
            self.groups.append((well, thick, group_x0, x - TAP_GAP, max(heights)))
            x += spec.get("group_gap", 2.0) - TAP_GAP
        self.x1 = x
        self.draw_buses()
        for x0, x1 in self.pmos_runs:
            top = max(group[4] for group in self.groups)
            self.drawing.rect(PSD, x0 - 0.18, -0.4, x1 + 0.18, top + 0.4)

    def place_tap(self, item, x):
        kind, net = item
        self.drawing.place(self.cells[kind], x, 0.0)
        self.contacts.append((net, x + 0.5, "tap"))
        return x + 1.0

    def place_strip(self, fingers, x):
        cell = self.cells[strip_cell_name(fingers)]
        width = finger_width(fingers[0])
        self.drawing.place(cell, x, 0.0)
        strips = sorted({round((box[0][0] + box[1][0]) / 2, 4) for box in boxes_on(cell, METAL1)})
        polys = [box for box in boxes_on(cell, GATPOLY) if box[1][1] - box[0][1] > width]
        polys = sorted({(box[0][0], box[1][0]) for box in polys})
        nets = strip_nets(fingers)
        if len(strips) != len(nets) or len(polys) != len(fingers):
            raise SystemExit(f"unexpected PCell shapes for {fingers}")
        for net, strip_x in zip(nets, strips):
            if not net.startswith(tuple(name + "_" for name in SERIES)):
                self.contacts.append((net, x + strip_x, width))
            else:
                # an inner node of a series chain keeps its PCell strip, too small alone (M1.d)
                self.drawing.rect(METAL1, x + strip_x - 0.08, -0.15, x + strip_x + 0.08, width + 0.15)
        for finger, (gate_x0, gate_x1) in zip(fingers, polys):
            self.gates.append((DEVICES[finger][5], x + gate_x0, x + gate_x1, width))
        activ = max(boxes_on(cell, ACTIV), key=lambda box: box[1][0] - box[0][0])
        return x + activ[1][0]

    def draw_buses(self):
        drawing = self.drawing
        heights = [contact[2] for contact in self.contacts if contact[2] != "tap"] or [1.0]
        top, low = max(heights), min(heights)

        # source and drain: over the Activ where every finger is tall enough,
        # else on a channel below, reached by Metal1 from each strip
        nets = []
        for net, _, _ in self.contacts:
            if net not in nets:
                nets.append(net)
        nets = sorted(nets, key=lambda net: self.spec.get("order", []).index(net)
                      if net in self.spec.get("order", []) else 99)
        over = low - 0.7 >= BUS_PITCH * (len(nets) - 1) and not self.spec.get("below")
        diffusion = {}
        for number, net in enumerate(nets):
            if over:
                y = low / 2 if len(nets) == 1 else 0.35 + number * (low - 0.7) / (len(nets) - 1)
            else:
                y = -0.75 - number * BUS_PITCH
            diffusion[net] = [net, y, []]
            self.buses.append(diffusion[net])
        for net, x, height in self.contacts:
            y = diffusion[net][1]
            if height == "tap":
                drawing.rect(METAL1, x - 0.155, 0.5, x + 0.155, y)
            elif not over:
                drawing.rect(METAL1, x - 0.08, 0.1, x + 0.08, y)
            drawing.via1(x, y)
            diffusion[net][2].append(x)

        # gates
        tied = self.spec.get("tie", ())
        levels, gate_buses = {}, {}
        for net, *_ in self.gates:
            if net not in levels and net not in tied:
                side = -1 if net in self.bottom_gates else 1
                levels[net] = (sum(1 for level in levels.values() if level[1] == side), side)
        for net, gate_x0, gate_x1, height in self.gates:
            middle = (gate_x0 + gate_x1) / 2
            if net in tied:
                self.tie_gate(net, gate_x0, gate_x1, height)
            elif self.pads:
                # every pad of the row on one level, above its tallest finger
                number, side = levels[net]
                edge = height if side > 0 else 0.0
                pad_y = (top if side > 0 else 0.0) + side * GATE_LEVEL
                drawing.rect(GATPOLY, gate_x0, edge, gate_x1, pad_y)
                drawing.poly_contact(middle, pad_y)
                bus_y = pad_y + side * number * BUS_PITCH
                if number:
                    drawing.rect(METAL1, middle - 0.155, pad_y, middle + 0.155, bus_y)
                drawing.via1(middle, bus_y)
                if net not in gate_buses:
                    gate_buses[net] = [net, bus_y, []]
                    self.buses.append(gate_buses[net])
                gate_buses[net][2].append(middle)
        if not self.pads:
            for net, (number, side) in levels.items():
                spans = [(gate_x0, gate_x1, height) for name, gate_x0, gate_x1, height in self.gates if name == net]
                x0, x1 = min(span[0] for span in spans), max(span[1] for span in spans)
                pad_y = (top if side > 0 else 0.0) + side * (GATE_LEVEL + number * 1.0)
                for gate_x0, gate_x1, height in spans:
                    drawing.rect(GATPOLY, gate_x0, height if side > 0 else 0.0, gate_x1, pad_y)
                drawing.rect(GATPOLY, x0, pad_y - 0.18, x1, pad_y + 0.18)
                contact_x = self.spec.get("contact", {}).get(net, (x0 + x1) / 2)
                drawing.poly_contact(contact_x, pad_y)
                drawing.via1(contact_x, pad_y)
                self.buses.append([net, pad_y, [contact_x]])
        self.top = top
        extents = [bus[1] for bus in self.buses] + [-0.4, top + 0.4]
        self.y0, self.y1 = min(extents) - 0.15, max(extents) + 0.15

    def tie_gate(self, net, gate_x0, gate_x1, height):
        """A dummy's gate joins the diffusion outside it on Metal1, above the row."""
        drawing = self.drawing
        pad_y = height + GATE_LEVEL
        middle = (gate_x0 + gate_x1) / 2
        drawing.rect(GATPOLY, gate_x0, height, gate_x1, pad_y)
        drawing.poly_contact(middle, pad_y)
        strips = [x for name, x, _ in self.contacts if name == net]
        outer = min(strips, key=lambda x: abs(x - middle))
        drawing.rect(METAL1, outer - 0.08, height - 0.2, outer + 0.08, pad_y + 0.18)
        drawing.rect(METAL1, min(outer, middle) - 0.08, pad_y - 0.18, max(outer, middle) + 0.08, pad_y + 0.18)

    def finish(self, spine_xs):
        """Metal2 buses from end to end, and on to every spine of their net."""
        for net, y, xs in self.buses:
            ends = xs + [spine_xs[net]] if net in spine_xs else xs
            x0, x1 = min(ends), max(max(ends), min(ends) + 0.3)
            self.drawing.rect(METAL2, x0 - 0.15, y - 0.15, x1 + 0.15, y + 0.15)


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

# Each block is a stack of rows, bottom first, with Metal3 spines that join
# its buses; "spines" gives each spine's x from the block's left edge.
BLOCKS = {
    "pair_top": {
        "rows": [
            {"groups": [("TAIL", True, [("ntap", "TAIL"),
                         ["MD", "MIN", "MIN", "MIP", "MIP", "MIP", "MIP", "MIN", "MIN",
                          "MIN", "MIN", "MIP", "MIP", "MIP", "MIP", "MIN", "MIN", "MD"],
                         ("ntap", "TAIL")])],
             "bottom": ["REF"], "tie": ["TAIL"]},
            {"groups": [("TAIL", True, [("ntap", "TAIL"),
                         ["MD", "MIP", "MIP", "MIN", "MIN", "MIN", "MIN", "MIP", "MIP",
                          "MIP", "MIP", "MIN", "MIN", "MIN", "MIN", "MIP", "MIP", "MD"],
                         ("ntap", "TAIL")])],
             "bottom": ["REF"], "tie": ["TAIL"]},
        ],
        "spines": {"X": 10.58, "REF": 11.78, "FREF": 14.18, "FOUT": 15.38, "TAIL": 16.58},
    },
    "pair_mid": {
        "rows": [
            {"groups": [("TAIL", True, [("ntap", "TAIL"),
                         ["MD", "MIP", "MIP", "MIN", "MIN", "MIN", "MIN", "MIP", "MIP", "MD"],
                         ("ntap", "TAIL")])],
             "bottom": ["REF"], "tie": ["TAIL"]},
            {"groups": [("TAIL", True, [("ntap", "TAIL"),
                         ["MD", "MIN", "MIN", "MIP", "MIP", "MIP", "MIP", "MIN", "MIN", "MD"],
                         ("ntap", "TAIL")])],
             "bottom": ["REF"], "tie": ["TAIL"]},
        ],
        "spines": {"X": 10.78, "REF": 11.98, "FREF": 14.38, "FOUT": 15.58, "TAIL": 16.78},
    },
    "pair_low": {
        "rows": [
            {"groups": [("TAIL", True, [("ntap", "TAIL"),
                         ["MD", "MIP", "MIP", "MIN", "MIN", "MIN", "MIN", "MIP", "MIP", "MD"],
                         ("ntap", "TAIL")])],
             "bottom": ["REF"], "tie": ["TAIL"]},
        ],
        "spines": {"X": -0.72, "REF": 0.48, "FREF": 2.88, "FOUT": 4.08, "TAIL": 5.28},
    },
    "tail": {
        "rows": [
            {"groups": [("VDD", True, [("ntap", "VDD"), ["MTM"] * 4, ("ntap", "VDD")])]},
            {"groups": [("VDD", True, [("ntap", "VDD"), ["MT"] * 8, ("ntap", "VDD")])]},
        ],
        "spines": {"VDD": 0.5, "VBT": 1.18, "TAIL": 6.13},
    },
    "bias": {
        "rows": [
            {"groups": [(None, False, [("ptap", "VSS"), ["MTC"] * 8, ["MTN"], ("ptap", "VSS")])]},
        ],
        "spines": {"VSS": 0.5, "VBT": 1.77, "VBN": 5.69, "STN": 21.69},
    },
    "sinks": {
        "rows": [
            {"groups": [(None, False, [("ptap", "VSS"), ["MCR"], ["MCO"], ["MCO"], ["MCR"], ("ptap", "VSS")])]},
            {"groups": [(None, False, [("ptap", "VSS"), ["MSO"], ["MSR"], ["MSR"], ["MSO"], ("ptap", "VSS")])]},
            {"groups": [(None, False, [("ptap", "VSS"), ["MSR"], ["MSO"], ["MSO"], ["MSR"], ("ptap", "VSS")])]},
        ],
        "spines": {"VSS": 0.5, "DREF": 2.69, "SREF": 3.29, "SOUT": 3.89, "FREF": 4.49, "FOUT": 5.09, "VBN": 5.69,
                   "VBNC": 6.29, "OUT": 6.89},
    },
    "loads": {
        "rows": [
            {"groups": [("VDD", False, [("ntap", "VDD"), ["MPO", "MPO", "MPR", "MPR"], ("ntap", "VDD")])]},
            {"groups": [("VDD", False, [("ntap", "VDD"), ["MPR", "MPR", "MPO", "MPO"], ("ntap", "VDD")])]},
        ],
        "spines": {"VDD": 0.1, "DREF": 1.7, "PREF": 2.3, "POUT": 2.9},
    },
    "dummy": {
        "rows": [
            {"groups": [(None, True, [("ptap", "VSS"), ["FD1"], ["FD2"]])], "pads": True},
        ],
        "spines": {"VSS": 0.48, "GD": 4.58, "X": 11.38},
    },
    "x_switches": {
        "rows": [
            {"groups": [(None, True, [["F"], ["SX"], ("ptap", "VSS")]), ("Y", True, [("ntap", "Y"), ["R"]])],
             "pads": True, "group_gap": 1.3, "order": ["X", "REF", "VSS", "Y"]},
        ],
        "spines": {"Y": 0.38, "GF": 4.34, "X": 8.68, "REF": 9.43, "VSS": 12.28, "RST": 15.38, "T": 16.25},
    },
    "fast_drive": {
        "rows": [
            {"groups": [(None, True, [("ptap", "VSS"), ["GFN"], ["GDN"]])], "pads": True},
            {"groups": [("VFAST", False, [("ntap", "VFAST"), ["GFP"], ["GDP"]])], "pads": True, "lift": 0.4},
        ],
        "spines": {"VSS": 0.28, "FB": 0.88, "GF": 2.18, "FAST": 3.38, "GD": 4.38},
    },
    "chain_t": {
        "rows": [
            {"groups": [("VT", True, [("ntap", "VT"), ["RTA"] * 8, ("ntap", "VT")]),
                        (None, True, [["ST"], ("ptap", "VSS")])],
             "pads": True, "group_gap": 1.3},
        ],
        "spines": {"RTM": 1.75, "VTG": 20.08, "VT": 21.18, "T": 24.88, "VSS": 26.08, "RST": 29.18},
    },
    "chain_vt": {
        "rows": [
            {"groups": [("VT", True, [("ntap", "VT"), ["RTB"] * 8, ("ntap", "VT")])], "pads": True},
        ],
        "spines": {"RTM": 1.75, "VTG": 20.08, "VT": 21.18},
    },
    "follower": {
        "rows": [
            {"groups": [(None, False, [("ptap", "VSS"), ["LSI"], ["LS"]])], "pads": True},
        ],
        "spines": {"VSS": 1.07, "VBLS": 5.94, "Y": 14.77, "OUT": 16.27, "VDD": 19.41},
    },
    "cascodes": {
        "rows": [
            {"groups": [("VDD", False, [("ntap", "VDD"), ["MQR"], ["MQO"], ["MQO"], ["MQR"]])], "pads": True},
        ],
        "spines": {"VDD": 0.5, "OUT": 11.68, "PREF": 12.38, "DREF": 12.98, "POUT": 13.58},
    },
    "logic_p": {
        "rows": [
            {"groups": [("VDD", False, [("ntap", "VDD"), ["FBP"], ["RBP"], ["SOP"]])], "pads": True},
        ],
        "spines": {"FAST": 1.38, "FB": 1.98, "VDD": 2.88, "RST": 3.48, "RSTB": 4.08, "VOREF": 4.68, "OUT": 5.28},
    },
    "logic_n": {
        "rows": [
            {"groups": [(None, False, [("ptap", "VSS"), ["FBN"], ["RBN"], ["SON"]])], "pads": True},
        ],
        "spines": {"VSS": 0.97, "FAST": 1.97, "FB": 2.57, "RST": 4.07, "RSTB": 4.67, "VOREF": 5.27, "OUT": 5.87},
    },
}


class Block:
    """A stack of rows, bottom first, with Metal3 spines at fixed x that join their buses."""

    def __init__(self, name, cells):
        spec = BLOCKS[name]
        self.name, self.cell = name, gdstk.Cell(f"alcap_core_{name}")
        drawing = Drawing(self.cell)
        self.rows, y = [], 0.0
        for number, row_spec in enumerate(spec["rows"]):
            row = Row(cells, row_spec, f"alcap_core_{name}_{number}")
            row.finish(spec["spines"])
            base = y - row.y0 + row_spec.get("lift", 0.0)
            drawing.place(row.cell, 0.0, base)
            self.rows.append((row, base))
            y = base + row.y1 + ROW_GAP

        # spines
        self.pins = {}
        for net, x in spec["spines"].items():
            ys = [base + y for row, base in self.rows for name, y, _ in row.buses if name == net]
            if not ys:
                raise SystemExit(f"block {name} has a spine for {net}, which none of its rows uses")
            for bus_y in ys:
                drawing.via2(x, bus_y)
            drawing.rect(METAL3, x - 0.15, min(ys) - 0.15, x + 0.15, max(max(ys), min(ys) + 0.3) + 0.15)
            self.pins[net] = (x, min(ys), max(ys))

        # wells and thick oxide, one box for each well net and one for the thick-oxide groups
        wells, thick = {}, []
        for row, base in self.rows:
            for well, hv, x0, x1, height in row.groups:
                box = (x0 - WELL_MARGIN, base - WELL_MARGIN, x1 + WELL_MARGIN, base + height + WELL_MARGIN)
                if well:
                    wells.setdefault(well, []).append(box)
                if hv:
                    thick.append(box)
        self.wells = {}
        for well, boxes in wells.items():
            box = merge(boxes)
            drawing.rect(NWELL, *box)
            self.wells[well] = box
        if thick:
            for box in spec.get("thick", [merge(thick)]):
                drawing.rect(THICKGATEOX, *box)
        (self.x0, self.y0), (self.x1, self.y1) = self.cell.bounding_box()


def merge(boxes):
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


class Resistors:
    """Upright bars of rhigh side by side along x, each resistor's bars in series."""

    def __init__(self, cells, group):
        self.cell = gdstk.Cell(f"alcap_core_{group}")
        drawing = Drawing(self.cell)
        self.pins, column = {}, 0
        for name in RESISTOR_GROUPS[group]:
            _, width, length, bars, first, second = RESISTORS[name]
            piece = snap(length / bars)
            ends = []
            for number in range(bars):
                x = column * BAR_PITCH
                drawing.place(cells[f"{name}_bar"], x, 0.0)
                ends.append(((x + width / 2, -0.28), (x + width / 2, piece + 0.28)))
                column += 1

            # series joins alternate between the top and the bottom ends
            for number in range(bars - 1):
                side = 1 if number % 2 == 0 else 0
                y = ends[number][side][1]
                drawing.rect(METAL1, ends[number][side][0], y - 0.13, ends[number + 1][side][0], y + 0.13)
            last = ends[-1][1 if bars % 2 else 0]
            for net, (x, y) in ((first, ends[0][0]), (second, last)):
                outward = -1 if y < 0 else 1
                pin_y = y + outward * 1.0
                drawing.via1(x, y)
                drawing.rect(METAL2, x - 0.15, min(y, pin_y) - 0.15, x + 0.15, max(y, pin_y) + 0.15)
                drawing.via2(x, pin_y)
                drawing.rect(METAL3, x - 0.15, pin_y - 0.3, x + 0.15, pin_y + 0.3)
                self.pins.setdefault(net, []).append((x, pin_y))
        (self.x0, self.y0), (self.x1, self.y1) = self.cell.bounding_box()


# ------------------------------------------------------------------------------
# MIM array drawing
# ------------------------------------------------------------------------------

# Plate exits: (row, column) of the unit, direction (dx, dy), and whether the
# TopVia1 lands on the next unit's bottom plate or on an island of its own
# that drops through Via4 to Metal4.
EXITS = [
    ((2, 4), (1, 0), "join"),            # C3 tops onto a C5 bottom (VSS)
    ((1, 3), (1, 0), "island"),          # C4's OUT
    ((1, 5), (-1, 0), "island"),         # C5's OUT beside it
    ((5, 3), (0, -1), "island"),         # C5's OUT below the array
]
PITCH      = 10.41                      # slot pitch, fixed so a unit can be trimmed in place
BRIDGE     = 2.0                        # Metal5 join between bottom plates
BRIDGE_OFF = 3.0                        # its offset from the slot's centre line
EXIT_VIA   = 1.15                       # TopVia1 of an exit, from the MIM edge


class Array:
    def __init__(self, drawing, cells):
        self.drawing = drawing
        self.pitch = PITCH
        rows, columns = len(ARRAY), len(ARRAY[0])
        self.xs = [0.0]
        for column in range(columns - 1):
            self.xs.append(self.xs[-1] + self.pitch + COLUMN_GAPS[column])
        self.ys = [ARRAY_TOP - self.pitch]
        for row in range(rows - 1):
            self.ys.append(self.ys[-1] - ROW_GAPS[row] - self.pitch)
        self.pins = {}
        for row in range(rows):
            for column in range(columns):
                group = ARRAY[row][column]
                if group in CAPACITORS:
                    mim = self.mim(row, column)
                    drawing.place(cells[f"cmim_{group}"], mim[0], mim[1])
        self.joins()
        for (row, column), direction, landing in EXITS:
            self.exit(row, column, direction, landing)
        self.guard()

    def group(self, row, column):
        if 0 <= row < len(ARRAY) and 0 <= column < len(ARRAY[0]):
            return CAPACITORS.get(ARRAY[row][column])
        return None

    def slot(self, row, column):
        """Lower left corner and centre of a slot's bottom plate."""
        x, y = self.xs[column], self.ys[row]
        return x, y, x + self.pitch / 2, y + self.pitch / 2

    def mim(self, row, column):
        side = self.group(row, column)[2]
        _, _, centre_x, centre_y = self.slot(row, column)
        return centre_x - side / 2, centre_y - side / 2, centre_x + side / 2, centre_y + side / 2

    def bottom(self, row, column):
        x0, y0, x1, y1 = self.mim(row, column)
        return x0 - 0.6, y0 - 0.6, x1 + 0.6, y1 + 0.6

    def plate(self, row, column):
        x0, y0, x1, y1 = self.mim(row, column)
        return x0 + 0.13, y0 + 0.13, x1 - 0.13, y1 - 0.13

    def joins(self):
        drawing = self.drawing
        for row in range(len(ARRAY)):
            for column in range(len(ARRAY[0])):
                here = self.group(row, column)
                if not here:
                    continue
                for other_row, other_column in ((row, column + 1), (row + 1, column)):
                    there = self.group(other_row, other_column)
                    if not there:
                        continue
                    _, _, centre_x, centre_y = self.slot(row, column)
                    a, b = self.bottom(row, column), self.bottom(other_row, other_column)
                    if here[1] == there[1]:
                        if other_row == row:
                            drawing.rect(METAL5, a[2] - 0.1, centre_y + BRIDGE_OFF - BRIDGE / 2,
                                         b[0] + 0.1, centre_y + BRIDGE_OFF + BRIDGE / 2)
                        else:
                            drawing.rect(METAL5, centre_x + BRIDGE_OFF - BRIDGE / 2, b[3] - 0.1,
                                         centre_x + BRIDGE_OFF + BRIDGE / 2, a[1] + 0.1)
                    a, b = self.plate(row, column), self.plate(other_row, other_column)
                    if here[0] == there[0]:
                        if other_row == row:
                            drawing.rect(TOPMETAL1, a[2] - 0.1, centre_y - 1.5, b[0] + 0.1, centre_y + 1.5)
                        else:
                            drawing.rect(TOPMETAL1, centre_x - 1.5, b[3] - 0.1, centre_x + 1.5, a[1] + 0.1)

    def guard(self):
        """Grounded Metal5 down the gap where X plates face T plates, into the VSS bridge of GUARD_ROW."""
        gap_x = self.xs[GUARD_COLUMN] + self.pitch + COLUMN_GAPS[GUARD_COLUMN] / 2
        _, _, _, bridge_y = self.slot(GUARD_ROW, GUARD_COLUMN)
        self.drawing.rect(METAL5, gap_x - GUARD_WIDTH / 2, bridge_y + BRIDGE_OFF, gap_x + GUARD_WIDTH / 2, ARRAY_TOP)

    def exit(self, row, column, direction, landing):
        """TopMetal1 stub from the plate onto a TopVia1 outside the MIM."""
        drawing = self.drawing
        dx, dy = direction
        plate, mim = self.plate(row, column), self.mim(row, column)
        _, _, centre_x, centre_y = self.slot(row, column)
        if dx:
            edge, mim_edge = (plate[2], mim[2]) if dx > 0 else (plate[0], mim[0])
            via_x, via_y = mim_edge + dx * EXIT_VIA, centre_y
            drawing.rect(TOPMETAL1, edge - dx * 0.1, via_y - 0.82, via_x + dx * 0.63, via_y + 0.82)
        else:
            edge, mim_edge = (plate[3], mim[3]) if dy > 0 else (plate[1], mim[1])
            via_x, via_y = centre_x, mim_edge + dy * EXIT_VIA
            drawing.rect(TOPMETAL1, via_x - 0.82, edge - dy * 0.1, via_x + 0.82, via_y + dy * 0.63)
        drawing.topvia1(via_x, via_y)
        if landing == "join":
            other = self.bottom(row - dy, column + dx)
            target_x = (other[0] if dx > 0 else other[2]) if dx else via_x
            target_y = (other[3] if dy > 0 else other[1]) if dy else via_y
            if dy > 0:
                target_y = other[1]
            elif dy < 0:
                target_y = other[3]
            drawing.rect(METAL5, min(via_x - 0.31, target_x), min(via_y - 0.31, target_y),
                         max(via_x + 0.31, target_x), max(via_y + 0.31, target_y))
        else:
            drawing.box(VIA4, via_x, via_y, 0.095)
            drawing.box(METAL4, via_x, via_y, 0.3)
            self.pins.setdefault(self.group(row, column)[0], []).append((via_x, via_y))


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

# lower left corner of each block's box
PLACES = {
    # under the X plates
    "pair_top":     (1.0, 61.6),
    "pair_mid":     (0.8, 39.2),
    "pair_low":     (12.05, 27.0),
    "degeneration": (23.6, 39.5),

    # right of the guard
    "tail":         (34.2, 47.6),
    "bias":         (34.2, 41.0),
    "sinks":        (34.2, 20.4),
    "loads":        (34.6, 1.0),
    "master":       (74.6, 8.0),

    # below the X plates
    "fast_drive":   (0.4, 26.5),
    "dummy":        (0.2, 19.5),
    "x_switches":   (14.0, 19.5),
    "chain_t":      (0.2, 14.8),
    "chain_vt":     (0.2, 11.35),
    "follower":     (0.2, 6.63),
    "cascodes":     (0.2, 0.3),
    "logic_p":      (25.9, 6.2),
    "logic_n":      (25.9, 0.3),
}

# ------------------------------------------------------------------------------
# Wiring between blocks
# ------------------------------------------------------------------------------

# Metal3 runs along y and Metal4 along x. A riser is (net, x, y0, y1) on
# Metal3; a hop is (net, y, x0, x1) on Metal4 with a Via3 at each end, onto a
# spine or riser of its net.
RISERS = [
    # input pair and its nets out of the X plates
    ("X",     12.2,  20.25, 78.93),
    ("REF",   13.4,  25.5,  70.7),
    ("FREF",  15.8,  31.29, 74.82),
    ("FOUT",  17.0,  33.6,  78.04),
    ("TAIL",  18.2,  28.07, 78.51),

    # tail, bias, sinks and loads
    ("VDD",   35.32, 1.97,  58.21),
    ("VBT",   36.0,  43.73, 55.87),
    ("VSS",   34.73, 20.93, 41.53),
    ("VBN",   39.92, 40.4,  46.72),
    ("DREF",  36.92, 1.65,  22.58),
    ("PREF",  37.52, 2.25,  9.27),
    ("POUT",  38.12, 1.05,  5.62),
    ("SREF",  37.52, 35.53, 39.8),
    ("SOUT",  38.12, 38.19, 40.4),
    ("SOUT",  27.94, 39.8,  40.4),
    ("VSS",   26.12, 39.8,  41.0),
    ("VSS",   29.76, 39.8,  41.0),
    ("STN",   75.3,  8.3,   44.83),
    ("VSS",   68.5,  70.9,  71.5),
    ("T",     43.3,  15.55, 27.0),
    ("OUT",   41.12, 12.375, 24.23),

    # switches, chain, follower and logic
    ("GD",    5.4,   22.45, 26.65),
    ("GF",    3.2,   24.1,  27.25),
    ("GF",    18.96, 23.34, 24.1),
    ("FAST",  4.4,   12.0,  30.04),
    ("FB",    1.9,   12.6,  29.45),
    ("VSS",   1.3,   7.98,  27.86),
    ("RTM",   2.57,  11.51, 16.16),
    ("VT",    22.0,  12.11, 16.75),
    ("VTG",   20.9,  13.7,  18.34),
    ("Y",     15.0,  7.38,  19.65),
    ("REF",   24.05, 20.85, 25.5),
    ("RST",   30.0,  5.74,  23.95),
    ("VSS",   26.9,  2.85,  20.25),
    ("FAST",  27.9,  5.14,  12.0),
    ("FB",    28.5,  2.25,  12.6),
    ("VDD",   29.4,  2.85,  8.75),
    ("RSTB",  30.6,  1.65,  12.25),
    ("VOREF", 31.2,  1.05,  6.96),
    ("OUT",   31.8,  0.45,  12.375),
    ("VDD",   19.64, 2.85,  6.79),
]
HOPS = [
    ("X",     21.45, 12.2,  23.3),
    ("REF",   25.5,  13.4,  24.05),
    ("FREF",  33.0,  15.8,  38.72),
    ("FOUT",  33.6,  17.0,  39.32),
    ("TAIL",  78.51, 18.2,  40.95),
    ("GF",    24.1,  3.2,   18.96),
    ("FAST",  12.0,  4.4,   27.9),
    ("FB",    12.6,  1.9,   28.5),
    ("SREF",  39.8,  24.3,  37.52),
    ("SOUT",  40.4,  27.94, 38.12),
    ("VSS",   41.0,  26.12, 34.73),
    ("STN",   44.83, 55.92, 75.3),
    ("VSS",   71.2,  68.5,  78.94),
    ("T",     24.54, 30.87, 43.3),
    ("T",     15.55, 25.7,  43.3),
    ("OUT",   12.375, 31.8, 41.12),
    ("OUT",   10.88, 16.5,  31.8),
    ("OUT",   0.45,  12.5,  31.8),
    ("VDD",   2.85,  1.32,  35.32),
    ("PREF",  2.25,  13.2,  37.52),
    ("DREF",  1.65,  13.8,  36.92),
    ("POUT",  1.05,  14.4,  38.12),
]
# Via3 where a hop crosses a riser of its net between its ends
TAPS = [(29.76, 41.0), (19.64, 2.85), (29.4, 2.85)]

# Metal4 between the two OUT islands of the second row, with no Via3
LINKS = [("OUT", 63.765, 45.165, 59.005)]

# Via3 and Via4 from a VSS riser up to the C5 bottom plate above it
VSS_STACKS = [(1.3, 22.5), (26.9, 17.5), (34.73, 22.0), (68.5, 71.2)]

# grounded Metal4 over X where it leaves the C1 plates, fed from a VSS stack,
# and under the T plates over the tail, its master's diode and the sinks,
# joined to the VSS hop at y 41. Without it VBT and the VDD well couple
# 10 fF into T, which carries the supply to OUT through C4 (PSRR near 58 dB).
SHIELDS = [(0.94, 22.14, 1.66, 25.95), (0.94, 24.6, 12.9, 25.95),
           (33.6, 40.85, 55.5, 63.0), (33.6, 64.55, 69.0, 78.1), (39.7, 27.6, 55.5, 41.0)]

# Via4 and Via3 from the X and T bottom plates onto their risers
X_DROP = (12.2, 57.5)
T_DROP = (43.3, 27.0)

LABELS = {
    "REF": (METAL3, 13.4, 26.5), "RST": (METAL3, 30.0, 14.0), "FAST": (METAL3, 4.4, 24.0),
    "OUT": (METAL3, 31.8, 10.0), "VT": (METAL3, 22.0, 14.5), "VTG": (METAL3, 20.9, 16.0),
    "VBN": (METAL3, 39.92, 44.0), "VBNC": (METAL3, 40.52, 25.12), "VBPC": (METAL2, 8.0, 6.14),
    "VBLS": (METAL3, 6.17, 10.28), "VOREF": (METAL3, 31.2, 4.0), "VFAST": (METAL2, 2.5, 32.34),
    "VDD": (METAL3, 35.32, 30.0), "VSS": (METAL3, 34.73, 30.0),
}
VBP_STUB = (33.0, 3.0)


def draw_wiring(drawing, array):
    for net, x, y0, y1 in RISERS:
        drawing.rect(METAL3, x - 0.15, min(y0, y1) - 0.15, x + 0.15, max(y0, y1) + 0.15)
    for net, y, x0, x1 in HOPS:
        drawing.rect(METAL4, min(x0, x1) - 0.15, y - 0.15, max(x0, x1) + 0.15, y + 0.15)
        drawing.via3(x0, y)
        drawing.via3(x1, y)
    for net, y, x0, x1 in LINKS:
        drawing.rect(METAL4, min(x0, x1) - 0.15, y - 0.15, max(x0, x1) + 0.15, y + 0.15)
    for x, y in TAPS:
        drawing.via3(x, y)
    for box in SHIELDS:
        drawing.rect(METAL4, *box)
    for x, y in VSS_STACKS + [X_DROP, T_DROP]:
        drawing.via3(x, y)
        drawing.via4_array(x, y)

    unlabelled = set(PORTS) - set(LABELS) - {"VBP", "ELEC"}
    if unlabelled:
        raise SystemExit(f"ports with no label: {sorted(unlabelled)}")
    for net, (layer, x, y) in LABELS.items():
        drawing.label(layer, net, x, y)
    drawing.rect(METAL3, VBP_STUB[0] - 0.15, VBP_STUB[1] - 0.5, VBP_STUB[0] + 0.15, VBP_STUB[1] + 0.5)
    drawing.label(METAL3, "VBP", *VBP_STUB)
    for net, (row, column) in (("ELEC", (0, 0)), ("XT", (2, 2))):
        x0, y0, x1, y1 = array.plate(row, column)
        drawing.label(TOPMETAL1, net, (x0 + x1) / 2, (y0 + y1) / 2)


def main():
    drawn = {}
    for block in BLOCKS.values():
        for row in block["rows"]:
            for _, _, items in row["groups"]:
                for item in items:
                    if isinstance(item, list):
                        for finger in item:
                            drawn[finger] = drawn.get(finger, 0) + 1
    for name, (_, _, _, fingers, *_) in DEVICES.items():
        if drawn.get(name, 0) != fingers:
            print(f"note: {name} has {drawn.get(name, 0)} fingers in BLOCKS and {fingers} in DEVICES")

    cells = make_pcells(wanted_pcells())
    top = gdstk.Cell("alcap_core")
    drawing = Drawing(top)
    array = Array(drawing, cells)
    blocks = {name: Block(name, cells) for name in BLOCKS}
    for group in RESISTOR_GROUPS:
        blocks[group] = Resistors(cells, group)
    pins = {}
    for name, block in blocks.items():
        x, y = PLACES[name]
        dx, dy = x - block.x0, y - block.y0
        drawing.place(block.cell, dx, dy)
        for net, pin in block.pins.items():
            if isinstance(pin, tuple):
                pins.setdefault(net, []).append((name, round(pin[0] + dx, 3), round(pin[1] + dy, 3), round(pin[2] + dy, 3)))
            else:
                for px, py in pin:
                    pins.setdefault(net, []).append((name, round(px + dx, 3), round(py + dy, 3)))
    for net, points in array.pins.items():
        pins.setdefault(net, []).extend(("array", x, y) for x, y in points)
    draw_wiring(drawing, array)

    # pin list for editing the wiring tables
    if "--pins" in sys.argv:
        for net in sorted(pins):
            print(net, pins[net])

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    OUT_GDS.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT_GDS))
    (x_min, y_min), (x_max, y_max) = top.bounding_box()
    print(f"{OUT_GDS.relative_to(ROOT)}: {x_max - x_min:.1f} x {y_max - y_min:.1f} um")


if __name__ == "__main__":
    main()
