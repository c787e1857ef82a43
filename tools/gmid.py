#!/usr/bin/env python3
# ==============================================================================
# gmid.py  gm/ID tables of sg13_lv devices from ngspice
# ==============================================================================
"""Sweep sg13_lv_nmos and sg13_lv_pmos in ngspice into gm/ID tables.

Each table row holds one bias point of a 1 um wide finger: Vgs, ID/W, gm/ID,
intrinsic gain gm/gds, gate capacitance per width, transit frequency and
saturation voltage.  The source sits on the bulk, so the figures carry no body
effect.
"""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

CORNERS = {
    "tt": ("tt", 27),
    "ss_cold": ("ss", -40),
    "ss_hot": ("ss", 85),
    "ff_cold": ("ff", -40),
    "ff_hot": ("ff", 85),
}
LENGTHS_UM = (0.5, 1.0, 2.0, 4.0)
WIDTH_UM = 1.0
VDS = 0.3
PARAMETERS = ("ids", "gm", "gds", "cgg", "vdss")
COLUMNS = ("l_um", "vgs", "id_per_w", "gm_id", "gm_gds", "cgg_per_w", "ft_hz", "vdsat")


def models_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("gmid: PDK_ROOT is not set")
    folder = Path(root, "ihp-sg13g2/libs.tech/ngspice")
    if not folder.is_dir():
        sys.exit(f"gmid: no ihp-sg13g2 ngspice models under {root}")
    return folder


def deck(folder, device, process, temp, length):
    sign = -1 if device == "pmos" else 1
    probe = f"@n.xm1.nsg13_lv_{device}"
    saves = " ".join(f"{probe}[{name}]" for name in PARAMETERS)
    prints = " ".join(f"abs({probe}[{name}])" for name in PARAMETERS)
    return f"""gm/ID sweep {device} L={length}u
.lib {folder}/models/cornerMOSlv.lib mos_{process}
.temp {temp}
vd d 0 {sign * VDS}
vg g 0 0
xm1 d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u
.save v(g) {saves}
.control
dc vg 0 {sign * 1.0} {sign * 0.01}
wrdata table.txt abs(v(g)) {prints}
.endc
.end
"""


def sweep(folder, device, process, temp, length, work):
    (work / "run.sp").write_text(deck(folder, device, process, temp, length))
    init = [
        "set num_threads=1",
        "set ng_nomodcheck",
        f"osdi {folder}/osdi/psp103.osdi",
    ]
    (work / ".spiceinit").write_text("\n".join(init) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(work)})
    table = work / "table.txt"
    if result.returncode != 0 or not table.exists():
        sys.exit(f"gmid: ngspice failed for {device} L={length}u\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    rows = []
    for line in table.read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        # wrdata repeats the scale before every vector
        values = [float(word) for word in words[1::2]]
        vgs, ids, gm, gds, cgg, vdsat = values
        if ids <= 0 or gds <= 0 or cgg <= 0:
            continue
        rows.append((length, vgs, ids / WIDTH_UM, gm / ids, gm / gds, cgg / WIDTH_UM,
                     gm / (2 * 3.141592653589793 * cgg), vdsat))
    table.unlink()
    if len(rows) < 50:
        sys.exit(f"gmid: too few points for {device} L={length}u")
    return rows


def lookup(rows, length, gm_id):
    """Interpolate a table at one length and gm/ID (rows fall in gm/ID as Vgs rises)."""
    points = sorted((row for row in rows if abs(row[0] - length) < 1e-9), key=lambda row: row[3])
    if not points:
        raise ValueError(f"no rows at L = {length} um")
    if not points[0][3] <= gm_id <= points[-1][3]:
        raise ValueError(f"gm/ID {gm_id} lies outside {points[0][3]:.2f} to {points[-1][3]:.2f}")
    for low, high in zip(points, points[1:]):
        if low[3] <= gm_id <= high[3]:
            share = (gm_id - low[3]) / (high[3] - low[3]) if high[3] > low[3] else 0.0
            return tuple(a + share * (b - a) for a, b in zip(low, high))
    raise ValueError("unreachable")


def read(path):
    with open(path) as handle:
        reader = csv.reader(handle)
        header = next(reader)
        if tuple(header) != COLUMNS:
            raise ValueError(f"{path}: unexpected columns {header}")
        return [tuple(float(value) for value in row) for row in reader]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--summary", action="store_true", help="print gm/ID 10, 15 and 20 rows")
    arguments = parser.parse_args()

    folder = models_path()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in arguments.corners.split(","):
        process, temp = CORNERS[corner]
        for device in ("nmos", "pmos"):
            rows = []
            with tempfile.TemporaryDirectory() as work:
                for length in LENGTHS_UM:
                    rows += sweep(folder, device, process, temp, length, Path(work))
            path = out / f"{device}_{corner}.csv"
            with open(path, "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(COLUMNS)
                writer.writerows(rows)
            if arguments.summary:
                for length in LENGTHS_UM:
                    for gm_id in (10, 15, 20):
                        try:
                            row = lookup(rows, length, gm_id)
                        except ValueError:
                            continue
                        print(f"{corner:8s} {device} L={length:3.1f} gm/ID={gm_id:2d} vgs={row[1]:.3f} "
                              f"ID/W={row[2]*1e6:8.3f}uA/um gm/gds={row[4]:6.1f} cgg/W={row[5]*1e15:5.2f}fF/um "
                              f"fT={row[6]/1e6:8.1f}MHz vdsat={row[7]:.3f}")


if __name__ == "__main__":
    main()
