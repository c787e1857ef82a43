#!/usr/bin/env python3
# ==============================================================================
# logic.py  Logic bench and reset test of trim_fsm
# ==============================================================================

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

# The bench writes nothing outside its run folder, so no bytecode cache is
# left next to the prototype.
sys.dont_write_bytecode = True

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import prototype  # noqa: E402

RTL           = ROOT / "rtl/trim_fsm.sv"
SEARCH_BENCH  = ROOT / "benches/logic_tb.sv"
RESET_BENCH   = ROOT / "benches/logic_reset_tb.sv"
TIMEOUT_S     = 120
MISSES_SHOWN  = 20

# Trim DAC
CODES     = 16
MID_CODE  = 8
CODE_STEP = 1.045

# Gm scale at code 1000 before trim. Only parts from 0.721 to 1.459 have a
# code just under the threshold, and the sweep runs past both ends.
PROCESS_SCALES = np.geomspace(0.65, 1.60, 64)

SEARCH_CASES = ("reset_state", "sweep", "flag_at_strobe_edge", "late_flag", "strobe_glitch",
                "reset_in_search", "load_in_search", "range_low", "range_high")

CASE_LINE    = re.compile(r"^case (\w+): (\d+) checks, (\d+) failures$")
FAIL_LINE    = re.compile(r"^FAIL (\w+) at\s+[\d.]+ ns: .+$")
SEARCH_CLOSE = re.compile(r"^logic_tb: (\d+) checks, (\d+) failures$")
UNKNOWN_LINE = re.compile(r"^UNKNOWN at\s+[\d.]+ ns: (?:test|trim\[[0-3]\]|busy|done|range_error) = [xz]$")
RESET_CLOSE  = re.compile(r"^logic_reset_tb: (\d+) samples, (\d+) unknown outputs$")
FINISH_LINE  = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


class LogicError(Exception):
    pass


# ------------------------------------------------------------------------------
# Flag table
# ------------------------------------------------------------------------------

def flags_at(process_scale):
    """The tester's flag at every code, index n for code n."""
    scales = process_scale * CODE_STEP ** (np.arange(CODES) - MID_CODE)
    return prototype.tester_ratio(scales) > prototype.THRESHOLD


def best_code(flags):
    """The largest code whose flag is 0, or 0000 when every flag is 1."""
    clear = np.flatnonzero(~flags)
    return int(clear[-1]) if clear.size else 0


def flag_table(process_scales=PROCESS_SCALES):
    rows = []
    for scale in process_scales:
        flags = flags_at(scale)
        best = best_code(flags)
        rows.append((float(scale), flags, best, best in (0, CODES - 1)))
    return rows


