#!/usr/bin/env python3
# ==============================================================================
# cpole.py  Layout of the complex real-pole section
# ==============================================================================

import argparse
import os
import subprocess
from pathlib import Path

# KLayout runs this same file, with pcell_out set, only to draw the kit's PCells.
if "pcell_out" not in globals():
    import gdstk

# ------------------------------------------------------------------------------
# C3, as in cells/cpole.sp
# ------------------------------------------------------------------------------
C3_SIDE  = 28.075           # square cap_cmim unit, um
C3_UNITS = 8                # units in each half of one pole's C3

# Plates of each unit kind, top first. Row 1 is row 0 turned about the array
# centre, so every kind has its centroid there. I and Q alternate in both
# directions, and the dummies at the row ends have both plates on vss.
PLATES = {"ia": ("iop", "ion"), "ib": ("ion", "iop"),
          "qa": ("qop", "qon"), "qb": ("qon", "qop"), "dummy": ("vss", "vss")}
ROW    = "ia qa ib qb ia qa ib qb ib qa ia qb ib qa ia qb".split()
assert all(2 * ROW.count(kind) == C3_UNITS for kind in ("ia", "ib", "qa", "qb"))

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# The OTA row from left to right, with the inner width of each box (um). The
# boxes stay empty until the OTA and switch cells are frozen, so their sizes
# are estimates. The row mirrors about its centre: the I and Q OTAs in ABBA
# order, the switches and Gf3 OTAs of the two directions at matching ends.
OTA_ROW = [("xgf3qi", 140.0), ("xsw3q", 30.0),
           ("xgm5i", 100.0), ("xgm5q", 100.0), ("xgm6q", 100.0), ("xgm6i", 100.0),
           ("xsw3i", 30.0), ("xgf3iq", 140.0)]
ROW_HEIGHT = 140.0

# Metal4 tracks between the OTA row and the array, from the bottom up, and
# TopMetal1 buses between the two array rows, also from the bottom up
TRACKS = ["iip", "iin", "pb", "nb", "iop", "ion", "vcm", "qop", "qon", "vcn", "test", "qip", "qin"]
BUSES  = ["iop", "ion", "vss", "qop", "qon"]

GRID        = 0.005
RING        = 1.0           # substrate guard ring
GAP         = 2.0           # between rings
RAIL        = 4.0           # Metal1 supply rails
STRAP       = 4.0           # vss straps at the section ends
TRACK_PITCH = 2.0
TRACK_WIDTH = 1.0
UNIT_PITCH  = 31.0          # array column pitch
PLATE_RIM   = 0.6           # Metal5 bottom plate beyond the MIM (PCell)
ARRAY_RIM   = 2.0           # bottom plate to guard ring
BUS_PITCH   = 4.0
BUS_WIDTH   = 2.0
CHANNEL     = 22.0          # between the MIM edges of the two rows
TRUNK_PITCH = 4.0
TOP_WIDTH   = 2.0           # TopMetal2 tabs and trunks

LAYER = {"activ": (1, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0), "metal4": (50, 0),
         "metal5": (67, 0), "topmetal1": (126, 0), "topmetal2": (134, 0)}
PIN = 2
LABELLED = []

# Kit PCells, drawn by KLayout under the names used here
PCELLS = {"cpole_c3_unit":    ("cmim", {"w": f"{C3_SIDE}u", "l": f"{C3_SIDE}u"}),
          "cpole_via_m1_tm1": ("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1"}),
          "cpole_via_m4_tm2": ("via_stack", {"b_layer": "Metal4", "t_layer": "TopMetal2"}),
          "cpole_via_m5_tm1": ("via_stack", {"b_layer": "Metal5", "t_layer": "TopMetal1"}),
          "cpole_via_tm1_tm2": ("via_stack", {"b_layer": "TopMetal1", "t_layer": "TopMetal2"})}


# ------------------------------------------------------------------------------
# Kit PCells
# ------------------------------------------------------------------------------

def write_pcells(path):
    import pya
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell("cpole_pcells")
    for name, (pcell, params) in PCELLS.items():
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
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    environment = dict(os.environ, KLAYOUT_PATH=f"{pdk}/ihp-sg13g2/libs.tech/klayout")
    subprocess.run(["klayout", "-zz", "-r", __file__, "-rd", f"pcell_out={path}"],
                   env=environment, check=True, stdout=subprocess.DEVNULL)
    found = {cell.name: cell for cell in gdstk.read_gds(path).cells}
    missing = set(PCELLS) - set(found)
    if missing:
        raise SystemExit(f"KLayout drew no {', '.join(sorted(missing))}")
    return {name: found[name] for name in PCELLS}


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1, datatype=None):
    number, drawing = LAYER[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=number, datatype=drawing if datatype is None else datatype))


