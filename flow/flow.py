#!/usr/bin/env python3
# ==============================================================================
# flow.py  OpenROAD flow of trim_fsm and its routing and slack figures
# ==============================================================================

import argparse
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
REPORT_SCRIPT = ROOT / "flow/report.tcl"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
CORES = 2
TIMEOUT_S = 900
RESULTS = Path("results/ihp-sg13g2/trim_fsm/base")
REPORTS = Path("reports/ihp-sg13g2/trim_fsm/base")

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
TITLE = re.compile(r"^corner (\S+) (\S+)$")
GROUP_ROW = re.compile(r"^(\S+)\s+(\S+)$")
VIOLATION = re.compile(r"^violation type: \S.*$")
VIOLATION_DETAIL = re.compile(r"^\s+(?:srcs: .*|bbox = .*)$")


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror or error}") from error


def drc_violations(path):
    """Markers in the detailed router's report. Every line must belong to a
    marker, so that a cut or foreign file never reads as a clean one."""
    count = 0
    detail_lines = 0
    for number, line in enumerate(read_report(path).splitlines(), 1):
        if not line.strip():
            continue
        if VIOLATION.match(line):
            if count and not detail_lines:
                raise FlowError(f"{path}:{number}: marker {count} has no srcs or bbox line")
            count += 1
            detail_lines = 0
        elif VIOLATION_DETAIL.match(line) and count:
            detail_lines += 1
        else:
            raise FlowError(f"{path}:{number}: not a marker line: {line.strip()!r}")
    if count and not detail_lines:
        raise FlowError(f"{path}: marker {count} has no srcs or bbox line")
    return count


def slack_number(text, where):
    if not NUMBER.fullmatch(text):
        raise FlowError(f"{where}: slack {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{where}: slack {text!r} is out of range")
    return value


def worst_slacks(path):
    """The least slack over the path groups of each corner and check, from
    the tables that report.tcl writes under 'corner CORNER CHECK' titles."""
    tables = {}
    current = None
    for number, line in enumerate(read_report(path).splitlines(), 1):
        where = f"{path}:{number}"
        text = line.strip()
        if not text:
            continue
        title = TITLE.match(text)
        if title:
            current = (title.group(1), title.group(2))
            if current in tables:
                raise FlowError(f"{where}: second table for {' '.join(current)}")
            tables[current] = []
        elif current is None:
            raise FlowError(f"{where}: line before the first corner title: {text!r}")
        elif text.split() == ["Group", "Slack"] or set(text) == {"-"}:
            continue
        elif GROUP_ROW.match(text):
            tables[current].append(slack_number(GROUP_ROW.match(text).group(2), where))
        else:
            raise FlowError(f"{where}: not a slack line: {text!r}")

    slacks = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = tables.get((corner, check))
            if values is None:
                raise FlowError(f"{path}: no {check} table at the {corner} corner")
            if not values:
                raise FlowError(f"{path}: no {check} path at the {corner} corner")
            slacks[corner, check] = min(values)
    return slacks


def figures(work):
    result = {"drc_violations": drc_violations(work / REPORTS / "5_route_drc.rpt")}
    slacks = worst_slacks(work / REPORTS / "7_slack.rpt")
    for corner in CORNERS:
        for check in CHECKS:
            result[f"{check}_slack_{corner}_ns"] = slacks[corner, check]
    return result


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def make(work, log, targets, deadline):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}", *targets]
    with open(log, "a") as output:
        output.write("$ " + " ".join(command) + "\n")
        output.flush()
        # The tools run in a session of their own, so that a time-out ends
        # every openroad and yosys below make, not make alone.
        process = subprocess.Popen(command, cwd=work, stdout=output, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, start_new_session=True)
        try:
            code = process.wait(timeout=max(1.0, deadline - time.monotonic()))
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"timed out after {TIMEOUT_S} s, see {log}")
    if code != 0:
        raise FlowError(f"make {' '.join(targets)} exited with {code}, see {log}")


def run(out):
    work = out / "orfs"
    log = out / "flow.log"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log.unlink(missing_ok=True)

    deadline = time.monotonic() + TIMEOUT_S
    make(work, log, ["finish"], deadline)
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (work / RESULTS / name).is_file():
            raise FlowError(f"the flow left no {name}")

    make(work, log, ["run", f"RUN_SCRIPT={REPORT_SCRIPT}", "RUN_LOG_NAME_STEM=7_slack"], deadline)
    return figures(work)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")),
                        help="run folder (default $SIGNOFF_DIR, else build/flow)")
    args = parser.parse_args()
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    try:
        result = run(out)
    except FlowError as error:
        print(f"flow.py: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow.py: {time.monotonic() - start:.0f} s, {usage.ru_utime + usage.ru_stime:.0f} s of CPU",
          file=sys.stderr)

    print(f"drc_violations = {result['drc_violations']}")
    for corner in CORNERS:
        for check in CHECKS:
            name = f"{check}_slack_{corner}_ns"
            print(f"{name} = {result[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
