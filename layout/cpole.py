#!/usr/bin/env python3
# ==============================================================================
# cpole.py  Layout of the complex real-pole section
# ==============================================================================

import argparse
import json
import math
import os
import re
import subprocess
from itertools import zip_longest
from pathlib import Path

# KLayout runs this same file, with pcell_out set, only to draw the kit's PCells.
if "pcell_out" not in globals():
    import gdstk

# ------------------------------------------------------------------------------
# Device sizes (um and fF), as in cells/*.sp
# ------------------------------------------------------------------------------
# Unit OTA: widths are per unit of n, and ng "n" is max(1, floor(n)). The body
# column names the well or ring that the device is drawn in.
#          name      type drain   gate    source body   w/n   l     ng
OTA_MOS = [("xtailp", "p", "sp",   "pb",   "vdd", "vdd", 3.0,  2.0,  "n"),
           ("xtailn", "p", "sn",   "pb",   "vdd", "vdd", 3.0,  2.0,  "n"),
           ("xinp",   "p", "dn",   "inp",  "sp",  "sp",  1.5,  1.0,  "n"),
           ("xinn",   "p", "dp",   "inn",  "sn",  "sn",  1.5,  1.0,  "n"),
           ("xcpn",   "p", "outn", "inp",  "dn",  "sp",  9.0,  0.5,  "n"),
           ("xcpp",   "p", "outp", "inn",  "dp",  "sn",  9.0,  0.5,  "n"),
           ("xcasp",  "n", "outp", "vcn",  "xp",  "vss", 6.0,  2.0,  "n"),
           ("xcasn",  "n", "outn", "vcn",  "xn",  "vss", 6.0,  2.0,  "n"),
           ("xsinkp", "n", "xp",   "nb",   "vss", "vss", 1.2,  4.0,  "n"),
           ("xsinkn", "n", "xn",   "nb",   "vss", "vss", 1.2,  4.0,  "n"),
           ("xtrimp", "n", "xp",   "cm",   "vss", "vss", 0.3,  4.0,  1),
           ("xtrimn", "n", "xn",   "cm",   "vss", "vss", 0.3,  4.0,  1),
           ("xcmtp",  "p", "tp",   "pb",   "vdd", "vdd", 0.6,  2.0,  1),
           ("xcmtn",  "p", "tn",   "pb",   "vdd", "vdd", 0.6,  2.0,  1),
           ("xcmpo",  "p", "vss",  "outp", "tp",  "tp",  0.3,  2.0,  1),
           ("xcmpr",  "p", "cm",   "vcm",  "tp",  "tp",  0.3,  2.0,  1),
           ("xcmno",  "p", "vss",  "outn", "tn",  "tn",  0.3,  2.0,  1),
           ("xcmnr",  "p", "cm",   "vcm",  "tn",  "tn",  0.3,  2.0,  1),
           ("xcmd",   "n", "cm",   "cm",   "vss", "vss", 0.3,  4.0,  1)]
DEG_W      = 1.0            # rppd sp-sn, l = DEG_L_N / n
DEG_L_N    = 365.0
LEAD_F_N   = 70.0           # cap_cmim sp-sn per unit of n
CMIM_F_UM2 = 1.5            # the schematic's MIM density

# Switch cell: tgate of size n (both devices w = TGATE_W_N * n, ng = floor(n/2)),
# control inverters, and on each side a dummy MIM of DUMMY_F and a dummy PMOS
# gate of w = DUMMY_W_GF * gf, ng = max(1, floor(gf/4)), on vdd
TGATE_W_N  = 2.0
SHUNT_N    = 8
TGATE_L    = 0.13
INV        = {"p": (0.6, 0.2), "n": (0.3, 0.2)}
DUMMY_F    = (83.7, 5.3)  # fF, and fF per unit of gf
DUMMY_W_GF = 1.40
DUMMY_L    = 1.0

# Section: the OTA row from left to right, mirrored about its centre. The I and
# Q Gm cells are in ABBA order, and the switches and Gf3 cells of the two
# directions sit at matching ends.
OTA_ROW = [("xgf3qi", "ota", 49), ("xsw3q", "gfsw", 12),
           ("xgm5i", "ota", 17), ("xgm5q", "ota", 17), ("xgm6q", "ota", 17), ("xgm6i", "ota", 17),
           ("xsw3i", "gfsw", 12), ("xgf3iq", "ota", 49)]
GFSW_GF = 49

# C3: square cap_cmim units, each half of one pole's C3 is C3_UNITS of them
C3_SIDE  = 27.93
C3_UNITS = 8

