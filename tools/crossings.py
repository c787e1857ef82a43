#!/usr/bin/env python3
# ==============================================================================
# crossings.py  Benches at the crossed corners, and their datasheet page
# ==============================================================================
"""Runs the shortest bench of each block once at every crossing through
signoff sim, reads the figures that each run printed, and writes
doc/crossings.rst.

A run that printed no figure, or a figure that is missing or not a number,
is a failure with the bench's own message, and is never shown as a value."""

import argparse
import datetime
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOCKED = "signoff/cbpf.toml"
PASSIVES = "signoff/crossings.toml"
LIMIT_FILES = ("signoff/cbpf.limits.toml", "signoff/cbpf.toml")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
CMFB_LOOP = re.compile(r"^cmfb_pm_deg_(\w+)_([01]{4})$")
CODES = ("0000", "1000", "1111")


class CrossingError(Exception):
    pass


# ------------------------------------------------------------------------------
# Crossings and benches
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Crossing:
    label: str
    title: str
    config: str
    corner: str
    code: int | None = None
    supply: str | None = None


@dataclass(frozen=True)
class Bench:
    block: str
    figures: tuple
    extra: tuple = ()
    code_parameter: str | None = None
    prefixes: tuple = ()


# A crossing without a code takes the one that the ac run's trim search found.
CROSSINGS = (
    Crossing("1", "slow and cold", LOCKED, "ss_cold", code=15),
    Crossing("2", "fast and hot at low supply", LOCKED, "ff_hot", code=0, supply="1.08"),
    Crossing("3", "fast and cold at high supply", LOCKED, "ff_cold", code=0),
    Crossing("4a", "slow devices, fast passives", PASSIVES, "ss_rcfast"),
    Crossing("4b", "fast devices, slow passives", PASSIVES, "ff_rcslow"),
    Crossing("4c", "slow devices, fast passives, cold", PASSIVES, "ss_rcfast_cold"),
    Crossing("4d", "fast devices, slow passives, hot", PASSIVES, "ff_rcslow_hot"),
)

BENCHES = {
    "ac": Bench("filter response", ("code", "irr_db", "fc_mhz", "ripple_db"),
                code_parameter="trim_force", prefixes=("trim", "ac")),
    "ota": Bench("unit OTA", ("ota_gm_rout_db", "ota_gm_us", "ota_phase_deg"),
                 code_parameter="code", prefixes=("ota",)),
    "startup": Bench("bias start-up", ("settle_us",), extra=("idd_off_ua",),
                     code_parameter="code", prefixes=("startup",)),
    "modecap": Bench("Gf switch mode capacitance", ("cap_delta_pct",),
                     code_parameter="code", prefixes=("modecap",)),
    "stability": Bench("loops and test buffer", ("cmfb_pm_deg", "buffer_pm_deg", "servo_pm_deg"),
                       extra=("cmfb_failed_loops",), prefixes=("stability", "loopgain.py")),
}

# Rows of the figure table, in order
ROWS = (
    ("ac", "code", "Code, held or trimmed"),
    ("ac", "irr_db", "Image rejection"),
    ("ac", "fc_mhz", "Centre frequency"),
    ("ac", "ripple_db", "Passband ripple"),
    ("ota", "ota_gm_rout_db", "OTA Gm*Rout"),
    ("ota", "ota_gm_us", "OTA Gm per unit"),
    ("ota", "ota_phase_deg", "OTA excess phase"),
    ("startup", "settle_us", "Bias settling"),
    ("startup", "idd_off_ua", "Supply current, en low"),
    ("modecap", "cap_delta_pct", "Mode capacitance"),
    ("stability", "cmfb_pm_deg", "CMFB phase margin"),
    ("stability", "cmfb_failed_loops", "CMFB loops not judged"),
    ("stability", "buffer_pm_deg", "Buffer phase margin"),
    ("stability", "servo_pm_deg", "Servo phase margin"),
)
UNITS = {"ota_gm_us": "uS", "ota_phase_deg": "deg", "idd_off_ua": "uA"}


def run_name(crossing, bench):
    return f"{crossing.label}_{bench}"


def code_text(code):
    return format(int(code), "04b")


# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------
@dataclass
class Result:
    status: str = "ok"
    figures: dict = field(default_factory=dict)
    loops: dict = field(default_factory=dict)
    reason: str = ""


