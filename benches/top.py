#!/usr/bin/env python3
# ==============================================================================
# top.py  Whole filter, calibrated by trim_fsm, then normal mode
# ==============================================================================
"""Top bench: three ngspice runs on the whole filter.

Icarus runs once in an ngspice process, so calibration and normal mode are two
decks with trim_fsm in d_cosim.  The first calibrates at vtrim and ttrim; the
second writes the code found through load and runs at the corner.  A third
deck holds the code on the trim pins and reads the AC response at the corner
from the operating point of the settled normal-mode state.  Prints code,
range_error, irr_db (transient), and fc_mhz and ripple_db (AC).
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


def inlined(path):
    """A bench file with its .include lines of benches/ replaced by their
    text, so that nodeset.py sees every top-level element."""
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"] and words[1].startswith("cells/"):
            lines.append(f".include {ROOT / words[1]}")
        elif words[:1] == [".include"] and not words[1].startswith("/"):
            lines += inlined(ROOT / "benches" / Path(words[1]).name).splitlines()
        else:
            lines.append(line)
    return "\n".join(lines)


def response_deck(code):
    bits = [f"alter v_ct{bit} dc = {(code >> bit) & 1}" for bit in range(4)]
    return "\n".join([
        "top: AC response at the corner with the calibrated code",
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        inlined(ROOT / "benches/filter.inc"),
        inlined(ROOT / "benches/pins.inc"),
        "v_bip   d_ip  s_ip  0",
        "v_bin   d_in  s_in  0",
        "v_bqp   d_qp  s_qp  0",
        "v_bqn   d_qn  s_qn  0",
        ".control",
        f"shell python3 {ROOT}/benches/nodeset.py --nodeset response.sp normal.ic state.sp",
        "source state.sp",
        "option reltol=1e-3",
        "alter v_ctest dc = 0", *bits,
        "op",
        "let supply_ua = -i(vdd) * 1e6",
        "let nodes = v(outip) + v(outin) + v(outqp) + v(outqn) + v(vcm)",
        "let healthy = (supply_ua gt 150) * (supply_ua lt 2500) * (v(vcm) gt 0.25) * (abs(nodes) lt 100)",
        "if healthy ne 1",
        "  echo \"top: no operating point for the AC run (supply $&supply_ua uA)\"",
        "  quit",
        "end",
        "echo \"response_supply_ua = $&supply_ua\"",
        ".endc",
        inlined(ROOT / "benches/response.inc"),
        ".end", ""])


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

    if not (folder / "normal.ic").is_file():
        fail("the normal-mode run left no state for the AC run")
    response = run(folder, "response", response_deck(code))
    fc_mhz = figure(response, "fc_mhz")
    ripple_db = figure(response, "ripple_db")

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
    print(f"fc_mhz = {fc_mhz:.5f}")
    print(f"ripple_db = {ripple_db:.4f}")


if __name__ == "__main__":
    main()