# Plates of each unit kind, top first. Row 1 is row 0 turned about the array
# centre, so every kind has its centroid there. I and Q alternate in both
# directions, and the dummies at the row ends have both plates on vss.
PLATES = {"ia": ("iop", "ion"), "ib": ("ion", "iop"),
          "qa": ("qop", "qon"), "qb": ("qon", "qop"), "dummy": ("vss", "vss")}
ROW    = "ia qa ib qb ia qa ib qb ib qa ia qb ib qa ia qb".split()
assert all(2 * ROW.count(kind) == C3_UNITS for kind in ("ia", "ib", "qa", "qb"))

# ------------------------------------------------------------------------------
# Drawing choices
# ------------------------------------------------------------------------------
WIDEST    = 7.5             # widest finger; a wider single gate is split
FOLD      = (30.0, 0.4)     # longest drawn part, um and um per unit of n; a longer device is folded
GATE_ROWS = 6               # rows of each dummy PMOS gate in the switch cell

# Trunks of each cell's spine, left to right, with the shared nets in the middle
OTA_NETS  = ["outn", "xn", "tn", "dn", "sp", "inp", "vdd", "pb", "vcm", "cm", "vss",
             "nb", "vcn", "inn", "sn", "dp", "tp", "xp", "outp"]
GFSW_NETS = ["dp", "ap", "gp", "serp_onb", "shp_onb", "dump_onb", "vdd", "test", "normal",
             "vcm", "vss", "dumn_onb", "shn_onb", "sern_onb", "gn", "an", "dn"]

# Metal4 tracks between the OTA row and the array, from the bottom up, and
# TopMetal1 buses between the two array rows, also from the bottom up. Nets
# that join a switch to its Gf3 cell run on Metal4 just above the row.
TRACKS = ["iip", "iin", "pb", "nb", "iop", "ion", "vcm", "qop", "qon", "vcn", "test", "qip", "qin"]
BUSES  = ["iop", "ion", "vss", "qop", "qon"]
LOCAL  = {"g3qp": 0, "g3qn": 1, "g3ip": 0, "g3in": 1}

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------
LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal2": (10, 0),
         "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0),
         "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
         "topmetal1": (126, 0), "topmetal2": (134, 0)}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
PIN = 2
LABELLED = []

GRID        = 0.005
SD          = 0.38          # PCell finger pitch is l + SD, a part is fingers * pitch + 0.3 wide
CUT         = 0.19          # Via1 to Via4
WIRE        = 0.30          # Metal2 buses and Metal3 trunks
PAD         = 0.40          # via landing on a metal that carries no wire there
TRUNK_PITCH = 0.70
SPINE_GAP   = 1.00          # outer trunk to the rings
LEVEL       = 0.60          # bus pitch under a row
CHANNEL     = 2.60          # four bus levels under each row
GATE_TOP    = 1.20          # gate strap above the active
ROW_GAP     = 0.30
RING_WIDTH  = 0.50          # guard rings inside a cell
MARGIN      = 1.00          # ring to the end dummies
INSET       = 0.60          # ring to the first and last row
DUMMY_GAP   = 0.30          # part to its dummies
GROUP_GAP   = 2.50          # between the rings of two groups
PLATE_RIM   = 0.6           # Metal5 bottom plate beyond the MIM (PCell)

# Frame
RING        = 1.0           # substrate guard ring of each box
GAP         = 2.0           # between rings
BOX_MARGIN  = 1.5           # cell to its box ring
LOCAL_PITCH = 1.0
RAIL        = 4.0           # Metal1 supply rails
STRAP       = 4.0           # vss straps at the section ends
TRACK_PITCH = 2.0
TRACK_WIDTH = 1.0
UNIT_PITCH  = 31.0          # array column pitch
ARRAY_RIM   = 2.0           # bottom plate to guard ring
BUS_PITCH   = 4.0
BUS_WIDTH   = 2.0
CHANNEL_C3  = 22.0          # between the MIM edges of the two array rows
TRUNK_C3    = 4.0
TOP_WIDTH   = 2.0           # TopMetal2 tabs and trunks

# Kit PCells, drawn by KLayout under the names used here. Transistors, resistors
# and MIMs are added as the cells ask for them.
PCELLS = {"cpole_via_m1_tm1":  ("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1"}),
          "cpole_via_m4_tm2":  ("via_stack", {"b_layer": "Metal4", "t_layer": "TopMetal2"}),
          "cpole_via_m5_tm1":  ("via_stack", {"b_layer": "Metal5", "t_layer": "TopMetal1"}),
          "cpole_via_m5_tm2":  ("via_stack", {"b_layer": "Metal5", "t_layer": "TopMetal2"}),
          "cpole_via_tm1_tm2": ("via_stack", {"b_layer": "TopMetal1", "t_layer": "TopMetal2"})}


