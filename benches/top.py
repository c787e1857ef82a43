#!/usr/bin/env python3
# ==============================================================================
# top.py  Whole filter, calibrated by trim_fsm, then normal mode
# ==============================================================================
"""Top bench: two ngspice runs on the whole filter with trim_fsm in d_cosim.

Icarus runs once in an ngspice process, so calibration and normal mode are two
decks.  The first calibrates at vtrim and ttrim; the second writes the code
found through load and runs at the corner.  Prints code and irr_db.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
VVP = ROOT / "build/rtl/trim_fsm.vvp"
TIMEOUT_S = 1500


def fail(message):
    print(f"top.py: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set")
    return value


def deck(title, control, body):
    return "\n".join([
        title,
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {ROOT}/benches/filter.inc",
        f".include {ROOT}/benches/top_logic.inc",
        ".control", *control, ".endc",
        f".include {ROOT}/benches/{body}",
        ".end", ""])


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        fail(f"{name} timed out after {TIMEOUT_S} s")
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        fail(f"{name}: ngspice exited with {result.returncode}")
    for pattern in (r"^Error", r"Unable to open", r"has already run", r"simulation interrupted\s*$"):
        match = re.search(pattern, log, re.M)
        if match and "condition met" not in log[max(0, match.start() - 200):match.start()]:
            fail(f"{name}: {log[match.start():match.start() + 120].strip()}")
    return log


def figure(log, name):
    values = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
    if len(values) != 1:
        fail(f"expected one '{name} = ' line, found {len(values)}")
    try:
        return float(values[0])
    except ValueError:
        fail(f"{name} = {values[0]} is not a number")


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    if not VVP.is_file():
        fail(f"{VVP} is missing (make rtl)")
    shutil.copy(VVP, folder / "trim_fsm.vvp")

    calibration = run(folder, "calibration", deck(
        "top: calibration at the trim supply and temperature",
        [f"option temp = {float(environment('SIGNOFF_TTRIM'))}",
         f"alter v_csup dc = {float(environment('SIGNOFF_VTRIM'))}"],
        "top_cal.inc"))
    code = figure(calibration, "calibrated_code")
    if figure(calibration, "calibrated_done") != 1:
        fail("trim_fsm did not finish in normal mode")
    code = int(code)
    range_error = int(figure(calibration, "calibrated_range_error"))

    bits = [f"alter v_cin{bit} dc = {(code >> bit) & 1}" for bit in range(4)]
    normal = run(folder, "normal", deck("top: normal mode at the corner", bits, "top_norm.inc"))
    if figure(normal, "loaded_code") != code or figure(normal, "loaded_normal") != 1:
        fail("the code written through load did not reach the trim pins in normal mode")

    try:
        time, signals = measure.read_wrdata(folder / "top.txt", 2)
        rejections = []
        for signal in signals:
            wanted = abs(measure.tone(time, signal, 1e6, 31e-6, 5))
            image = abs(measure.tone(time, signal, 1e6, 44e-6, 5))
            rejections.append(measure.rejection_db(wanted, image))
    except measure.MeasureError as error:
        fail(str(error))
    print(f"code = {code}")
    print(f"range_error = {range_error}")
    print(f"irr_db = {measure.worst(rejections, min):.3f}")


if __name__ == "__main__":
    main()
