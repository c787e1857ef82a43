#!/usr/bin/env python3
# ==============================================================================
# loopgain.py  Return ratios and phase margins from the stability bench
# ==============================================================================
"""Phase margins of the loops that benches/stability.sp breaks.

The deck writes a manifest, one line per loop and code:

    KIND NAME CODE FILE

and a last line 'done' when it has read every loop; without it the deck
stopped early (a failed operating point) and no figure is printed.

with KIND cmfb (a filter node's common-mode loop), buffer (the test buffer
into the pad) or servo (the Gm servo of the bias, read differentially at its
hold capacitor), and FILE a wrdata record of two complex impedances at the
loop's port against frequency, each preceded by its own frequency column:
Z_closed (every loop running) and Z_held (this loop's controlling nets held
at AC ground). By Blackman's formula the return ratio is

    T = Z_held / Z_closed - 1.

The margin is 180 deg plus the phase of T at each 0 dB crossing, the phase
read continuously from the first (lowest) frequency, where it is taken in
(-270, 90] deg, so a loop that is negative at low frequency starts near
-180 deg. The worst crossing counts.

A loop whose gain is not above 0 dB at the lowest frequency does not hold
its node (the common mode is not held there: a real circuit fault), and a
loop still above 0 dB at the last frequency has no crossing to judge. Both
are reported plainly and given a margin of 0 deg, so that they fail the
row instead of passing it.

Figures, printed only when every record was read:

    KIND_pm_deg_NAME_CODE   margin, 0 for a loop that is not judged
    KIND_fu_mhz_NAME_CODE   frequency of the worst crossing
    KIND_t0_db_NAME_CODE    loop gain at the lowest frequency
    KIND_pm_deg             worst margin of that kind
    KIND_failed_loops       loops given 0 deg because they have no crossing
"""

import cmath
import math
import sys
from pathlib import Path

KINDS = ("cmfb", "buffer", "servo")
MIN_POINTS = 8


class LoopError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read_manifest(path):
    """(kind, name, code, file) for every loop line of the manifest."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error}") from error
    loops, seen, done = [], set(), False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if done:
            raise LoopError(f"{path}:{number}: a line after 'done'")
        if words == ["done"]:
            done = True
            continue
        if len(words) != 4:
            raise LoopError(f"{path}:{number}: expected KIND NAME CODE FILE, found '{line.strip()}'")
        kind, name, code, record = words
        if kind not in KINDS:
            raise LoopError(f"{path}:{number}: unknown kind '{kind}'")
        if (kind, name, code) in seen:
            raise LoopError(f"{path}:{number}: {kind} {name} {code} given twice")
        seen.add((kind, name, code))
        loops.append((kind, name, code, Path(path).parent / record))
    if not done:
        raise LoopError(f"{path}: no 'done' line, so the deck stopped before its last loop")
    for kind in KINDS:
        if not any(loop[0] == kind for loop in loops):
            raise LoopError(f"{path}: no {kind} loop")
    return loops


def read_record(path):
    """Frequencies, Z_closed and Z_held of one wrdata record."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error}") from error
    frequency, closed, held = [], [], []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 6:
            raise LoopError(f"{path}:{number}: expected 6 numbers, found {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise LoopError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise LoopError(f"{path}:{number}: a value is not finite")
        if values[0] != values[3]:
            raise LoopError(f"{path}:{number}: the two frequency columns differ")
        if values[0] <= 0 or (frequency and values[0] <= frequency[-1]):
            raise LoopError(f"{path}:{number}: frequencies must be positive and rising")
        frequency.append(values[0])
        closed.append(complex(values[1], values[2]))
        held.append(complex(values[4], values[5]))
    if len(frequency) < MIN_POINTS:
        raise LoopError(f"{path}: only {len(frequency)} frequencies")
    if any(z == 0 for z in closed):
        raise LoopError(f"{path}: Z_closed is zero")
    return frequency, closed, held


# ------------------------------------------------------------------------------
# Loop analysis
# ------------------------------------------------------------------------------
def return_ratio(closed, held):
    return [h / c - 1 for c, h in zip(closed, held)]


def unwrapped_phase_deg(values):
    """Phase in degrees, continuous from the first point, which lies in
    (-270, 90]."""
    phases = []
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if not phases:
            if phase > 90:
                phase -= 360
        else:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def analyse(frequency, ratio):
    """Margin, crossing frequency, low-frequency gain and status of one loop.

    status is 'ok', 'below' (not above 0 dB at the lowest frequency) or
    'above' (still above 0 dB at the last frequency, no crossing to judge).
    The margin is 0 for any status but 'ok'."""
    if len(frequency) != len(ratio) or len(ratio) < 2:
        raise LoopError("frequency and loop gain differ in length")
    if any(value == 0 for value in ratio):
        raise LoopError("loop gain is exactly zero at a point")
    gain_db = [20 * math.log10(abs(value)) for value in ratio]
    phase = unwrapped_phase_deg(ratio)
    result = {
        "t0_db": gain_db[0],
        "t0_deg": phase[0],
        "peak_db": max(gain_db),
        "crossings": 0,
        "fu_hz": None,
        "margin_deg": 0.0,
    }
    if gain_db[0] <= 0:
        result["status"] = "below"
        return result
    worst = None
    for k in range(len(ratio) - 1):
        a, b = gain_db[k], gain_db[k + 1]
        if (a > 0) == (b > 0):
            continue
        share = a / (a - b)
        log_f = math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k]))
        margin = 180 + phase[k] + share * (phase[k + 1] - phase[k])
        result["crossings"] += 1
        if worst is None or margin < worst[0]:
            worst = (margin, math.exp(log_f))
    if worst is None:
        result["status"] = "above"
        return result
    result["status"] = "ok"
    result["margin_deg"], result["fu_hz"] = worst
    return result