def write_table(path, rows):
    with open(path, "w") as table:
        for scale, flags, best, at_end in rows:
            bits = "".join("1" if flag else "0" for flag in flags[::-1])
            table.write(f"{scale:.6f} {bits} {best:2d} {int(at_end)}\n")


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def read_log(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise LogicError(f"{path}: {error.strerror or error}") from error


def closing_lines(path, lines, closing):
    """Index of the one closing line, after which only $finish may follow."""
    found = [index for index, (_, text) in enumerate(lines) if closing.match(text)]
    if not found:
        raise LogicError(f"{path}: no closing line, the run was cut short")
    if len(found) > 1:
        raise LogicError(f"{path}:{lines[found[1]][0]}: second closing line")
    for number, text in lines[found[0] + 1:]:
        if not FINISH_LINE.match(text):
            raise LogicError(f"{path}:{number}: line after the closing line: {text!r}")
    return found[0]


def numbered_lines(path):
    return [(number, line.rstrip()) for number, line in enumerate(read_log(path).splitlines(), 1)
            if line.strip()]


def search_failures(path):
    """Failed checks of logic_tb, and their lines. Every case must report,
    and its count must agree with its FAIL lines and the closing line."""
    lines = numbered_lines(path)
    closing = closing_lines(path, lines, SEARCH_CLOSE)

    cases = []
    pending = []
    misses = []
    for number, text in lines[:closing]:
        where = f"{path}:{number}"
        fail = FAIL_LINE.match(text)
        case = CASE_LINE.match(text)
        if fail:
            pending.append(fail.group(1))
            misses.append(text)
        elif case:
            name, checks, failures = case.group(1), int(case.group(2)), int(case.group(3))
            if any(owner != name for owner in pending) or len(pending) != failures:
                raise LogicError(f"{where}: case {name} counts {failures} failures "
                                 f"against {len(pending)} FAIL lines")
            cases.append((name, checks, failures))
            pending = []
        else:
            raise LogicError(f"{where}: not a bench line: {text!r}")
    if pending:
        raise LogicError(f"{path}: FAIL lines after the last case")

    names = tuple(name for name, _, _ in cases)
    if names != SEARCH_CASES:
        raise LogicError(f"{path}: cases {', '.join(names) or 'none'}, "
                         f"expected {', '.join(SEARCH_CASES)}")

    total = SEARCH_CLOSE.match(lines[closing][1])
    checks, failures = int(total.group(1)), int(total.group(2))
    if checks != sum(case[1] for case in cases) or failures != sum(case[2] for case in cases):
        raise LogicError(f"{path}: closing line does not add up to its cases")
    if checks == 0:
        raise LogicError(f"{path}: no check was made")
    return failures, misses


def unknown_outputs(path):
    """Unknown output bits in logic_reset_tb's samples, each with its own
    line."""
    lines = numbered_lines(path)
    closing = closing_lines(path, lines, RESET_CLOSE)

    listed = 0
    for number, text in lines[:closing]:
        if not UNKNOWN_LINE.match(text):
            raise LogicError(f"{path}:{number}: not a reset test line: {text!r}")
        listed += 1

    total = RESET_CLOSE.match(lines[closing][1])
    samples, unknown = int(total.group(1)), int(total.group(2))
    if samples == 0:
        raise LogicError(f"{path}: no output was sampled")
    if unknown != listed:
        raise LogicError(f"{path}: {unknown} unknown outputs counted, {listed} listed")
    return unknown


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if not path:
        raise LogicError(f"{name} is not installed")
    return path


def run(command, folder, log, timeout=TIMEOUT_S):
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{Path(command[0]).name} timed out after {timeout} s")
    except OSError as error:
        raise LogicError(f"{command[0]}: {error.strerror or error}") from error
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return log


def compile_bench(bench, top, folder):
    image = folder / f"{top}.vvp"
    run([tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(image), str(RTL), str(bench)],
        folder, folder / f"{top}.compile.log")
    return image


def simulate(image, folder, *arguments):
    return run([tool("vvp"), "-n", str(image), *arguments], folder,
               folder / f"{image.stem}.log")


def bench(folder):
    table = folder / "flag_table.txt"
    write_table(table, flag_table())

    image = compile_bench(SEARCH_BENCH, "logic_tb", folder)
    failures, misses = search_failures(simulate(image, folder, f"+table={table}"))

    image = compile_bench(RESET_BENCH, "logic_reset_tb", folder)
    unknown = unknown_outputs(simulate(image, folder))
    return failures, unknown, misses


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")),
                        help="run folder (default $SIGNOFF_DIR, else build/logic)")
    args = parser.parse_args()
    folder = args.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    try:
        failures, unknown, misses = bench(folder)
    except LogicError as error:
        print(f"logic.py: {error}", file=sys.stderr)
        return 1
    for line in misses[:MISSES_SHOWN]:
        print(f"logic.py: {line}", file=sys.stderr)
    if len(misses) > MISSES_SHOWN:
        print(f"logic.py: {len(misses) - MISSES_SHOWN} more in {folder / 'logic_tb.log'}", file=sys.stderr)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic.py: {time.monotonic() - start:.1f} s, {usage.ru_utime + usage.ru_stime:.2f} s of CPU in Icarus",
          file=sys.stderr)

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