def printed(text):
    """Every 'name = value' line, as {name: [value text, ...]}."""
    lines = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            lines.setdefault(match[1].lower(), []).append(match[2])
    return lines


def number(text):
    if not NUMBER.fullmatch(text):
        return None
    value = float(text)
    return value if math.isfinite(value) else None


def messages(bench, text):
    """The bench's own lines that tell of a failure, or else its last one."""
    prefixes = BENCHES[bench].prefixes
    own = [line.strip() for line in text.splitlines()
           if line.strip().split(" ", 1)[0].rstrip(":").lower() in prefixes]
    failing = [line for line in own if re.search(r"\b(no|not|nan)\b", line, re.I)]
    return failing or own[-1:]


def read(bench, text, verdict=""):
    """Figures of one run from its logs, or a failure with the reason seen.

    verdict is signoff's own line for the run. signoff voids a run on any
    ngspice error, so its figures are not taken then, whatever the log holds."""
    spec = BENCHES[bench]
    lines = printed(text)
    result = Result()
    problems = []
    for name in spec.figures + spec.extra:
        if name not in lines:
            if name in spec.figures:
                problems.append(f"no {name}")
            continue
        values = {number(value) for value in lines[name]}
        if None in values or len(values) != 1:
            problems.append(f"{name} printed as '{lines[name][-1]}'")
            continue
        result.figures[name] = values.pop()
    for name, values in lines.items():
        match = CMFB_LOOP.match(name)
        value = number(values[-1]) if match else None
        if value is not None:
            result.loops[(match[1], match[2])] = value

    said = messages(bench, text)
    if verdict and not re.match(r"^\w+=", verdict):
        # signoff's own words for a run without figures add nothing to the bench's
        found = re.sub(r";? see \S+$", "", verdict).strip()
        found = [] if found.startswith("no line 'name = number'") else [found]
        result.status, result.figures, result.loops = "stopped", {}, {}
        result.reason = "; ".join(found + said)
    elif not any(name in result.figures for name in spec.figures):
        result.status, result.figures, result.loops = "stopped", {}, {}
        result.reason = "; ".join(said)
    elif problems:
        result.status = "faulty"
        result.reason = ", ".join(problems)
    return result


def verdict_of(output, bench):
    """signoff's line for the run: its figures, or what it found instead."""
    for line in output.splitlines():
        if line.startswith(f"{bench} ") and ": " in line:
            return line.split(": ", 1)[1].strip()
    return ""


def view_of(output):
    match = re.search(r"Not a sign-off\. (\w+) of ", output)
    return match[1].lower() if match else "unknown"


def logs(folder, bench):
    """run.log and post.log of the single run under a signoff out folder."""
    points = sorted(path for path in (folder / "spec" / bench).glob("*") if path.is_dir())
    if len(points) != 1:
        return ""
    return "\n".join(path.read_text(errors="replace") for name in ("run.log", "post.log")
                     if (path := points[0] / name).exists())


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------
def limits(root=ROOT):
    """{figure: [row, ...]} of the rows that hold at every corner, without samples."""
    found = {}
    for name in LIMIT_FILES:
        table = tomllib.loads((root / name).read_text())
        for row in table.get("spec", []):
            if "samples" in row or "corners" in row:
                continue
            found.setdefault(row["figure"], []).append(row)
    return found


def limit_text(rows):
    parts = []
    for row in sorted(rows, key=lambda row: bool(row.get("stretch"))):
        if "min" in row and "max" in row:
            text = f"{row['min']:g} to {row['max']:g}"
        elif "min" in row:
            text = f"at least {row['min']:g}"
        else:
            text = f"at most {row['max']:g}"
        parts.append(f"stretch {text.replace('at least ', '').replace('at most ', '')}"
                     if row.get("stretch") else text)
    return ", ".join(parts)


def misses(value, row):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def corners(root=ROOT):
    found = {}
    for name in (LIMIT_FILES[0], PASSIVES):
        for corner in tomllib.loads((root / name).read_text()).get("corner", []):
            found[(name if name == PASSIVES else LOCKED, corner["name"])] = corner
    return found


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------
@dataclass
class Run:
    crossing: Crossing
    bench: str
    folder: Path
    code: int | None = None
    command: list = field(default_factory=list)
    process: subprocess.Popen | None = None
    started: float = 0.0
    record: dict = field(default_factory=dict)


