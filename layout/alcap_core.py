#!/usr/bin/env python3
# ==============================================================================
# alcap_core.py    drawn amplifier core, kit PCells and gdstk
# ==============================================================================

import math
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

# name: (PCell, finger width um, length um, fingers, drain, gate, source, bulk)
# A device is drawn as single-finger PCells, which LVS merges back into one.
# The bulk is the well of its group in ROWS. MD are the pair's dummies, shorted
# to TAIL, which LVS drops.
DEVICES = {
    "MTN": ("nmos",   4.0,  8.0,  1,  "TN",   "VBN",  "STN",   "VSS"),
    "MTC": ("nmos",   5.0,  2.0,  8,  "VBT",  "VBN",  "TN",    "VSS"),
    "MTM": ("pmosHV", 8.0,  8.0,  4,  "VBT",  "VBT",  "VDD",   "VDD"),
    "MT":  ("pmosHV", 10.5, 4.0,  16, "TAIL", "VBT",  "VDD",   "VDD"),
    "MIN": ("pmosHV", 10.0, 1.0,  20, "FOUT", "X",    "TAIL",  "TAIL"),
    "MIP": ("pmosHV", 10.0, 1.0,  20, "FREF", "REF",  "TAIL",  "TAIL"),
    "MD":  ("pmosHV", 10.0, 1.0,  4,  "TAIL", "TAIL", "TAIL",  "TAIL"),
    "MSR": ("nmos",   4.0,  8.0,  6,  "FREF", "VBN",  "SREF",  "VSS"),
    "MSO": ("nmos",   4.0,  8.0,  6,  "FOUT", "VBN",  "SOUT",  "VSS"),
    "MCR": ("nmos",   4.0,  8.0,  2,  "DREF", "VBNC", "FREF",  "VSS"),
    "MCO": ("nmos",   4.0,  8.0,  2,  "OUT",  "VBNC", "FOUT",  "VSS"),
    "MPR": ("pmos",   8.0,  8.0,  4,  "PREF", "DREF", "VDD",   "VDD"),
    "MPO": ("pmos",   8.0,  8.0,  4,  "POUT", "DREF", "VDD",   "VDD"),
    "MQR": ("pmos",   2.0,  2.0,  2,  "DREF", "VBPC", "PREF",  "VDD"),
    "MQO": ("pmos",   2.0,  2.0,  2,  "OUT",  "VBPC", "POUT",  "VDD"),
    "R":   ("pmosHV", 0.3,  2.0,  1,  "X",    "T",    "Y",     "Y"),
    "RT":  ("pmosHV", 0.3,  2.0,  1,  "T",    "VT",   "VT",    "VT"),
    "LS":  ("nmos",   0.5,  8.0,  1,  "VDD",  "OUT",  "Y",     "VSS"),
    "LSI": ("nmos",   1.0,  8.0,  1,  "Y",    "VBLS", "VSS",   "VSS"),
    "SX":  ("nmosHV", 0.3,  0.45, 1,  "X",    "RST",  "REF",   "VSS"),
    "ST":  ("nmosHV", 0.3,  0.45, 1,  "T",    "RST",  "VT",    "VSS"),
    "SO":  ("nmos",   1.0,  0.13, 1,  "OUT",  "RST",  "VOREF", "VSS"),
    "F":   ("nmosHV", 0.6,  8.0,  1,  "X",    "GF",   "Y",     "VSS"),
    "FD1": ("nmosHV", 0.3,  4.0,  1,  "FM",   "GD",   "X",     "VSS"),
    "FD2": ("nmosHV", 0.3,  4.0,  1,  "X",    "GD",   "FM",    "VSS"),
    "FBN": ("nmos",   0.3,  0.13, 1,  "FB",   "FAST", "VSS",   "VSS"),
    "FBP": ("pmos",   0.3,  0.13, 1,  "FB",   "FAST", "VDD",   "VDD"),
    "GFN": ("nmos",   0.3,  0.13, 1,  "GF",   "FB",   "VSS",   "VSS"),
    "GFP": ("pmos",   0.3,  0.13, 1,  "GF",   "FB",   "VFAST", "VFAST"),
    "GDN": ("nmos",   0.3,  0.13, 1,  "GD",   "FAST", "VSS",   "VSS"),
    "GDP": ("pmos",   0.3,  0.13, 1,  "GD",   "FAST", "VFAST", "VFAST"),
}