# ------------------------------------------------------------------------------
# Kit PCells
# ------------------------------------------------------------------------------

def write_pcells(path, requests):
    import pya
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell("cpole_pcells")
    for name, (pcell, params) in json.loads(Path(requests).read_text()).items():
        variant = layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise RuntimeError(f"SG13_dev has no PCell {pcell}")
        static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
        static.name = name
        top.insert(pya.CellInstArray(static.cell_index(), pya.Trans()))
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(path, options)


def kit_cells(path):
    """Runs KLayout on this file and returns the PCells as gdstk cells."""
    path.unlink(missing_ok=True)
    requests = path.with_suffix(".json")
    requests.write_text(json.dumps(PCELLS, indent=1))
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    environment = dict(os.environ, KLAYOUT_PATH=f"{pdk}/ihp-sg13g2/libs.tech/klayout")
    subprocess.run(["klayout", "-zz", "-r", __file__, "-rd", f"pcell_out={path}", "-rd", f"pcell_list={requests}"],
                   env=environment, check=True, stdout=subprocess.DEVNULL)
    found = {cell.name: cell for cell in gdstk.read_gds(path).cells}
    missing = set(PCELLS) - set(found)
    if missing:
        raise SystemExit(f"KLayout drew no {', '.join(sorted(missing))}")
    return {name: found[name] for name in PCELLS}


def kit(pcell, **params):
    """Name of a PCell variant, asked for from KLayout later."""
    words = [f"{key}{value}" for key, value in params.items()]
    name = re.sub(r"[^A-Za-z0-9_]", "", "_".join(["cpole", pcell] + words).replace(".", "p"))
    PCELLS[name] = (pcell, {key: str(value) for key, value in params.items()})
    return name


def mos(kind, finger, length, fingers):
    return kit("pmos" if kind == "p" else "nmos", w=f"{round(finger * fingers, 4)}u", l=f"{length}u", ng=fingers)


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1, datatype=None):
    number, drawing = LAYER[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=number, datatype=drawing if datatype is None else datatype))


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(cell, name, x, y, rotation=0, mirror=False):
    """Reference to a cell or a kit PCell by name."""
    cell.add(gdstk.Reference(name, (snap(x), snap(y)), rotation=rotation, x_reflection=mirror))


def via(cell, x, y, low, high):
    """Cuts from metal number low up to metal number high (1 = Metal1), with
    pads on the metals between, which carry no wire here."""
    for level in range(low, high):
        square(cell, f"via{level}", x, y, CUT)
        if level > low:
            square(cell, METALS[level - 1], x, y, PAD)


def port(cell, layer, name, x0, y0, x1, y1):
    """Pin shape and label over a piece of drawn metal."""
    LABELLED.append(name)
    rect(cell, layer, x0, y0, x1, y1, PIN)
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=LAYER[layer][0], texttype=PIN))