def port(cell, layer, name, x0, y0, x1, y1):
    """Pin shape and label over a piece of drawn metal."""
    LABELLED.append(name)
    rect(cell, layer, x0, y0, x1, y1, PIN)
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=LAYER[layer][0], texttype=PIN))


def ring(cell, x0, y0, x1, y1):
    """Substrate tie ring on vss whose inner edge is the box given."""
    sides = [(x0 - RING, y0 - RING, x1 + RING, y0), (x0 - RING, y1, x1 + RING, y1 + RING),
             (x0 - RING, y0, x0, y1), (x1, y0, x1 + RING, y1)]
    for a, b, c, d in sides:
        rect(cell, "activ", a, b, c, d)
        rect(cell, "psd", a - 0.1, b - 0.1, c + 0.1, d + 0.1)
        rect(cell, "metal1", a, b, c, d)
        along_x = c - a > d - b
        length = (c - a if along_x else d - b) - 0.6
        count = int(length / 1.0) + 1
        for k in range(count):
            offset = 0.3 + (length - (count - 1) * 1.0) / 2 + k * 1.0
            x, y = (a + offset, (b + d) / 2) if along_x else ((a + c) / 2, b + offset)
            rect(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def schematic_ports():
    """Ports of cells/cpole.sp, after checking its C3 units against this file."""
    schematic = Path(__file__).resolve().parent.parent / "cells" / "cpole.sp"
    ports, units = None, 0
    for line in schematic.read_text().splitlines():
        words = line.split(";")[0].split()
        if words[:2] == [".subckt", "cpole"]:
            ports = words[2:]
        if words[:1] and words[0].startswith("xc3"):
            units += 1
            if words[3:] != ["cap_cmim", f"w={C3_SIDE}u", f"l={C3_SIDE}u", f"m={C3_UNITS}"]:
                raise SystemExit(f"{schematic}: {words[0]} is not {C3_UNITS} units of {C3_SIDE} um")
    if ports is None or units != 4:
        raise SystemExit(f"{schematic} has no .subckt cpole with four C3 halves")
    return ports


def place(cell, kit, name, x, y):
    cell.add(gdstk.Reference(kit[name], (snap(x), snap(y))))


# ------------------------------------------------------------------------------
# Section
# ------------------------------------------------------------------------------

def c3_array(top, kit, left, bottom):
    """Two rows of units with dummies at the ends, buses in the channel between.

    Returns the guard ring's outer box and the y of each bus.
    """
    side = C3_SIDE
    rows = [["dummy"] + ROW + ["dummy"], ["dummy"] + ROW[::-1] + ["dummy"]]
    x0 = left + RING + ARRAY_RIM + PLATE_RIM
    y0 = bottom + RING + ARRAY_RIM + PLATE_RIM
    row_y = [y0, y0 + side + CHANNEL]
    bus_y = {net: y0 + side + (CHANNEL - (len(BUSES) - 1) * BUS_PITCH) / 2 + k * BUS_PITCH
             for k, net in enumerate(BUSES)}

    # Tabs cross the channel from each unit to the buses of its plates: Metal5
    # for the bottom plate, TopMetal2 for the top plate. The rows use their own
    # tab columns, so the tabs of the two rows never meet.
    for r, (units, y) in enumerate(zip(rows, row_y)):
        edge, sign = (y + side, 1) if r == 0 else (y, -1)
        bottom_tab, top_tab = ((0.2, 0.6), (0.4, 0.8))[r]
        for c, kind in enumerate(units):
            x = x0 + c * UNIT_PITCH
            place(top, kit, "cpole_c3_unit", x, y)
            plate_top, plate_bottom = PLATES[kind]
            xb = x + bottom_tab * side
            rect(top, "metal5", xb - 0.5, edge + sign * (PLATE_RIM - 0.1), xb + 0.5, bus_y[plate_bottom] + sign * 0.31)
            place(top, kit, "cpole_via_m5_tm1", xb, bus_y[plate_bottom])
            xt = x + top_tab * side
            yt = edge - sign * 1.5
            rect(top, "topmetal2", xt - TOP_WIDTH / 2, yt, xt + TOP_WIDTH / 2, bus_y[plate_top])
            place(top, kit, "cpole_via_tm1_tm2", xt, yt)
            place(top, kit, "cpole_via_tm1_tm2", xt, bus_y[plate_top])

    right = x0 + (len(rows[0]) - 1) * UNIT_PITCH + side + PLATE_RIM + ARRAY_RIM + RING
    upper = row_y[1] + side + PLATE_RIM + ARRAY_RIM + RING
    ring(top, left + RING, bottom + RING, right - RING, upper - RING)
    for y in bus_y.values():
        rect(top, "topmetal1", left, y - BUS_WIDTH / 2, right, y + BUS_WIDTH / 2)
    for x in (left + RING / 2, right - RING / 2):
        place(top, kit, "cpole_via_m1_tm1", x, bus_y["vss"])
    return (left, bottom, right, upper), bus_y


def cpole(kit):
    top = gdstk.Cell("cpole")
    width = sum(inner for _, inner in OTA_ROW) + len(OTA_ROW) * 2 * RING + (len(OTA_ROW) - 1) * GAP

    # OTA row, each box an empty ring sitting on the vss rail
    boxes = {}
    x = 0.0
    for name, inner in OTA_ROW:
        boxes[name] = (x + RING, RAIL, x + RING + inner, RAIL + ROW_HEIGHT)
        ring(top, *boxes[name])
        x += inner + 2 * RING + GAP
    vdd_y = RAIL + ROW_HEIGHT + RING + GAP
    rect(top, "metal1", -STRAP - GAP, 0, width + STRAP + GAP, RAIL)
    rect(top, "metal1", 0, vdd_y, width, vdd_y + RAIL)
    port(top, "metal1", "vss", 0, 0, 2 * RAIL, RAIL)
    port(top, "metal1", "vdd", 0, vdd_y, 2 * RAIL, vdd_y + RAIL)

    # Channel tracks
    track_y = {net: vdd_y + RAIL + 3.0 + k * TRACK_PITCH for k, net in enumerate(TRACKS)}
    for net, y in track_y.items():
        rect(top, "metal4", 0, y - TRACK_WIDTH / 2, width, y + TRACK_WIDTH / 2)
        port(top, "metal4", net, 0, y - TRACK_WIDTH / 2, 2 * TRACK_WIDTH, y + TRACK_WIDTH / 2)

    # C3 array, centred over the row, and its vss bar and straps to the rail
    array_width = 2 * (RING + ARRAY_RIM + PLATE_RIM) + (len(ROW) + 1) * UNIT_PITCH + C3_SIDE
    bottom = max(track_y.values()) + TRACK_WIDTH / 2 + 3.0
    box, bus_y = c3_array(top, kit, snap((width - array_width) / 2), bottom)
    rect(top, "metal1", -STRAP - GAP, bottom, width + STRAP + GAP, bottom + RING)
    for x in (-STRAP - GAP, width + GAP):
        rect(top, "metal1", x, 0, x + STRAP, bottom + RING)

    # Trunks from the array buses down to their tracks, at both array ends
    signals = [net for net in BUSES if net != "vss"]
    for sign, edge in ((-1, box[0]), (1, box[2])):
        for k, net in enumerate(signals):
            x = edge + sign * (3.0 + k * TRUNK_PITCH)
            rect(top, "topmetal2", x - TOP_WIDTH / 2, track_y[net], x + TOP_WIDTH / 2, bus_y[net])
            rect(top, "topmetal1", x, bus_y[net] - BUS_WIDTH / 2, edge, bus_y[net] + BUS_WIDTH / 2)
            place(top, kit, "cpole_via_m4_tm2", x, track_y[net])
            place(top, kit, "cpole_via_tm1_tm2", x, bus_y[net])
    return top, boxes, box


def main():
    parser = argparse.ArgumentParser(description="Write the cpole layout as GDS.")
    parser.add_argument("--out", default="build/gds/cpole.gds")
    args = parser.parse_args()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    kit = kit_cells(out.with_name("cpole_pcells.gds"))
    top, boxes, array = cpole(kit)
    if sorted(LABELLED) != sorted(schematic_ports()):
        raise SystemExit(f"labels {sorted(LABELLED)} differ from the ports of cells/cpole.sp")
    library = gdstk.Library("cpole", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(out)

    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {out}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
    for name, (a, b, c, d) in boxes.items():
        print(f"  {name:8s} empty box  {a:7.2f} {b:7.2f} {c:7.2f} {d:7.2f}")
    print(f"  {'C3':8s} array ring {array[0]:7.2f} {array[1]:7.2f} {array[2]:7.2f} {array[3]:7.2f}")


if "pcell_out" in globals():
    write_pcells(pcell_out)  # noqa: F821, set by KLayout's -rd
elif __name__ == "__main__":
    main()