# name: (PCell, width um, length um, end, end)
# RTN's 181 um are six bars in series, which LVS merges back into one.
RESISTORS = {
    "RSR":  ("rhigh", 1.0, 30.0, "SREF", "VSS"),
    "RSO":  ("rhigh", 1.0, 30.0, "SOUT", "VSS"),
    "RTN1": ("rhigh", 1.0, 31.0, "STN",  "TN1"),
    "RTN2": ("rhigh", 1.0, 30.0, "TN1",  "TN2"),
    "RTN3": ("rhigh", 1.0, 30.0, "TN2",  "TN3"),
    "RTN4": ("rhigh", 1.0, 30.0, "TN3",  "TN4"),
    "RTN5": ("rhigh", 1.0, 30.0, "TN4",  "TN5"),
    "RTN6": ("rhigh", 1.0, 30.0, "TN5",  "VSS"),
}

# MIM units of 125 fF; the top plate (TopMetal1) comes first, bottom (Metal5) second
CAPACITORS = {
    "C1": ("ELEC", "X"),
    "C2": ("X",    "T"),
    "C3": ("VSS",  "T"),
    "C4": ("OUT",  "T"),
}
MIM_SIDE = 9.08

PORTS = ["ELEC", "REF", "RST", "FAST", "OUT", "VT", "VBN", "VBNC", "VBP", "VBPC", "VBLS", "VOREF", "VFAST",
         "VDD", "VSS"]

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# MIM array, top row first. C2 and C4 sit at the centre; C2's plate leaves up
# into the upper lane, C4's and the C3 below C2 leave down into the lower one.
ARRAY = [
    ["C1", "C1", "C3", "C3", "C3", "C1", "C1"],
    ["C1", "C1", "C2", "C3", "C4", "C1", "C1"],
    ["C1", "C1", "C3", "C3", "C3", "C1", "C1"],
]

# Device rows under the array, top row first, each a list of groups that share
# a well: NWell on TAIL, Y, VT, VFAST or VDD ("vddhv" with ThickGateOx), "hv"
# for ThickGateOx over NMOS, None for bare substrate. A name is one finger of
# that device, a tuple a tap.
ROWS = [
    [("tail", [("ntap", "TAIL"), "MD", "MIN", "MIP", "MIP", "MIN", "MIN", "MIP", "MIP", "MIN", "MIN", "MIP",
               ("ntap", "TAIL"), "MIP", "MIN", "MIN", "MIP", "MIP", "MIN", "MIN", "MIP", "MIP", "MIN", "MD",
               ("ntap", "TAIL")])],
    [("tail", [("ntap", "TAIL"), "MD", "MIP", "MIN", "MIN", "MIP", "MIP", "MIN", "MIN", "MIP", "MIP", "MIN",
               ("ntap", "TAIL"), "MIN", "MIP", "MIP", "MIN", "MIN", "MIP", "MIP", "MIN", "MIN", "MIP", "MD",
               ("ntap", "TAIL")])],
    [(None, [("ptap", "VSS")]),
     ("hv", ["SX", "ST", "FD1", "FD2", "F"]),
     ("y", [("ntap", "Y"), "R"]),
     ("vt", [("ntap", "VT"), "RT"]),
     (None, ["MCR", "MCO", "MCO", "MCR", ("ptap", "VSS")])],
    [(None, [("ptap", "VSS"), "MSR", "MSO", "MSO", ("ptap", "VSS"), "MSR", "MSR", "MSO", ("ptap", "VSS"), "LS", "SO",
             "FBN", "GFN", "GDN"])],
    [(None, [("ptap", "VSS"), "MSO", "MSR", "MSR", ("ptap", "VSS"), "MSO", "MSO", "MSR", ("ptap", "VSS"), "LSI",
             ("ptap", "VSS"), "MTN"])],
    [(None, [("ptap", "VSS")] + ["MTC"] * 8 + [("ptap", "VSS")])],
    [(None, [("ptap", "VSS"), "RSR", "RSO", ("ptap", "VSS")])],
    [(None, [("ptap", "VSS"), "RTN1", "RTN2", ("ptap", "VSS")])],
    [(None, [("ptap", "VSS"), "RTN3", "RTN4", ("ptap", "VSS")])],
    [(None, [("ptap", "VSS"), "RTN5", "RTN6", ("ptap", "VSS")])],
    [("vddhv", [("ntap", "VDD")] + ["MT"] * 4 + [("ntap", "VDD")] + ["MT"] * 4 + [("ntap", "VDD")])],
    [("vddhv", [("ntap", "VDD")] + ["MT"] * 4 + [("ntap", "VDD")] + ["MT"] * 4 + [("ntap", "VDD")])],
    [("vddhv", [("ntap", "VDD"), "MTM", "MTM", "MTM", "MTM", ("ntap", "VDD")]),
     ("vdd", [("ntap", "VDD"), "MQR", "MQO", "MQO", "MQR", "FBP", ("ntap", "VDD")]),
     ("vfast", [("ntap", "VFAST"), "GFP", "GDP"])],
    [("vdd", [("ntap", "VDD"), "MPR", "MPO", "MPO", "MPR", ("ntap", "VDD"), "MPR", "MPO", "MPO", "MPR",
              ("ntap", "VDD")])],
]
NWELLS = ("tail", "y", "vt", "vdd", "vddhv", "vfast")
THICK_OXIDE = ("tail", "y", "vt", "hv", "vddhv")