def ring(cell, x0, y0, x1, y1, width=RING, kind="p"):
    """Tie ring whose inner edge is the box given: substrate ties ("p") or
    n-well ties in their own well ("n")."""
    sides = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
             (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
    for a, b, c, d in sides:
        rect(cell, "activ", a, b, c, d)
        rect(cell, "metal1", a, b, c, d)
        if kind == "p":
            rect(cell, "psd", a - 0.1, b - 0.1, c + 0.1, d + 0.1)
        along_x = c - a > d - b
        length = (c - a if along_x else d - b) - 0.6
        count = int(length / 1.0) + 1
        for k in range(count):
            offset = 0.3 + (length - (count - 1) * 1.0) / 2 + k * 1.0
            x, y = (a + offset, (b + d) / 2) if along_x else ((a + c) / 2, b + offset)
            square(cell, "cont", x, y, 0.16)
    if kind == "n":
        rect(cell, "nwell", x0 - width - 0.3, y0 - width - 0.3, x1 + width + 0.3, y1 + width + 0.3)


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def schematic():
    """Ports of cpole and the nets of each instance, by port, from cells/*.sp.

    Checks the C3 units and the instance sizes against this file on the way.
    """
    folder = Path(__file__).resolve().parent.parent / "cells"
    subckts, instances = {}, {}
    for name in ("cpole", "ota", "gfsw"):
        body = None
        for line in (folder / f"{name}.sp").read_text().splitlines():
            words = line.split(";")[0].split()
            if words[:1] == [".subckt"]:
                subckts[words[1]] = [word for word in words[2:] if "=" not in word]
                body = words[1]
            elif body == "cpole" and words[:1] and words[0].startswith("x"):
                instances[words[0]] = words[1:]
    ports = subckts.get("cpole")
    c3 = [words for name, words in instances.items() if name.startswith("xc3")]
    if ports is None or len(c3) != 4:
        raise SystemExit(f"{folder}/cpole.sp has no .subckt cpole with four C3 halves")
    for words in c3:
        if words[2:] != ["cap_cmim", f"w={C3_SIDE}u", f"l={C3_SIDE}u", f"m={C3_UNITS}"]:
            raise SystemExit(f"cells/cpole.sp: a C3 half is not {C3_UNITS} units of {C3_SIDE} um")
    nets = {}
    for name, kind, size in OTA_ROW:
        words = instances.get(name, [])
        params = dict(word.split("=") for word in words if "=" in word)
        wires = [word for word in words if "=" not in word]
        expect = {"n": str(size)} | ({"gf": str(GFSW_GF)} if kind == "gfsw" else {})
        if wires[-1:] != [kind] or params != expect:
            raise SystemExit(f"cells/cpole.sp: {name} is not {kind} {expect}")
        nets[name] = dict(zip(subckts[kind], wires[:-1]))
    return ports, nets


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

class Part:
    """Fingers of one device drawn as one PCell in one row."""

    def __init__(self, kind, drain, gate, source, body, finger, length, fingers):
        self.kind, self.drain, self.gate, self.source, self.body = kind, drain, gate, source, body
        self.finger, self.length, self.fingers = finger, length, fingers
        self.pitch = length + SD
        self.width = fingers * self.pitch + 0.3
        self.dummy = self.pitch + 0.3
        self.span = 2 * MARGIN + 2 * (self.dummy + DUMMY_GAP) + self.width


def split(kind, drain, gate, source, body, width, length, fingers, pieces=None, n=0):
    """Equal parts of a device, each in a row of its own.

    A finger wider than WIDEST is split, and a part longer than the fold length
    for size n is folded. The drawn width stays within 0.5 % of the schematic's.
    """
    fingers = max(fingers, math.ceil(width / WIDEST - 1e-9))
    if pieces is None:
        pieces = math.ceil((fingers * (length + SD) + 0.3) / (FOLD[0] + FOLD[1] * n))
    each = math.ceil(fingers / pieces)
    finger = snap(width / (each * pieces))
    if abs(finger * each * pieces - width) > 0.005 * width:
        raise SystemExit(f"{width} um cannot be drawn as {pieces} x {each} fingers")
    return [Part(kind, drain, gate, source, body, finger, length, each) for _ in range(pieces)]


# ------------------------------------------------------------------------------
# Cells: rings of devices either side of a spine of Metal3 trunks
# ------------------------------------------------------------------------------

class Block:
    """One trunk per net in the spine. Every terminal of every part reaches its
    trunk on a Metal2 bus of its own level, so the two halves never share a bus
    and the trunk order is free. Each half of a group has its own ring, whose
    net joins its trunk by a Metal1 stub (left rings at their top, right rings
    at their bottom)."""

    # bus level under a row for each terminal, by side
    LEVELS = {("s", -1): 0, ("s", 1): 1, ("d", -1): 2, ("d", 1): 3}

    def __init__(self, name, nets, groups):
        self.cell = gdstk.Cell(name)
        self.trunk = {net: (k - (len(nets) - 1) / 2) * TRUNK_PITCH for k, net in enumerate(nets)}
        self.edge = len(nets) * TRUNK_PITCH / 2 + SPINE_GAP
        parts = [part for group in groups if isinstance(group, tuple) for row in group[2] for part in row if part]
        self.half = max(part.span for part in parts)
        self.y = 0.0

    def x(self, side, distance, width):
        """Left edge of a shape that lies distance to width out from the spine."""
        return distance if side > 0 else -distance - width

    def bus(self, xs, y, net):
        reach = self.trunk[net]
        rect(self.cell, "metal2", min(xs + [reach]) - WIRE / 2, y - WIRE / 2, max(xs + [reach]) + WIRE / 2, y + WIRE / 2)
        square(self.cell, "via2", reach, y, CUT)

    def device(self, part, side, base, height):
        """A part with a dummy at each end, active from base up; dummies tie to the ring."""
        cell, l = self.cell, part.length
        start = self.edge + RING_WIDTH + MARGIN
        spans = [(start, part.dummy), (start + part.dummy + DUMMY_GAP, part.width),
                 (start + part.dummy + 2 * DUMMY_GAP + part.width, part.dummy)]
        inner_ring = side * (self.edge + RING_WIDTH / 2)
        outer_ring = side * (self.edge + 1.5 * RING_WIDTH + self.half)
        top = base + part.finger

        # The kit's MOS PCell starts its first gate 0.34 um in from the active
        # edge and ends every gate 0.18 um beyond it. The poly strap and its
        # Metal1 stay 0.24 um clear of the source and drain stripes.
        def strap(x0, width, fingers):
            rect(cell, "poly", x0 + 0.25, top + 0.18, x0 + width - 0.25, top + 0.56)
            for k in range(fingers):
                square(cell, "cont", x0 + 0.34 + l / 2 + k * part.pitch, top + 0.37, 0.16)

        for (distance, width), role in zip(spans, ("inner", "part", "outer")):
            x0 = self.x(side, distance, width)
            fingers = part.fingers if role == "part" else 1
            place(cell, mos(part.kind, part.finger, l, fingers), x0, base)
            strap(x0, width, fingers)
            stripes = [x0 + 0.15 + k * part.pitch for k in range(fingers + 1)]
            if role != "part":
                reach = inner_ring if role == "inner" else outer_ring
                rect(cell, "metal1", min(x0 + 0.07, reach), top + 0.24, max(x0 + width - 0.07, reach), base + height + GATE_TOP)
                for xs in stripes:
                    rect(cell, "metal1", xs - 0.08, top - 0.05, xs + 0.08, top + 0.3)
                continue
            rect(cell, "metal1", x0 + 0.25, top + 0.24, x0 + width - 0.25, base + height + GATE_TOP)
            xg = x0 + 0.4 if side > 0 else x0 + width - 0.4
            yg = base + height + 0.39 + (0.6 if side > 0 else 0.0)
            square(cell, "via1", xg, yg, CUT)
            self.bus([xg], yg, part.gate)
            for terminal, net in (("s", part.source), ("d", part.drain)):
                level = base - 0.5 - LEVEL * self.LEVELS[terminal, side]
                own = stripes[0::2] if terminal == "s" else stripes[1::2]
                for xs in own:
                    rect(cell, "metal1", xs - 0.13, level - WIRE / 2, xs + 0.13, base + 0.05)
                    square(cell, "via1", xs, level, CUT)
                self.bus(own, level, net)
        if part.kind == "p":
            x0 = self.x(side, start, spans[2][0] + part.dummy - start)
            rect(cell, "psd", x0 - 0.18, base - 0.3, x0 + spans[2][0] + part.dummy - start + 0.18, top + 0.3)

    def group(self, kind, nets, rows):
        """Rows of (left, right) parts, from the top down, in a ring on each side."""
        for row in rows:
            for part, net in zip(row, nets):
                if part and (part.kind != kind or part.body != net):
                    raise SystemExit(f"{self.cell.name}: a {part.kind} device on {part.body} in a {kind} ring on {net}")
        inner_top = self.y - RING_WIDTH
        y = inner_top - INSET
        for row in rows:
            height = max(part.finger for part in row if part)
            base = y - GATE_TOP - height
            for side, part in zip((-1, 1), row):
                if part:
                    self.device(part, side, base, height)
            y = base - CHANNEL - ROW_GAP
        inner_bottom = y + ROW_GAP - INSET
        for side, net in zip((-1, 1), nets):
            near, far = side * (self.edge + RING_WIDTH), side * (self.edge + RING_WIDTH + self.half)
            ring(self.cell, min(near, far), inner_bottom, max(near, far), inner_top, RING_WIDTH, "n" if kind == "p" else "p")
            stub = inner_top + RING_WIDTH / 2 if side < 0 else inner_bottom - RING_WIDTH / 2
            reach = self.trunk[net]
            rect(self.cell, "metal1", near, stub - RING_WIDTH / 2, reach - side * WIRE / 2, stub + RING_WIDTH / 2)
            via(self.cell, reach, stub, 1, 3)
        self.y = inner_bottom - RING_WIDTH - GROUP_GAP

    def plate(self, y, side, top, bottom):
        """cap_cmim centred on the spine at y: bottom plate down to one trunk,
        top plate over TopMetal2 to a landing beyond the plate and down to another."""
        cell = self.cell
        place(cell, kit("cmim", w=f"{side}u", l=f"{side}u"), -side / 2, y - side / 2)
        via(cell, self.trunk[bottom], y, 3, 5)
        inside = y + side / 2 - 2.0
        landing = y + side / 2 + PLATE_RIM + 3.0
        x = self.trunk[top]

        # A plate narrower than the spine takes its top via inside its own
        # edge and runs TopMetal2 across to the trunk.
        reach = min(max(x, -side / 2 + 2.0), side / 2 - 2.0)
        place(cell, "cpole_via_tm1_tm2", reach, inside)
        if reach != x:
            rect(cell, "topmetal2", min(reach, x) - TOP_WIDTH / 2, inside - TOP_WIDTH / 2,
                 max(reach, x) + TOP_WIDTH / 2, inside + TOP_WIDTH / 2)
        rect(cell, "topmetal2", x - TOP_WIDTH / 2, inside, x + TOP_WIDTH / 2, landing)
        place(cell, "cpole_via_m5_tm2", x, landing)
        via(cell, x, landing, 3, 5)

    def finish(self):
        self.bottom = self.y + GROUP_GAP
        for x in self.trunk.values():
            rect(self.cell, "metal3", x - WIRE / 2, self.bottom, x + WIRE / 2, 0.0)
        return self


def ota(n):
    """Unit OTA of size n. The input pair and its stacked devices form a
    cross-coupled quad of four wells, with the degeneration resistor and the
    lead capacitor at its centre."""
    devices = {}
    for name, kind, drain, gate, source, body, unit, length, ng in OTA_MOS:
        pieces = 2 if name in ("xinp", "xinn", "xcpn", "xcpp", "xcmd") else None
        fingers = max(1, math.floor(n)) if ng == "n" else ng
        devices[name] = split(kind, drain, gate, source, body, unit * n, length, fingers, pieces, n)

    def rows(left, right):
        return list(zip_longest(devices[left], devices[right]))

    def quad(a, b, c, d, piece):
        return [(devices[a][piece], devices[b][piece]), (devices[c][piece], devices[d][piece])]

    groups = [("p", ("vdd", "vdd"), rows("xtailp", "xtailn") + rows("xcmtn", "xcmtp")),
              ("p", ("sp", "sn"), quad("xcpn", "xcpp", "xinp", "xinn", 0)),
              "degeneration",
              ("p", ("sn", "sp"), quad("xinn", "xinp", "xcpp", "xcpn", 1)),
              ("p", ("tn", "tp"), rows("xcmno", "xcmpo") + rows("xcmnr", "xcmpr")),
              ("n", ("vss", "vss"), rows("xcasn", "xcasp")),
              ("n", ("vss", "vss"), rows("xsinkn", "xsinkp")),
              ("n", ("vss", "vss"), rows("xtrimn", "xtrimp") + [tuple(devices["xcmd"])])]
    block = Block(f"cpole_ota{n}", OTA_NETS, groups)
    for group in groups:
        if group != "degeneration":
            block.group(*group)
            continue

        # rppd across the spine, sp end left and sn end right; the lead MIM above it
        length = snap(DEG_L_N / n)
        centre = block.y - GROUP_GAP / 2 - 1.0
        place(block.cell, kit("rppd", w=f"{DEG_W}u", l=f"{length}u", b=0), -length / 2, centre + DEG_W / 2, rotation=-math.pi / 2)
        for sign, net in ((-1, "sp"), (1, "sn")):
            x = sign * (length / 2 + 0.28)
            square(block.cell, "via1", x, centre, CUT)
            block.bus([x], centre, net)
        block.plate(centre, snap(math.sqrt(n * LEAD_F_N / CMIM_F_UM2)), "sp", "sn")
        block.y = centre - 1.0 - GROUP_GAP / 2 - GROUP_GAP
    return block.finish()


def gfsw(n, gf):
    """Cross-coupling switches: the p-side tgates left, the n-side right, the
    dummy PMOS gates below the switches in the vdd well, the dummy MIMs over
    the spine."""
    mirror = {"ap": "an", "gp": "gn", "dp": "dn", "vcm": "vcm"}
    gates = [("serp", "ap", "gp", "normal", n), ("shp", "gp", "vcm", "test", SHUNT_N), ("dump", "ap", "dp", "test", n)]
    mirrored = [(name[:-1] + "n", mirror[a], mirror[b], on, size) for name, a, b, on, size in gates]

    def inverter(kind, into, out):
        rail = "vdd" if kind == "p" else "vss"
        width, length = INV[kind]
        return split(kind, out, into, rail, rail, width, length, 1, 1)[0]

    def switch(kind, name, a, b, on, size):
        rail = "vdd" if kind == "p" else "vss"
        gate = f"{name}_onb" if kind == "p" else on
        return split(kind, a, gate, b, rail, TGATE_W_N * size, TGATE_L, max(1, size // 2), 1)[0]

    loads = [split("p", "vdd", net, "vdd", "vdd", DUMMY_W_GF * gf, DUMMY_L, max(1, gf // 4), GATE_ROWS)
             for net in ("dp", "dn")]

    groups = []
    for kind in ("p", "n"):
        rail = "vdd" if kind == "p" else "vss"
        rows = [(inverter(kind, "test", "normal"), None)]
        rows += [(inverter(kind, left[3], f"{left[0]}_onb"), inverter(kind, right[3], f"{right[0]}_onb"))
                 for left, right in zip(gates, mirrored)]
        rows += [(switch(kind, *left), switch(kind, *right)) for left, right in zip(gates, mirrored)]
        if kind == "p":
            rows += list(zip(*loads))
        groups.append((kind, (rail, rail), rows))
    block = Block("cpole_gfsw", GFSW_NETS, groups)
    for group in groups:
        block.group(*group)
    side = snap(math.sqrt((DUMMY_F[0] + gf * DUMMY_F[1]) / CMIM_F_UM2))
    height = block.y + GROUP_GAP
    for k, net in enumerate(("dp", "dn")):
        block.plate(height * (k + 1) / 3, side, net, "vss")
    return block.finish()


# ------------------------------------------------------------------------------
# Section
# ------------------------------------------------------------------------------

def c3_array(top, left, bottom):
    """Two rows of units with dummies at the ends, buses in the channel between.

    Returns the guard ring's outer box and the y of each bus.
    """
    side = C3_SIDE
    unit = kit("cmim", w=f"{C3_SIDE}u", l=f"{C3_SIDE}u")
    rows = [["dummy"] + ROW + ["dummy"], ["dummy"] + ROW[::-1] + ["dummy"]]
    x0 = left + RING + ARRAY_RIM + PLATE_RIM
    y0 = bottom + RING + ARRAY_RIM + PLATE_RIM
    row_y = [y0, y0 + side + CHANNEL_C3]
    bus_y = {net: y0 + side + (CHANNEL_C3 - (len(BUSES) - 1) * BUS_PITCH) / 2 + k * BUS_PITCH
             for k, net in enumerate(BUSES)}

    # Tabs cross the channel from each unit to the buses of its plates: Metal5
    # for the bottom plate, TopMetal2 for the top plate. The rows use their own
    # tab columns, so the tabs of the two rows never meet.
    for r, (units, y) in enumerate(zip(rows, row_y)):
        edge, sign = (y + side, 1) if r == 0 else (y, -1)
        bottom_tab, top_tab = ((0.2, 0.6), (0.4, 0.8))[r]
        for c, kind in enumerate(units):
            x = x0 + c * UNIT_PITCH
            place(top, unit, x, y)
            plate_top, plate_bottom = PLATES[kind]
            xb = x + bottom_tab * side
            rect(top, "metal5", xb - 0.5, edge + sign * (PLATE_RIM - 0.1), xb + 0.5, bus_y[plate_bottom] + sign * 0.31)
            place(top, "cpole_via_m5_tm1", xb, bus_y[plate_bottom])
            xt = x + top_tab * side
            yt = edge - sign * 1.5
            rect(top, "topmetal2", xt - TOP_WIDTH / 2, yt, xt + TOP_WIDTH / 2, bus_y[plate_top])
            place(top, "cpole_via_tm1_tm2", xt, yt)
            place(top, "cpole_via_tm1_tm2", xt, bus_y[plate_top])

    right = x0 + (len(rows[0]) - 1) * UNIT_PITCH + side + PLATE_RIM + ARRAY_RIM + RING
    upper = row_y[1] + side + PLATE_RIM + ARRAY_RIM + RING
    ring(top, left + RING, bottom + RING, right - RING, upper - RING)
    for y in bus_y.values():
        rect(top, "topmetal1", left, y - BUS_WIDTH / 2, right, y + BUS_WIDTH / 2)
    for x in (left + RING / 2, right - RING / 2):
        place(top, "cpole_via_m1_tm1", x, bus_y["vss"])
    return (left, bottom, right, upper), bus_y


def cpole(nets):
    top = gdstk.Cell("cpole")
    blocks = {("ota", 17): ota(17), ("ota", 49): ota(49), ("gfsw", 12): gfsw(12, GFSW_GF)}

    # OTA row: each cell in a ring of its own on the vss rail, the right half
    # mirrored, every cell's top at the same height
    depth = min(block.bottom for block in blocks.values())
    cell_top = RAIL + BOX_MARGIN - depth
    row_top = cell_top + 2 * LOCAL_PITCH + BOX_MARGIN
    boxes, drops = {}, []
    x = 0.0
    for index, (name, kind, size) in enumerate(OTA_ROW):
        block = blocks[kind, size]
        (left, _), (right, _) = block.cell.bounding_box()
        inner = right - left + 2 * BOX_MARGIN
        boxes[name] = (x + RING, RAIL, x + RING + inner, row_top)
        ring(top, *boxes[name])
        flip = index >= len(OTA_ROW) / 2
        origin = x + RING + BOX_MARGIN + (right if flip else -left)
        top.add(gdstk.Reference(block.cell, (snap(origin), snap(cell_top)), rotation=math.pi if flip else 0,
                                x_reflection=flip))
        for pin, net in nets[name].items():
            drops.append((name, pin, net, snap(origin + (-1 if flip else 1) * block.trunk[pin]), block.bottom + cell_top))
        x += inner + 2 * RING + GAP
    width = x - GAP
    vdd_y = row_top + RING + GAP
    rect(top, "metal1", -STRAP - GAP, 0, width + STRAP + GAP, RAIL)
    rect(top, "metal1", 0, vdd_y, width, vdd_y + RAIL)
    port(top, "metal1", "vss", 0, 0, 2 * RAIL, RAIL)
    port(top, "metal1", "vdd", 0, vdd_y, 2 * RAIL, vdd_y + RAIL)

    # Channel tracks
    track_y = {net: vdd_y + RAIL + 3.0 + k * TRACK_PITCH for k, net in enumerate(TRACKS)}
    for net, y in track_y.items():
        rect(top, "metal4", 0, y - TRACK_WIDTH / 2, width, y + TRACK_WIDTH / 2)
        port(top, "metal4", net, 0, y - TRACK_WIDTH / 2, 2 * TRACK_WIDTH, y + TRACK_WIDTH / 2)

    # Drops from the cells' trunks: up to a track, a rail or a local wire, or
    # down to the vss rail
    local = {}
    for name, pin, net, x, bottom in drops:
        if net == "vss":
            rect(top, "metal3", x - WIRE / 2, RAIL / 2 - WIRE / 2, x + WIRE / 2, bottom)
            via(top, x, RAIL / 2, 1, 3)
            continue
        reach = {"vdd": vdd_y + RAIL / 2}.get(net) or track_y.get(net)
        if reach is None:
            reach = cell_top + (LOCAL[net] + 1) * LOCAL_PITCH
            local.setdefault(net, []).append(x)
        rect(top, "metal3", x - WIRE / 2, cell_top, x + WIRE / 2, reach + WIRE / 2)
        if net == "vdd":
            via(top, x, reach, 1, 3)
        else:
            square(top, "via3", x, reach, CUT)
    for net, xs in local.items():
        y = cell_top + (LOCAL[net] + 1) * LOCAL_PITCH
        rect(top, "metal4", min(xs) - WIRE / 2, y - WIRE / 2, max(xs) + WIRE / 2, y + WIRE / 2)

    # C3 array, centred over the row, and its vss bar and straps to the rail
    array_width = 2 * (RING + ARRAY_RIM + PLATE_RIM) + (len(ROW) + 1) * UNIT_PITCH + C3_SIDE
    bottom = max(track_y.values()) + TRACK_WIDTH / 2 + 3.0
    box, bus_y = c3_array(top, snap((width - array_width) / 2), bottom)
    rect(top, "metal1", -STRAP - GAP, bottom, width + STRAP + GAP, bottom + RING)
    for x in (-STRAP - GAP, width + GAP):
        rect(top, "metal1", x, 0, x + STRAP, bottom + RING)

    # Trunks from the array buses down to their tracks, at both array ends
    signals = [net for net in BUSES if net != "vss"]
    for sign, edge in ((-1, box[0]), (1, box[2])):
        for k, net in enumerate(signals):
            x = edge + sign * (3.0 + k * TRUNK_C3)
            rect(top, "topmetal2", x - TOP_WIDTH / 2, track_y[net], x + TOP_WIDTH / 2, bus_y[net])
            rect(top, "topmetal1", x, bus_y[net] - BUS_WIDTH / 2, edge, bus_y[net] + BUS_WIDTH / 2)
            place(top, "cpole_via_m4_tm2", x, track_y[net])
            place(top, "cpole_via_tm1_tm2", x, bus_y[net])
    return top, boxes, box


def main():
    parser = argparse.ArgumentParser(description="Write the cpole layout as GDS.")
    parser.add_argument("--out", default="build/gds/cpole.gds")
    args = parser.parse_args()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ports, nets = schematic()
    top, boxes, array = cpole(nets)
    if sorted(LABELLED) != sorted(ports):
        raise SystemExit(f"labels {sorted(LABELLED)} differ from the ports of cells/cpole.sp")
    library = gdstk.Library("cpole", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    for cell in kit_cells(out.with_name("cpole_pcells.gds")).values():
        library.add(cell, *cell.dependencies(True))
    library.write_gds(out)
    out.with_name("cpole_boxes.json").write_text(json.dumps(boxes, indent=1))

    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {out}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
    for name, (a, b, c, d) in boxes.items():
        print(f"  {name:8s} box        {a:7.2f} {b:7.2f} {c:7.2f} {d:7.2f}")
    print(f"  {'C3':8s} array ring {array[0]:7.2f} {array[1]:7.2f} {array[2]:7.2f} {array[3]:7.2f}")


if "pcell_out" in globals():
    write_pcells(pcell_out, pcell_list)  # noqa: F821, both set by KLayout's -rd
elif __name__ == "__main__":
    main()