def describe(kind, name, code, result):
    """Plain line for the log: what the loop does, in words."""
    head = f"stability {kind} {name} code {code}:"
    low = f"loop gain {result['t0_db']:.2f} dB at {result['t0_deg']:.1f} deg at the lowest frequency"
    sign = ""
    if abs(result["t0_deg"] + 180) < 90:
        sign = (" (negative: with this loop held, the rest of the circuit leaves this node's"
                " common mode unstable, and this loop alone holds it)")
    if result["status"] == "below":
        if result["peak_db"] <= 0:
            what = f"loop gain stays below 0 dB (peak {result['peak_db']:.2f} dB)"
        else:
            what = "loop gain below 0 dB at the lowest frequency"
        return (f"{head} {what}; {low}{sign}. This loop does NOT HOLD the node's common mode, "
                f"which is a circuit fault; margin reported as 0 deg")
    if result["status"] == "above":
        return (f"{head} loop gain still above 0 dB at the last frequency, no crossing to judge; "
                f"{low}{sign}; margin reported as 0 deg")
    return (f"{head} unity {result['fu_hz'] / 1e6:.4g} MHz, margin {result['margin_deg']:.2f} deg "
            f"(worst of {result['crossings']} crossings); {low}{sign}")


def evaluate(manifest):
    """Log lines and figures (name, value) for every loop in the manifest."""
    lines, figures = [], []
    worst = {kind: None for kind in KINDS}
    failed = {kind: 0 for kind in KINDS}
    for kind, name, code, record in read_manifest(manifest):
        frequency, closed, held = read_record(record)
        result = analyse(frequency, return_ratio(closed, held))
        lines.append(describe(kind, name, code, result))
        figures.append((f"{kind}_pm_deg_{name}_{code}", result["margin_deg"]))
        if result["fu_hz"] is not None:
            figures.append((f"{kind}_fu_mhz_{name}_{code}", result["fu_hz"] / 1e6))
        figures.append((f"{kind}_t0_db_{name}_{code}", result["t0_db"]))
        if result["status"] != "ok":
            failed[kind] += 1
        if worst[kind] is None or result["margin_deg"] < worst[kind]:
            worst[kind] = result["margin_deg"]
    for kind in KINDS:
        figures.append((f"{kind}_pm_deg", worst[kind]))
        figures.append((f"{kind}_failed_loops", failed[kind]))
    return lines, figures


def main(arguments):
    if len(arguments) != 1:
        print("usage: loopgain.py MANIFEST", file=sys.stderr)
        return 2
    try:
        lines, figures = evaluate(arguments[0])
    except LoopError as error:
        print(f"loopgain.py: {error}; no figures", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