# Metal4 trunks, x in um from the array's left edge. T, OUT and VSS come down
# from the array, which sets their x.
TRUNKS = {
    "REF": 1.0, "TAIL": 2.0, "FOUT": 3.0, "FREF": 4.0, "X": 6.0,
    "RST": 9.0, "VT": 10.0, "VBNC": 13.0, "DREF": 14.0,
    "VBN": 56.0, "SREF": 57.0, "SOUT": 58.0, "Y": 59.0, "VBLS": 60.0,
    "VOREF": 61.0, "VDD": 62.0, "VBP": 63.0, "VBPC": 64.0, "PREF": 65.0, "POUT": 66.0,
    "FAST": 67.0, "VFAST": 68.0, "FB": 69.0, "GF": 70.0, "GD": 71.0, "VBT": 72.0, "STN": 73.0,
    "TN": 74.0, "TN2": 75.0, "TN4": 76.0,
}

# channel tracks, nearest the row first; X first and OUT last keep them apart
TRACK_ORDER = ["X", "REF", "TAIL", "FOUT", "FREF", "T", "VT", "Y", "RST", "VBNC", "DREF",
               "VBN", "SREF", "SOUT", "VBLS", "VOREF", "VDD", "VSS", "VBP", "VBPC", "PREF", "POUT",
               "VBT", "TN", "STN", "TN1", "TN2", "TN3", "TN4", "TN5", "GF", "GD", "FB", "FAST", "VFAST", "OUT"]

# the dummy's inner node joins its two halves on Metal2 and takes no track,
# which keeps its capacitance, and the charge it shares with X, small
LOCAL_NETS = ("FM",)

FINGER_GAP  = 0.6
GROUP_GAP   = 4.5
WELL_MARGIN = 1.0
TRACK_PITCH = 0.7
ROW_GAP     = 3.0
ARRAY_GAP   = 3.0

# ------------------------------------------------------------------------------
# MIM geometry
# ------------------------------------------------------------------------------

PLATE  = (0.13, MIM_SIDE - 0.13)      # TopMetal1 top plate, from the MIM corner
BOTTOM = (-0.6, MIM_SIDE + 0.6)       # Metal5 bottom plate

# Metal5 gap between columns. Where X plates face T plates it is widened,
# because every fF from X to T adds to C2 (10 fF lowers the gain by 0.6 dB).
GAP_SAME  = 0.62
GAP_X_T   = 2.62

# TopVia1 of a plate's exit, from the plate's edge. It keeps the X strip 1.16 um
# from the T plates of the upper lane, and the lane leaves 1.64 um of
# TopMetal1 space (TM1.b) past the exit's end.
EXIT = 2.2
LANE = MIM_SIDE + 4.34                # row pitch across a lane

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


def cell_name(item):
    if isinstance(item, tuple):
        return item[0]
    kind, width, length = (RESISTORS.get(item) or DEVICES[item])[:3]
    return f"{kind}_w{width:g}_l{length:g}".replace(".", "p")