def command(run):
    crossing, spec = run.crossing, BENCHES[run.bench]
    words = ["signoff", "sim", crossing.config, run.bench, "--corner", crossing.corner]
    if crossing.supply:
        words += ["--at", f"vdd={crossing.supply}"]
    if spec.code_parameter and run.code is not None:
        words += ["--at", f"{spec.code_parameter}={run.code}"]
    return words + ["--samples", "0", "-j", "1", "--out", str(run.folder)]


def start(run):
    run.folder.mkdir(parents=True, exist_ok=True)
    run.command = command(run)
    run.started = time.time()
    output = open(run.folder.parent / f"{run.folder.name}.log", "w")
    run.process = subprocess.Popen(run.command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    output.close()


def finish(run, status, usage):
    """Keep what the run left, with its processor time, next to its folder."""
    output = (run.folder.parent / f"{run.folder.name}.log").read_text(errors="replace")
    run.record = {
        "crossing": run.crossing.label, "bench": run.bench, "code": run.code,
        "command": " ".join(run.command[:-2]), "exit": os.waitstatus_to_exitcode(status),
        "cpu_s": round(usage.ru_utime + usage.ru_stime, 1), "wall_s": round(time.time() - run.started, 1),
        "date": datetime.date.today().isoformat(), "view": view_of(output),
        "verdict": verdict_of(output, run.bench), "log": logs(run.folder, run.bench),
    }
    (run.folder.parent / f"{run.folder.name}.json").write_text(json.dumps(run.record, indent=1))


def skipped(run, reason):
    run.record = {"crossing": run.crossing.label, "bench": run.bench, "code": None, "command": "",
                  "exit": None, "cpu_s": 0.0, "wall_s": 0.0, "date": datetime.date.today().isoformat(),
                  "view": "", "verdict": "", "log": "", "skipped": reason}
    (run.folder.parent / f"{run.folder.name}.json").write_text(json.dumps(run.record, indent=1))


def trimmed_code(records, crossing):
    record = records.get(run_name(crossing, "ac"))
    if not record or record.get("skipped"):
        return None
    result = read("ac", record["log"], record["verdict"])
    return int(result.figures["code"]) if result.status == "ok" else None


def run_all(out, jobs, selected):
    runs = [Run(crossing, bench, out / run_name(crossing, bench), crossing.code)
            for crossing in selected for bench in BENCHES]

    # trim searches first, since the other benches of their crossing wait on
    # them; then the long stability runs
    def order(run):
        return (run.crossing.code is not None or run.bench != "ac", run.bench != "stability")
    waiting = sorted(runs, key=order)
    running, records = {}, {}

    while waiting or running:
        for run in list(waiting):
            if len(running) >= jobs:
                break
            spec = BENCHES[run.bench]
            if spec.code_parameter and run.crossing.code is None and run.bench != "ac":
                if run_name(run.crossing, "ac") not in records:
                    continue
                run.code = trimmed_code(records, run.crossing)
                if run.code is None:
                    skipped(run, "the ac run of this crossing gave no trimmed code")
                    records[run.folder.name] = run.record
                    waiting.remove(run)
                    continue
            start(run)
            running[run.process.pid] = run
            waiting.remove(run)
            print(f"crossings: started {run.folder.name}: {' '.join(run.command)}", flush=True)
        if not running:
            if waiting:
                raise CrossingError(f"{waiting[0].folder.name} waits on a run that is not there")
            continue
        pid, status, usage = os.wait4(-1, 0)
        run = running.pop(pid, None)
        if run is None:
            continue
        run.process.returncode = os.waitstatus_to_exitcode(status)
        finish(run, status, usage)
        records[run.folder.name] = run.record
        print(f"crossings: {run.folder.name} ended after {run.record['cpu_s']} s of processor time", flush=True)
    return records


def load(out, selected):
    records = {}
    for crossing in selected:
        for bench in BENCHES:
            path = out / f"{run_name(crossing, bench)}.json"
            if not path.exists():
                raise CrossingError(f"{path} is missing; run without --no-run first")
            records[path.stem] = json.loads(path.read_text())
    return records


# ------------------------------------------------------------------------------
# Page
# ------------------------------------------------------------------------------
def table(header, rows):
    """reStructuredText simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *map(line, rows), rule])


def value_text(name, value):
    if name == "code":
        return code_text(value)
    if name.endswith("_loops"):
        return f"{value:.0f}"
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def judge(results, rows_of):
    """Sentences for every limit missed and every run without figures."""
    sentences = []
    for crossing in CROSSINGS:
        for bench in BENCHES:
            result = results.get(run_name(crossing, bench))
            if result is None:
                continue
            where = f"At crossing {crossing.label} ({crossing.title})"
            block = BENCHES[bench].block
            if result.status == "skipped":
                sentences.append(f"{where} the {bench} bench was not run, because {result.reason}.")
            elif result.status == "stopped" and result.reason:
                sentences.append(f"{where} the {bench} bench ({block}) stopped without figures. "
                                 f"It printed \"{result.reason}\".")
            elif result.status == "stopped":
                sentences.append(f"{where} the {bench} bench ({block}) stopped without figures "
                                 f"and printed no message.")
            elif result.status == "faulty":
                sentences.append(f"{where} the {bench} bench ({block}) left figures out "
                                 f"({result.reason}), so its run counts as failed.")
            for name, value in result.figures.items():
                for row in rows_of.get(f"{bench}.{name}", []):
                    if not misses(value, row):
                        continue
                    unit = row.get("unit", "")
                    kind = "misses its stretch limit" if row.get("stretch") else "fails"
                    sentences.append(f"{where} {row['name']} {kind} with {value_text(name, value)} {unit} "
                                     f"against {limit_text([dict(row, stretch=False)])} {unit}.".replace(" .", ".")
                                     .replace("  ", " "))
    return sentences


def page(records, root=ROOT):
    rows_of = limits(root)
    known = corners(root)
    results = {}
    for name, record in records.items():
        if record.get("skipped"):
            results[name] = Result(status="skipped", reason=record["skipped"])
        else:
            results[name] = read(record["bench"], record["log"], record["verdict"])
    sentences = judge(results, rows_of)
    failing = {(name, figure) for name, result in results.items() for figure, value in result.figures.items()
               if any(misses(value, row) and not row.get("stretch")
                      for row in rows_of.get(f"{name.split('_', 1)[1]}.{figure}", []))}

    # conditions
    conditions = []
    for crossing in CROSSINGS:
        corner = known[(crossing.config, crossing.corner)]
        supply = float(crossing.supply or corner["vdd"])
        code = code_text(crossing.code) if crossing.code is not None else "trimmed"
        conditions.append((crossing.label, crossing.title, corner["process"], f"{corner['res']}, {corner['cap']}",
                           f"{supply:.2f}", f"{corner['temp']:g}", code))

    # figures
    labels = [crossing.label for crossing in CROSSINGS]
    figure_rows = []
    for bench, name, title in ROWS:
        row_limits = rows_of.get(f"{bench}.{name}", [])
        unit = row_limits[0].get("unit", "") if row_limits else UNITS.get(name, "")
        cells = [title, unit, limit_text(row_limits)]
        for crossing in CROSSINGS:
            result = results[run_name(crossing, bench)]
            if result.status in ("stopped", "skipped"):
                cells.append(result.status)
            elif name in result.figures:
                text = value_text(name, result.figures[name])
                cells.append(f"**{text}**" if (run_name(crossing, bench), name) in failing else text)
            else:
                cells.append("none")
        figure_rows.append(cells)

    # stability by code
    code_rows = []
    for code in CODES:
        cells = [code]
        for crossing in CROSSINGS:
            result = results[run_name(crossing, "stability")]
            margins = [value for (node, loop_code), value in result.loops.items() if loop_code == code]
            cells.append(f"{min(margins):.4g}" if margins else result.status if result.status != "ok" else "none")
        code_rows.append(cells)

    # runs
    run_rows, total = [], 0.0
    for crossing in CROSSINGS:
        for bench in BENCHES:
            record = records[run_name(crossing, bench)]
            total += record["cpu_s"]
            at = " ".join(word for word in record["command"].split() if "=" in word)
            status = results[run_name(crossing, bench)].status.replace("ok", "figures")
            run_rows.append((run_name(crossing, bench), record["command"].split()[2] if record["command"] else "",
                             crossing.corner, at, f"{record['cpu_s']:.0f}", status))
    dates = sorted({record["date"] for record in records.values()})
    views = sorted({record["view"] for record in records.values() if record["view"]})
    day = ", ".join(datetime.date.fromisoformat(date).strftime("%-d %B %Y") for date in dates)

    failures = "\n".join(textwrap.fill(sentence, 79, initial_indent="- ", subsequent_indent="  ")
                          for sentence in sentences) or "Every figure meets its limit."

    sections = [
        ("Corner crossings", "=", [
            "The locked corners move the devices, the passives and the supply together, and "
            "trim each part at its own process before the code is held. A part can also meet "
            "conditions where these do not move together. The crossings below run the "
            "shortest testbench of each block once at such conditions, on the sizes of the "
            "current schematic. They are run by ``make crossings`` and are not part of "
            "sign-off, so a figure out of its limit is recorded here only."]),
        ("1 Conditions", "-", [
            "Crossings 1 to 3 take the device and passive corners of a locked corner at "
            "another supply, temperature or trim code. Crossings 4a to 4d pair the devices "
            "of one side with the resistors and capacitors of the other, and hold the code "
            "that the tester's trim search finds at 1.2 V and 27 C on that part. The ac "
            "testbench runs the search itself, and the other testbenches are given its code. "
            "The stability testbench always reads codes 0000, 1000 and 1111, so it is given "
            "no code. The crossings are listed in the table below.",
            table(("Crossing", "Conditions", "Devices", "R, C", "Supply (V)", "Temp. (C)", "Code"),
                  conditions)]),
        ("2 Figures", "-", [
            "The table below gives, for every run, the figures that the sign-off rows judge "
            "and a few that the testbenches print beside them, with the limit of the row "
            "where one exists. Bold figures fail that limit. A run that stopped without "
            "figures is marked stopped, and a figure that a run did not print is marked none. "
            "The code of crossings 1 to 3 is held by the trim_force parameter of the ac "
            "testbench and by the code parameter of the others.",
            table(("Figure", "Unit", "Limit", *labels), figure_rows),
            "The worst CMFB phase margin (deg) over the six filter nodes and the servo's "
            "replica outputs at each code of the "
            "stability testbench is given in the table below.",
            table(("Code", *labels), code_rows)]),
        ("3 Failures", "-", [
            "The centre frequency and ripple rows judge a part at the code that its trim "
            "gives. Crossings 1 to 3 hold a code two steps from where that process trims "
            "(1101 at ss, 0010 at ff), so fc moves by about 9 % and the ripple with it. Those "
            "two figures show the response at the ends of the trim range, and a part never "
            "runs there. Every other failure below is listed in signoff/pending.",
            failures]),
        ("4 Runs", "-", [
            f"The tables of this page were written by tools/crossings.py from the runs of {day}. "
            f"Each run was made by ``signoff sim CONFIG BENCH --corner CORNER --samples 0 -j 1`` "
            f"with the settings below and a run folder of its own. Every figure comes from the "
            f"{' and '.join(views) or 'unknown'} view of the cells, which carries the drawn "
            f"wiring of the pole section (cells/cpole_wires.sp). The runs used {total:.0f} s of "
            f"processor time in all.",
            table(("Run", "Configuration", "Corner", "Settings", "CPU (s)", "Outcome"), run_rows)]),
    ]
    parts = []
    for title, underline, blocks in sections:
        parts.append(f"{title}\n{underline * len(title)}")
        for block in blocks:
            plain = block.startswith(("=", "- ")) or block == failures
            parts.append(block if plain else textwrap.fill(block, 79, break_on_hyphens=False,
                                                            break_long_words=False))
    text = "\n\n".join(parts) + "\n"
    return text, results, sentences, total


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(arguments=None):
    parser = argparse.ArgumentParser(description="Benches at the crossed corners")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "crossings.rst")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--no-run", action="store_true", help="write the page from the runs already in --out")
    args = parser.parse_args(arguments)
    out = args.out.resolve()

    records = load(out, CROSSINGS) if args.no_run else run_all(out, max(1, args.jobs), CROSSINGS)
    text, results, sentences, total = page(records)
    args.doc.write_text(text)
    print(f"crossings: wrote {args.doc}, {len(sentences)} failures, {total:.0f} s of processor time")
    for sentence in sentences:
        print(f"  {sentence}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as error:
        sys.exit(f"crossings: {error}")
