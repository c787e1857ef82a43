#!/usr/bin/env python3
# ==============================================================================
# gm_drift.py  Unit OTA Gm against temperature and supply
# ==============================================================================
"""Gm of a size-10 OTA on the real bias at 1 MHz, over temperature and supply,
for each process and code, relative to its value at 27 C and 1.2 V.

One ngspice run per process and code takes the operating point at 27 C and
1.2 V, reloads the deck with nodesets from it, and reads every other point
by Newton from those nodesets.  A point whose supply current or vcm is out of
band, whose Gm is not a number, or whose AC run failed (ngspice then leaves
the operating point's plot current, so each point names the plot it was read
from) is printed as a gap."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROCESSES = {"tt": ("tt", "typ"), "ss": ("ss", "wcs"), "ff": ("ff", "bcs")}
CODES = (0, 8, 15)
TEMPS = (-40, 27, 85)
SUPPLIES = (1.08, 1.2, 1.32)
CELLS = ("inv", "tgate", "ota", "bias")
POINT = re.compile(r"^point (\S+) (\S+) (\S+) (\S+)$")


class DriftError(Exception):
    pass


def deck(models, process, code):
    mos, passive = PROCESSES[process]
    bits = [(code >> i) & 1 for i in range(4)]
    cells = "\n".join(f".include {ROOT}/cells/{cell}.sp" for cell in CELLS)
    trims = "\n".join(f"b_t{i}    t{i}   0    v=v(vdd)*{bits[i]}" for i in range(4))
    points = []
    for temp in TEMPS:
        for supply in SUPPLIES:
            points.append(f"""source state.sp
option reltol=1e-3
option temp={temp}
alter v_sup dc={supply}
op
let supply_ua = -i(v_sup) * 1e6
let healthy = (supply_ua gt 20) * (supply_ua lt 500) * (v(vcm) gt 0.25)
if healthy eq 1
  ac lin 1 1e6 1e6
  let gm_us = mag(i(vop)) / 10 * 1e6
  echo "point {temp} {supply} $&gm_us $curplot"
else
  echo "point {temp} {supply} nan none"
end""")
    body = "\n".join(points)
    return f"""* gm drift {process} code {code}
.lib {models}/cornerMOSlv.lib mos_{mos}
.lib {models}/cornerRES.lib res_{passive}
.lib {models}/cornerCAP.lib cap_{passive}
.option method=gear reltol=1e-4
.temp 27
{cells}
v_sup   vdd  0    dc 1.2
b_en    en   0    v=v(vdd)
{trims}
xbias   en t0 t1 t2 t3 pb nb vcn vcm vdd 0 bias
e_ip    inp  0    vcm 0 1
e_in    inn  0    vcm 0 1
e_op    op   0    vcm 0 1
e_on    on   0    vcm 0 1
v_ip    inp2 inp  dc 0 ac 0.5
v_in    inn2 inn  dc 0 ac -0.5
vop     outp op   dc 0
von     outn on   dc 0
xdut    inp2 inn2 outp outn vcm pb nb vcn vdd 0 ota n=10
.control
op
wrnodev state.ic
shell python3 {ROOT}/benches/nodeset.py run.sp state.ic state.sp
{body}
echo "done"
.endc
.end
"""


def parse(text):
    """Gm in uS for each (temp, supply) from the echo lines of one run."""
    points = {}
    if not re.search(r"^done$", text, re.M):
        raise DriftError("the run stopped before its last point")
    for line in text.splitlines():
        match = POINT.match(line.strip())
        if not match:
            continue
        temp, supply, value, plot = match.groups()
        try:
            gm = float(value)
            key = (float(temp), float(supply))
        except ValueError as error:
            raise DriftError(f"unreadable point: {line.strip()}") from error
        # a failed AC run leaves the op plot current, whose i(vop) is no Gm
        points[key] = gm if plot.startswith("ac") else float("nan")
    expected = {(float(t), float(v)) for t in TEMPS for v in SUPPLIES}
    if set(points) != expected:
        raise DriftError(f"{len(expected - set(points))} points missing")
    return points


def relative(points):
    """Percent change of each point against 27 C and 1.2 V, None for a gap."""
    reference = points[(27.0, 1.2)]
    if not reference == reference or reference <= 0:
        raise DriftError("no Gm at 27 C and 1.2 V")
    return {key: (None if value != value else (value / reference - 1) * 100)
            for key, value in points.items()}


def run(models, process, code, home):
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "run.sp").write_text(deck(models, process, code))
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=600, env=dict(os.environ, HOME=home))
    return parse(result.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--home", default=os.environ.get("HOME", ""),
                        help="folder whose .spiceinit loads the kit's OSDI models")
    args = parser.parse_args()
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("gm_drift: PDK_ROOT is not set")
    models = Path(root, "ihp-sg13g2/libs.tech/ngspice/models")
    cases = [(process, code) for process in PROCESSES for code in CODES]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda case: run(models, *case, args.home), cases))
    header = " ".join(f"{t:>4d}C/{v:.2f}" for t in TEMPS for v in SUPPLIES)
    print(f"process code  Gm27/uS  {header}")
    for (process, code), points in zip(cases, results):
        change = relative(points)
        cells = " ".join("      gap" if change[(float(t), v)] is None else f"{change[(float(t), v)]:+9.2f}"
                         for t in TEMPS for v in SUPPLIES)
        print(f"{process:7s} {code:04b}  {points[(27.0, 1.2)]:7.3f}  {cells}")


if __name__ == "__main__":
    try:
        main()
    except DriftError as error:
        sys.exit(f"gm_drift: {error}")