def wanted_pcells():
    wanted = {}
    for name, (kind, width, length, *_) in DEVICES.items():
        wanted[cell_name(name)] = (kind, {"w": f"{width}u", "l": f"{length}u", "ng": "1"})
    for name, (kind, width, length, *_) in RESISTORS.items():
        wanted[cell_name(name)] = (kind, {"w": f"{width}u", "l": f"{length}u", "b": "0"})

    # a 1 um tap keeps the ntap's nBuLay wide enough (NBL.a)
    wanted["ntap"] = ("ntap1", {"w": "1u", "l": "1u"})
    wanted["ptap"] = ("ptap1", {"w": "1u", "l": "1u"})
    wanted["cmim"] = ("cmim", {"w": f"{MIM_SIDE}u", "l": f"{MIM_SIDE}u"})
    return wanted


def boxes_on(cell, layer):
    return [polygon.bounding_box() for polygon in cell.get_polygons() if (polygon.layer, polygon.datatype) == layer]


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Drawing:
    def __init__(self, top):
        self.top = top

    def place(self, cell, x, y, rotation=0):
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation))

    def rect(self, layer, x0, y0, x1, y1):
        corner0 = (snap(min(x0, x1)), snap(min(y0, y1)))
        corner1 = (snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.add(gdstk.rectangle(corner0, corner1, layer=layer[0], datatype=layer[1]))

    def box(self, layer, x, y, half_x, half_y=None):
        half_y = half_x if half_y is None else half_y
        self.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def via(self, cut, below, above, x, y):
        self.box(cut, x, y, 0.095)
        self.box(below, x, y, 0.155 if below == METAL1 else 0.15)
        self.box(above, x, y, 0.15)

    def via4_array(self, x, y):
        for dx in (-0.21, 0.21):
            for dy in (-0.21, 0.21):
                self.box(VIA4, x + dx, y + dy, 0.095)
        self.box(METAL4, x, y, 0.36)
        self.box(METAL5, x, y, 0.36)

    def topvia1(self, x, y):
        self.box(TOPVIA1, x, y, 0.21)
        self.box(METAL5, x, y, 0.31)
        self.box(TOPMETAL1, x, y, 0.82, 0.63)

    def label(self, layer, text, x, y):
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer], texttype=25))


# ------------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------------

def short_gate(device):
    """A gate too short for a pad between the source and drain drops takes its pad past the drain."""
    return DEVICES[device][2] < 0.64


def item_size(item, cells):
    """Width and height that an item takes in its row."""
    if isinstance(item, tuple):
        return 1.0, 1.0
    if item in RESISTORS:
        return RESISTORS[item][2] + 1.3, RESISTORS[item][1]
    activ = max(boxes_on(cells[cell_name(item)], ACTIV), key=lambda box: box[1][0] - box[0][0])
    return activ[1][0] + (1.2 if short_gate(item) else 0.0), DEVICES[item][1]


def place_mos(drawing, cell, device, x, y):
    """One finger: source on the left strip, drain on the right, gate pad below. Returns its drops."""
    _, width, _, _, drain, gate, source, _ = DEVICES[device]
    drawing.place(cell, x, y)
    strips = sorted(boxes_on(cell, METAL1), key=lambda box: box[0][0])
    drops = []
    via_y = y + min(0.25, width / 2)
    for net, strip in ((source, strips[0]), (drain, strips[-1])):
        strip_x = x + (strip[0][0] + strip[1][0]) / 2
        drawing.via(VIA1, METAL1, METAL2, strip_x, via_y)
        drops.append((net, strip_x, via_y))

    # the PCell draws no gate contact
    poly = boxes_on(cell, GATPOLY)[0]
    gate_x0, gate_x1, gate_bottom = x + poly[0][0], x + poly[1][0], y + poly[0][1]
    pad_y = y - 0.55
    if short_gate(device):
        pad_x = drops[1][1] + 0.6
        drawing.rect(GATPOLY, gate_x0, gate_bottom, gate_x1, pad_y)
        drawing.rect(GATPOLY, gate_x0, pad_y - 0.18, pad_x, pad_y + 0.18)
    else:
        pad_x = (gate_x0 + gate_x1) / 2
        drawing.rect(GATPOLY, gate_x0, gate_bottom, gate_x1, pad_y)
    drawing.box(GATPOLY, pad_x, pad_y, 0.18)
    drawing.box(CONT, pad_x, pad_y, 0.08)
    drawing.box(METAL1, pad_x, pad_y, 0.18)
    drawing.via(VIA1, METAL1, METAL2, pad_x, pad_y)
    return drops + [(gate, pad_x, pad_y)]


def place_tap(drawing, cell, net, x, y):
    drawing.place(cell, x, y)
    drawing.via(VIA1, METAL1, METAL2, x + 0.5, y + 0.5)
    return [(net, x + 0.5, y + 0.5)]


def place_resistor(drawing, cell, name, x, y):
    """The resistor is turned to lie along x, so both its ends drop to the channel below."""
    _, width, length, first, second = RESISTORS[name]
    x += 0.2
    drawing.place(cell, x + length + 0.41, y, rotation=math.pi / 2)
    drops = [(second, x + 0.13, y + width / 2), (first, x + length + 0.69, y + width / 2)]
    for _, end_x, end_y in drops:
        drawing.box(VIA1, end_x, end_y, 0.095)
        drawing.box(METAL2, end_x, end_y, 0.15)
    return drops


def place_row(drawing, cells, row, x0, base, height, wells):
    """Items left to right on one baseline; returns the drops and adds the groups' wells."""
    drops, x = [], x0
    for well, items in row:
        group_x0, run_x0 = x, None
        for item in items + [None]:
            # one pSD over each run of PMOS fingers, which sit too close for their own (pSD.b)
            if run_x0 is not None and (item is None or isinstance(item, tuple)):
                drawing.rect(PSD, run_x0 - 0.18, base - 0.4, x - FINGER_GAP + 0.18, base + height + 0.4)
                run_x0 = None
            if item is None:
                break
            if isinstance(item, tuple):
                drops += place_tap(drawing, cells[item[0]], item[1], x, base)
            elif item in RESISTORS:
                drops += place_resistor(drawing, cells[cell_name(item)], item, x, base)
            else:
                if well in NWELLS and run_x0 is None:
                    run_x0 = x
                drops += place_mos(drawing, cells[cell_name(item)], item, x, base)
            x += item_size(item, cells)[0] + FINGER_GAP
        if well:
            box = [group_x0 - WELL_MARGIN, base - 1.0 - WELL_MARGIN, x - FINGER_GAP + WELL_MARGIN, base + height + WELL_MARGIN]
            if well == "tail" and well in wells:
                old = wells[well][-1]
                box = [min(old[0], box[0]), min(old[1], box[1]), max(old[2], box[2]), max(old[3], box[3])]
                wells[well][-1] = box
            else:
                wells.setdefault(well, []).append(box)
        x += GROUP_GAP - FINGER_GAP

    for net in LOCAL_NETS:
        ends = [(x, y) for name, x, y in drops if name == net]
        if ends:
            (x_left, y_left), (x_right, _) = min(ends), max(ends)
            drawing.rect(METAL2, x_left - 0.15, y_left - 0.15, x_right + 0.15, y_left + 0.15)
    return [drop for drop in drops if drop[0] not in LOCAL_NETS]


def draw_channel(drawing, drops, x0, base):
    """Metal2 drops onto one Metal3 track for each net, which runs on to the net's trunk."""
    nets = sorted({net for net, _, _ in drops}, key=TRACK_ORDER.index)
    tracks = {net: base - 1.4 - TRACK_PITCH * number for number, net in enumerate(nets)}
    spans = {net: [x0 + TRUNKS[net]] if net in TRUNKS else [] for net in nets}
    for net, x, y in drops:
        drawing.rect(METAL2, x - 0.15, tracks[net] - 0.15, x + 0.15, y)
        drawing.via(VIA2, METAL2, METAL3, x, tracks[net])
        spans[net].append(x)
    for net, xs in spans.items():
        drawing.rect(METAL3, min(xs) - 0.15, tracks[net] - 0.15, max(xs) + 0.15, tracks[net] + 0.15)
    return tracks


def place_rows(drawing, cells, x0, y_top):
    """Rows from y_top down, each with its channel below; returns the tracks of each channel."""
    channels, wells, y = [], {}, y_top
    for row in ROWS:
        height = max(item_size(item, cells)[1] for _, items in row for item in items)
        base = y - height - WELL_MARGIN
        tracks = draw_channel(drawing, place_row(drawing, cells, row, x0, base, height, wells), x0, base)
        channels.append(tracks)
        y = min(tracks.values()) - 0.15 - ROW_GAP
    for well, boxes in wells.items():
        for box in boxes:
            if well in NWELLS:
                drawing.rect(NWELL, *box)
            if well in THICK_OXIDE:
                drawing.rect(THICKGATEOX, *box)
    return channels


# ------------------------------------------------------------------------------
# MIM array
# ------------------------------------------------------------------------------

def draw_array(drawing, cmim, x0, y_top):
    """The 21 units with their joins; returns the nets' exits to Metal4 and the array's bottom."""
    rows, columns = len(ARRAY), len(ARRAY[0])

    def top_net(row, column):
        return CAPACITORS[ARRAY[row][column]][0]

    def bottom_net(row, column):
        return CAPACITORS[ARRAY[row][column]][1]

    gaps = [GAP_X_T if {"X", "T"} <= {bottom_net(row, column + offset) for row in range(rows) for offset in (0, 1)}
            else GAP_SAME for column in range(columns - 1)]
    xs = [x0]
    for gap in gaps:
        xs.append(xs[-1] + BOTTOM[1] - BOTTOM[0] + gap)
    ys = [y_top - MIM_SIDE - row * LANE for row in range(rows)]
    for row in range(rows):
        for column in range(columns):
            drawing.place(cmim, xs[column], ys[row])

    # exits: C2 up onto the X strip, C4 down, and the C3 under C2 up for VSS
    exits = {}
    for row in range(rows):
        for column in range(columns):
            if ARRAY[row][column] == "C2":
                exits["X"] = (row, column, +1)
                exits["VSS"] = (row + 1, column, +1)
            if ARRAY[row][column] == "C4":
                exits["OUT"] = (row, column, -1)
    in_lane = {(row + (direction < 0), column) for row, column, direction in exits.values()}

    # joins across the column gaps
    for row in range(rows):
        for column in range(columns - 1):
            x, x_next, y = xs[column], xs[column + 1], ys[row]
            if bottom_net(row, column) == bottom_net(row, column + 1):
                drawing.rect(METAL5, x + BOTTOM[1] - 0.1, y + BOTTOM[0], x_next + BOTTOM[0] + 0.1, y + BOTTOM[1])
            if top_net(row, column) == top_net(row, column + 1):
                drawing.rect(TOPMETAL1, x + PLATE[1] - 0.1, y + PLATE[0], x_next + PLATE[0] + 0.1, y + PLATE[1])

    # joins across the lanes where no exit is in the way; the upper lane
    # carries the X strip, so only X plates join across it
    for upper in range(rows - 1):
        for column in range(columns):
            if (upper + 1, column) in in_lane:
                continue
            x, y_high, y_low = xs[column], ys[upper], ys[upper + 1]
            if top_net(upper, column) == top_net(upper + 1, column):
                drawing.rect(TOPMETAL1, x + PLATE[0], y_low + PLATE[1] - 0.1, x + PLATE[1], y_high + PLATE[0] + 0.1)
            net = bottom_net(upper, column)
            if net == bottom_net(upper + 1, column) and (upper > 0 or net == "X"):
                drawing.rect(METAL5, x + BOTTOM[0], y_low + BOTTOM[1] - 0.1, x + BOTTOM[1], y_high + BOTTOM[0] + 0.1)

    strip_y = ys[1] + PLATE[1] + EXIT
    drawing.rect(METAL5, xs[0] + BOTTOM[0], strip_y - 0.31, xs[-1] + BOTTOM[1], strip_y + 0.31)

    # each exit is a TopMetal1 stub onto a TopVia1 and a Metal5 island
    for net, (row, column, direction) in exits.items():
        x = xs[column] + MIM_SIDE / 2
        edge = ys[row] + (PLATE[1] if direction > 0 else PLATE[0])
        via_y = edge + direction * EXIT
        drawing.rect(TOPMETAL1, x - 0.82, edge - direction * 0.1, x + 0.82, via_y + direction * 0.63)
        drawing.topvia1(x, via_y)
        exits[net] = (x, via_y)

    # T of the top row joins the rest under the X strip, from one gap fill to the next
    t_gap = next(column for column in range(columns - 1)
                 if all(bottom_net(row, column + offset) == "T" for row in range(rows) for offset in (0, 1)))
    t_x = (xs[t_gap] + BOTTOM[1] + xs[t_gap + 1] + BOTTOM[0]) / 2
    for row in (0, 1):
        drawing.via(VIA4, METAL4, METAL5, t_x, ys[row] + MIM_SIDE / 2)
    drawing.rect(METAL4, t_x - 0.15, ys[1] + MIM_SIDE / 2, t_x + 0.15, ys[0] + MIM_SIDE / 2)

    # tabs under the bottom row take X and T down to their trunks
    bottom_y = ys[-1] + BOTTOM[0]
    for net, x in (("X", x0 + TRUNKS["X"]), ("T", t_x)):
        drawing.rect(METAL5, x - 0.6, bottom_y - 1.4, x + 0.6, bottom_y + 0.1)
        drawing.via4_array(x, bottom_y - 0.8)
        exits[net] = (x, bottom_y - 0.8)

    # ELEC strap above the array ties the two C1 blocks
    top_edge = ys[0] + PLATE[1]
    strap_y = top_edge + 1.7
    drawing.rect(TOPMETAL1, xs[0] + PLATE[0], strap_y, xs[-1] + PLATE[1], strap_y + 2.0)
    for column in range(columns):
        if top_net(0, column) == "ELEC":
            drawing.rect(TOPMETAL1, xs[column] + PLATE[0], top_edge - 0.1, xs[column] + PLATE[1], strap_y + 0.1)
    drawing.label(TOPMETAL1, "ELEC", xs[0] + 1.5, strap_y + 1.0)
    return exits, bottom_y - 1.4


# ------------------------------------------------------------------------------
# Trunks and shield
# ------------------------------------------------------------------------------

def draw_trunks(drawing, channels, x0, exits):
    """Metal4 trunks join each net's tracks and its exit from the array."""
    for net, offset in TRUNKS.items():
        x = x0 + offset
        ys = [tracks[net] for tracks in channels if net in tracks]
        ends = ys + ([exits[net][1]] if net in exits else [])
        if len(ends) < 2 and net not in PORTS:
            continue

        # a port that no device uses (VBP) is a stub under the last channel
        ends = ends or [min(channels[-1].values()) - 1.0]
        for y in ys:
            drawing.via(VIA3, METAL3, METAL4, x, y)
        if net in exits and net not in ("X", "T"):
            drawing.via(VIA4, METAL4, METAL5, x, exits[net][1])
        drawing.rect(METAL4, x - 0.15, min(ends) - 0.5, x + 0.15, max(ends) + 0.15)
        if net in PORTS:
            drawing.label(METAL4, net, x, min(ends))

    # grounded Metal5 over X from the array down to the pair, tied to the VSS trunk
    x = x0 + TRUNKS["X"]
    top_y = exits["X"][1] - 0.9
    drawing.rect(METAL5, x - 1.0, channels[1]["X"], x + 1.0, top_y)
    arm_y = top_y - 0.5
    drawing.rect(METAL5, x, arm_y - 0.36, x0 + TRUNKS["VSS"] + 0.36, arm_y + 0.36)
    drawing.via4_array(x0 + TRUNKS["VSS"], arm_y)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def main():
    drawn = {}
    for _, items in (group for row in ROWS for group in row):
        for item in items:
            if item in DEVICES:
                drawn[item] = drawn.get(item, 0) + 1
    for name, (*_, fingers, _, _, _, _) in DEVICES.items():
        if drawn.get(name, 0) != fingers:
            print(f"note: {name} has {drawn.get(name, 0)} fingers in ROWS and {fingers} in DEVICES")

    cells = make_pcells(wanted_pcells())
    top = gdstk.Cell("alcap_core")
    drawing = Drawing(top)
    exits, array_bottom = draw_array(drawing, cells["cmim"], 0.0, 0.0)
    TRUNKS.update({net: exits[net][0] for net in ("T", "OUT", "VSS")})
    channels = place_rows(drawing, cells, 0.0, array_bottom - ARRAY_GAP)
    draw_trunks(drawing, channels, 0.0, exits)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    OUT_GDS.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT_GDS))
    (x_min, y_min), (x_max, y_max) = top.bounding_box()
    print(f"{OUT_GDS.relative_to(ROOT)}: {x_max - x_min:.1f} x {y_max - y_min:.1f} um")


if __name__ == "__main__":
    main()
