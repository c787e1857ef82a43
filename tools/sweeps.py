#!/usr/bin/env python3
# ==============================================================================
# sweeps.py  Model sweeps over codes, passive corners and mismatch
# ==============================================================================
"""Runs the model bench and a mismatch bench through signoff sim, then the
linear model over every trim code, over passive corners away from the
centre and over a Monte Carlo of the mismatch, and writes the data files
under build/sweeps and the page doc/sweeps.rst.

The extra corners and the mismatch bench live in a configuration that this
script writes from the locked limits and signoff/cbpf.toml, so that they
follow both. With --spread it is instead the mismatch bench itself, run by
signoff once for each sample."""

import argparse
import dataclasses
import datetime
import math
import os
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import cbpf_model  # noqa: E402
import model as bench  # noqa: E402
import netlist  # noqa: E402

LOCKED = ROOT / "signoff/cbpf.limits.toml"
CONFIG = ROOT / "signoff/cbpf.toml"
LOCKED_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
MC_CORNERS = {"ss_cold": "ss_cwcs_rwcs", "ss_hot": "ss_cwcs_rwcs"}
PASSIVES = (("wcs", "bcs"), ("bcs", "wcs"), ("wcs", "wcs"), ("bcs", "bcs"))
PROCESSES = ("tt", "ss", "ff")
HBT = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
FC_WINDOW = (0.95, 1.05)
RIPPLE_MAX = 1.5
IRR_MIN = 30.0
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class SweepError(Exception):
    pass


# ------------------------------------------------------------------------------
# Configuration of the extra corners
# ------------------------------------------------------------------------------

def offcentre_name(process, cap, res):
    return f"{process}_c{cap}_r{res}"


def quoted(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return "[" + ", ".join(quoted(item) for item in value) + "]"
    return f"{value}"


def config_text(root=ROOT):
    """The sweep configuration: the locked Monte Carlo corners, every process
    with C and rppd at each pair of limits at the trim conditions, and the
    model and mismatch benches."""
    locked = tomllib.loads((root / "signoff/cbpf.limits.toml").read_text())
    own = tomllib.loads((root / "signoff/cbpf.toml").read_text())
    model = next((entry for entry in own.get("bench", []) if entry.get("name") == "model"), None)
    if model is None:
        raise SweepError("signoff/cbpf.toml has no model bench")
    trim = next(corner for corner in locked["corner"] if corner["name"] == "tt")["params"]
    lines = [
        "# sweeps.toml  Written by tools/sweeps.py, do not edit",
        f'kind = "{locked["kind"]}"',
        f'kit  = "{locked["kit"]}"',
        "[models]",
        'no_liberty = "these corners and benches only feed tools/sweeps.py"',
        "[library]",
        f"cells = {quoted(own['library']['cells'])}",
        f"schematic = {quoted(own['library']['schematic'])}",
        "[spice]",
        *(f"{key} = {quoted(value)}" for key, value in own["spice"].items()),
    ]
    corners = [corner for corner in locked["corner"] if corner["name"] in MC_CORNERS]
    for process in PROCESSES:
        for cap, res in PASSIVES:
            corners.append({"name": offcentre_name(process, cap, res), "process": process,
                            "vdd": trim["vtrim"], "temp": trim["ttrim"], "res": res, "cap": cap,
                            "hbt": HBT[process], "params": trim})
    for corner in corners:
        lines.append("[[corner]]")
        for key, value in corner.items():
            if key == "params":
                lines.append("params = {" + ", ".join(f"{name} = {item}" for name, item in value.items()) + "}")
            else:
                lines.append(f"{key} = {quoted(value)}")
    lines += ["[[bench]]", 'name = "model"', f"command = {quoted(model['command'])}",
              f"cell = {quoted(model['cell'])}", f"minutes = {model.get('minutes', 10)}",
              "[[bench]]", 'name = "spread"', 'command = "python3 tools/sweeps.py --spread"',
              f"cell = {quoted(model['cell'])}", "minutes = 10"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Mismatch bench
# ------------------------------------------------------------------------------
# Two size-10 OTAs on one bias tell the OTA's own spread from the bias's,
# and two MIMs of each size of the filter tell the MIM's. One sample reads
# both at the corner and at the trim conditions.

def spread_deck(header, cells, mims, sets):
    lines = [
        "spread: two unit OTAs on one bias and two MIMs of each size",
        f".include {header}",
        f".include {cells}",
        f"v_sup   vsup  0     dc {sets[0][1]}",
        "v_ramp  vdd   vsup  dc 0 pwl(0 0 1 0)",
        *(f"v_ct{bit}   c_t{bit}  0     dc {(bench.MID_CODE >> bit) & 1}" for bit in range(4)),
        *(f"b_t{bit}    t{bit}    0     v=v(vdd)*v(c_t{bit})" for bit in range(4)),
        "xbias   vdd t0 t1 t2 t3 pb nb vcn vcm vdd 0 bias",
        "e_ip    inr   0     vcm 0 1",
        "e_op    outr  0     vcm 0 1",
    ]
    for suffix, name in (("", "xota"), ("b", "xotb")):
        lines += [f"v_ip{suffix}   inp{suffix}   inr   dc 0 ac 0",
                  f"v_in{suffix}   inn{suffix}   inr   dc 0 ac 0",
                  f"v_op{suffix}   outp{suffix}  outr  dc 0 ac 0",
                  f"v_on{suffix}   outn{suffix}  outr  dc 0 ac 0",
                  f"{name}    inp{suffix} inn{suffix} outp{suffix} outn{suffix} vcm pb nb vcn vdd 0 ota n={bench.UNIT_SIZE}"]
    for index, (width, length) in enumerate(mims):
        for side in "ab":
            lines += [f"v_m{index}{side}   m{index}{side}   0     dc 0 ac 0",
                      f"x_m{index}{side}   m{index}{side}   0     cap_cmim w={width:.6g} l={length:.6g}"]
    lines += [".control", "set num_threads = 1"]
    omega = "(2 * pi * 1e6)"
    for number, (name, supply, temperature) in enumerate(sets):
        if number > 0:
            lines += ["shell python3 \\$ROOT/benches/nodeset.py --bare run.sp bare.sp", "remcirc", "source bare.sp"]
        lines += bench.settle_block(name, supply, temperature)
        lines += bench.reload_block(name, supply, temperature)
        drives = ["v_ip", "v_ipb", "v_in", "v_inb", *(f"v_m{index}{side}" for index in range(len(mims)) for side in "ab")]
        lines += [*(f"alter {source} ac = {-0.5 if source.startswith('v_in') else (0.5 if source.startswith('v_ip') else 1)}"
                    for source in drives),
                  "ac lin 1 1e6 1e6",
                  "let gm_a = (i(v_op) - i(v_on)) / 2",
                  "let gm_b = (i(v_opb) - i(v_onb)) / 2",
                  "let gm_a_us = mag(gm_a) / 10 * 1e6", "let gm_b_us = mag(gm_b) / 10 * 1e6",
                  "let phase_a_deg = ph(gm_a) * 180 / pi", "let phase_b_deg = ph(gm_b) * 180 / pi",
                  *(f"let mim{index}{side}_ff = -imag(i(v_m{index}{side})) / {omega} * 1e15"
                    for index in range(len(mims)) for side in "ab"),
                  f'echo "spread {name} forward $curplot gm_a_us $&gm_a_us gm_b_us $&gm_b_us '
                  f'phase_a_deg $&phase_a_deg phase_b_deg $&phase_b_deg '
                  + " ".join(f"mim{index}{side}_ff $&mim{index}{side}_ff" for index in range(len(mims)) for side in "ab") + '"',
                  *(f"alter {source} ac = 0" for source in drives),
                  "alter v_op ac = 0.5", "alter v_on ac = -0.5", "alter v_opb ac = 0.5", "alter v_onb ac = -0.5",
                  "ac lin 1 1e6 1e6",
                  "let gout_a_ns = real(i(v_on) - i(v_op)) / 2 / 10 * 1e9",
                  "let gout_b_ns = real(i(v_onb) - i(v_opb)) / 2 / 10 * 1e9",
                  f'echo "spread {name} reverse $curplot gout_a_ns $&gout_a_ns gout_b_ns $&gout_b_ns"',
                  "alter v_op ac = 0", "alter v_on ac = 0", "alter v_opb ac = 0", "alter v_onb ac = 0"]
    lines += ['echo "spread: done"', ".endc", ".end", ""]
    return "\n".join(lines)


SPREAD_LINE = re.compile(r"^spread (\w+) (forward|reverse) (\S+) (.*)$")


def read_spread(text):
    """{set: {name: value}} from the echo lines of one mismatch sample."""
    if not re.search(r"^spread: done$", text, re.M):
        stop = re.search(r"^model: .*(no settled state|no operating point).*$", text, re.M)
        raise SweepError(stop.group(0) if stop else "the mismatch run stopped before its end")
    found = {}
    for line in text.splitlines():
        match = SPREAD_LINE.match(line.strip())
        if not match:
            continue
        name, _, plot, rest = match.groups()
        if not plot.startswith("ac"):
            raise SweepError(f"{name}: an AC run left plot {plot}, so it failed")
        words = rest.split()
        if len(words) % 2:
            raise SweepError(f"unreadable: '{line.strip()}'")
        for key, value in zip(words[::2], words[1::2]):
            try:
                number = float(value)
            except ValueError:
                raise SweepError(f"{name}: {key} = {value} is not a number") from None
            if not math.isfinite(number):
                raise SweepError(f"{name}: {key} is not finite")
            found.setdefault(name, {})[key] = number
    if not found:
        raise SweepError("the mismatch run printed no readings")
    return found


def spread_bench():
    folder = Path(bench.environment("SIGNOFF_DIR"))
    header, cells = bench.environment("SIGNOFF_HEADER"), bench.environment("SIGNOFF_NETLIST")
    found = bench.structure(header, cells)
    sets = bench.conditions()
    readings = read_spread(bench.run(folder / "spread", spread_deck(header, cells, netlist.mim_sizes(found), sets)))
    for name, values in readings.items():
        for key, value in values.items():
            print(f"{name}_{key} = {value:.6g}")


# ------------------------------------------------------------------------------
# Runs through signoff sim
# ------------------------------------------------------------------------------

def sim_runs(out, config, samples):
    runs = [(CONFIG, "model", corner, 0) for corner in LOCKED_CORNERS]
    runs += [(config, "model", offcentre_name(process, cap, res), 0)
             for process in PROCESSES for cap, res in PASSIVES]
    runs += [(config, "spread", corner, samples) for corner in MC_CORNERS]
    return [(path, name, corner, count, out / "runs" / f"{name}_{corner}") for path, name, corner, count in runs]


def run_all(runs, jobs):
    """Every run through signoff sim, at most jobs at a time, each with one
    ngspice process. Returns {folder: (exit code, processor seconds)}."""
    waiting, running, done = list(runs), {}, {}
    while waiting or running:
        while waiting and len(running) < jobs:
            path, name, corner, samples, folder = waiting.pop(0)
            folder.parent.mkdir(parents=True, exist_ok=True)
            words = ["signoff", "sim", os.path.relpath(path, ROOT), name, "--corner", corner,
                     "--samples", str(samples), "-j", "1", "--out", str(folder)]
            with open(folder.with_suffix(".log"), "w") as log:
                process = subprocess.Popen(words, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
            running[process.pid] = (folder, time.time())
            print(f"sweeps: started {' '.join(words)}", flush=True)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        folder, _ = running.pop(pid)
        done[folder] = (os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime)
        print(f"sweeps: {folder.name} ended with {done[folder][0]} after {done[folder][1]:.0f} s of processor time",
              flush=True)
    return done


def printed(text):
    lines = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            lines.setdefault(match[1], []).append(match[2])
    return lines


def figure(lines, name, where):
    values = lines.get(name, [])
    if len(values) != 1:
        raise SweepError(f"{where}: {len(values)} lines '{name} = '")
    try:
        value = float(values[0])
    except ValueError:
        raise SweepError(f"{where}: {name} = {values[0]}") from None
    if not math.isfinite(value):
        raise SweepError(f"{where}: {name} = {values[0]}")
    return value


def model_run(folder, corner):
    """Characterisation, printed figures and header of one model bench run."""
    point = folder / "spec" / "model" / corner
    log = point / "command.log"
    if not log.is_file():
        raise SweepError(f"{point} holds no command.log")
    lines = printed(log.read_text(errors="replace"))
    figures = {name: figure(lines, name, f"model at {corner}")
               for name in ("model_code", "irr_db", "fc_mhz", "ripple_db", "ac_code", "ac_irr_db", "ac_fc_mhz",
                            "ac_ripple_db", "irr_error_db")}
    records = bench.read_records((point / "characterisation" / bench.RECORDS).read_text())
    readings = bench.Characterisation(bench.structure(point / "header.spice", point / "cells.spice"), records)
    return readings, figures


def spread_samples(folder, corner, samples):
    found = []
    for sample in range(1, samples + 1):
        log = folder / "spec" / "spread" / f"{corner}_sample_{sample}" / "command.log"
        if not log.is_file():
            raise SweepError(f"{log} is missing")
        lines = printed(log.read_text(errors="replace"))
        found.append({name: figure(lines, name, f"spread at {corner} sample {sample}") for name in lines})
    return found


# ------------------------------------------------------------------------------
# Sweeps in the model
# ------------------------------------------------------------------------------

def code_table(readings):
    """Figures of every code from the unit OTA read at the corner."""
    rows = []
    for code in bench.CODES:
        filter_, unit = readings.model("corner", code)
        row = {"code": code, "gm_us": abs(unit.gm) * 1e6, "ratio": cbpf_model.test_ratio(filter_, unit)}
        try:
            row.update(cbpf_model.response(filter_, unit))
        except cbpf_model.ModelError:
            row.update(irr_db=cbpf_model.image_rejection_db(filter_, unit), fc_mhz=math.nan,
                       ripple_db=cbpf_model.ripple_db(filter_, unit))
        rows.append(row)
    return rows


def steps(rows):
    """Largest step of fc between adjacent codes in percent, and whether fc
    rises with every code, over the codes that have an fc."""
    fc = [row["fc_mhz"] for row in rows]
    change = [(b / a - 1) * 100 for a, b in zip(fc, fc[1:]) if math.isfinite(a) and math.isfinite(b)]
    return max(change), min(change) > 0


def spreads(samples, nominal_gm):
    """Per-OTA and per-MIM relative sigmas, and the common Gm error of each
    sample at each set of conditions against the nominal unit Gm."""
    def own(key_a, key_b, rows):
        values = [(row[key_a] - row[key_b]) / ((row[key_a] + row[key_b]) / 2) for row in rows]
        return float(np.std(values, ddof=1) / math.sqrt(2))

    corner = [sample_set(sample, "corner") for sample in samples]
    result = {"gm": own("gm_a_us", "gm_b_us", corner), "gout": own("gout_a_ns", "gout_b_ns", corner),
              "phase_deg": float(np.std([row["phase_a_deg"] - row["phase_b_deg"] for row in corner], ddof=1)
                                 / math.sqrt(2)),
              "mim": {}, "common": []}
    index = 0
    while f"mim{index}a_ff" in corner[0]:
        result["mim"][index] = own(f"mim{index}a_ff", f"mim{index}b_ff", corner)
        index += 1
    for sample in samples:
        pair = []
        for name in ("trim", "corner"):
            row = sample_set(sample, name)
            pair.append((row["gm_a_us"] + row["gm_b_us"]) / 2 / nominal_gm[name] - 1)
        result["common"].append(tuple(pair))
    return result


def sample_set(sample, name):
    prefix = f"{name}_"
    row = {key[len(prefix):]: value for key, value in sample.items() if key.startswith(prefix)}
    if not row:
        raise SweepError(f"a mismatch sample has no readings at the {name} conditions")
    return row


def monte_carlo(corner_readings, trim_readings, spread, count, seed):
    """count samples of the trimmed filter: each draws a bias sample for the
    common Gm error at the trim and corner conditions, and an own error for
    every OTA and every MIM. Returns rows of code, irr_db, fc_mhz and
    ripple_db (nan where the response has no -3 dB edge)."""
    rng = np.random.default_rng(seed)
    base_trim = {code: trim_readings.model("corner", code, noise=False) for code in bench.CODES}
    base_corner = {code: corner_readings.model("corner", code, noise=False) for code in bench.CODES}
    sizes = corner_readings.mims
    geometry = {cap.name: mim_geometry(corner_readings.found, cap.name)
                for cap in base_corner[bench.MID_CODE][0].capacitors if cap.kind == "mim"}
    rows = []
    for sample in range(count):
        common_trim, common_corner = spread["common"][rng.integers(len(spread["common"]))]
        filter_ = base_corner[bench.MID_CODE][0]
        otas = tuple(dataclasses.replace(ota, error=rng.normal(0, spread["gm"] * math.sqrt(bench.UNIT_SIZE / ota.size)),
                                         gout_error=rng.normal(0, spread["gout"] * math.sqrt(bench.UNIT_SIZE / ota.size)))
                     for ota in filter_.transconductors)
        errors = {}
        for name, (width, length, units) in geometry.items():
            errors[name] = rng.normal(0, spread["mim"][sizes.index((width, length))] / math.sqrt(units))

        def drawn(filter_):
            caps = tuple(dataclasses.replace(cap, error=errors[cap.name]) if cap.name in errors else cap
                         for cap in filter_.capacitors)
            return cbpf_model.Filter(otas, caps)

        trim_filter = drawn(base_trim[bench.MID_CODE][0])
        trials = Trials(lambda code: (trim_filter, dataclasses.replace(base_trim[code][1], gm=base_trim[code][1].gm * (1 + common_trim))))
        code, _ = cbpf_model.trim_search(trials)
        unit = base_corner[code][1]
        filter_, unit = drawn(base_corner[code][0]), dataclasses.replace(unit, gm=unit.gm * (1 + common_corner))
        row = {"sample": sample + 1, "code": code, "common_trim": common_trim, "common_corner": common_corner,
               "irr_db": cbpf_model.image_rejection_db(filter_, unit), "ripple_db": cbpf_model.ripple_db(filter_, unit)}
        try:
            row["fc_mhz"] = cbpf_model.centre_frequency_mhz(filter_, unit)
        except cbpf_model.ModelError:
            row["fc_mhz"] = math.nan
        rows.append(row)
    return rows


class Trials(dict):
    """Models of the trial codes, made when the search asks for them."""

    def __init__(self, make):
        super().__init__()
        self.make = make

    def __contains__(self, code):
        return code in bench.CODES

    def __missing__(self, code):
        self[code] = self.make(code)
        return self[code]


def mim_geometry(found, name):
    for item, kind, _ in found.capacitors:
        if item.name == name:
            units = netlist.value(item, "m") if "m" in item.params else 1.0
            return netlist.value(item, "w"), netlist.value(item, "l"), units
    raise SweepError(f"no MIM {name}")


def offcentre(readings):
    """The model's search at the trim conditions from code 1000, with the
    response at the code found."""
    code, ratios = readings.search("corner")
    filter_, unit = readings.model("corner", code)
    flags = [ratio > cbpf_model.THRESHOLD for ratio in ratios.values()]
    row = {"code": code, "trials": ratios, "range_error": int(all(flags) or not any(flags)),
           "gm_us": abs(readings.model("corner", bench.MID_CODE)[1].gm) * 1e6}
    try:
        row.update(cbpf_model.response(filter_, unit))
    except cbpf_model.ModelError:
        row.update(irr_db=cbpf_model.image_rejection_db(filter_, unit), fc_mhz=math.nan,
                   ripple_db=cbpf_model.ripple_db(filter_, unit))
    return row


# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------

def write_columns(path, columns, rows, comment):
    lines = [f"# {comment}", "# " + " ".join(columns)]
    for row in rows:
        lines.append(" ".join(format_value(row[column]) for column in columns))
    path.write_text("\n".join(lines) + "\n")


def format_value(value):
    if isinstance(value, str):
        return value
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return "nan" if not math.isfinite(value) else f"{value:.6g}"


def statistics(rows, key):
    values = np.array([row[key] for row in rows], float)
    good = values[np.isfinite(values)]
    return {"mean": float(np.mean(good)), "sigma": float(np.std(good, ddof=1)), "low": float(np.min(good)),
            "high": float(np.max(good)), "missing": int(np.sum(~np.isfinite(values)))}


# ------------------------------------------------------------------------------
# Page
# ------------------------------------------------------------------------------

def table(header, rows):
    """reStructuredText simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *map(line, rows), rule])


def fc_text(value):
    return f"{value:.4f}" if math.isfinite(value) else "none"


def paragraph(text):
    return textwrap.fill(text, 79, break_on_hyphens=False)


def heading(text, mark):
    return f"{text}\n{mark * len(text)}"


def page(run, codes, offcentres, spread_of, mc_of, nominal, failures):
    out = [heading("Model sweeps", "="), ""]
    out += [paragraph("The linear model of model/cbpf_model.py is swept here over every trim code, over passive "
            "corners away from the centre and over a Monte Carlo of the mismatch. Its unit OTA, MIM, "
            "wiring and switch readings come from schematic runs of the model bench at each corner, "
            "and the mismatch spreads from schematic runs of the kit's mismatch models, so every figure "
            "below is a figure of the model unless it is marked as the transistors'."), ""]

    out += [heading("1 Runs", "-"), ""]
    out += [paragraph(f"The figures come from `{run['command']}` of {run['date']}, which took {run['cpu_min']:.0f} "
            f"CPU-minutes in {run['runs']} signoff sim runs of one ngspice process each, at most "
            f"{run['jobs']} at a time. The Monte Carlo draws {run['count']} samples at each corner with seed "
            f"{run['seed']}. The extra corners and the mismatch bench are in build/sweeps/sweeps.toml, which "
            "the script writes from signoff/cbpf.limits.toml and signoff/cbpf.toml."), ""]

    out += [heading("2 Trim codes at the locked corners", "-"), ""]
    out += [paragraph("The model's centre frequency at every code, with the unit OTA read at the corner's "
                      "supply and temperature, is given below in MHz."), ""]
    names = [name for name in LOCKED_CORNERS if name in codes]
    out += [table(["Code", *names], [[f"{code:04b}", *(fc_text(codes[name][code]["fc_mhz"]) for name in names)]
                                     for code in bench.CODES]), ""]
    out += [paragraph("The ripple from 0.4 to 1.6 MHz and the image rejection at 1.0 MHz of every code are "
                      "given below in dB, as ripple / image rejection."), ""]
    out += [table(["Code", *names], [[f"{code:04b}", *(f"{codes[name][code]['ripple_db']:.2f} / {codes[name][code]['irr_db']:.2f}"
                                                      for name in names)] for code in bench.CODES]), ""]
    sentences = []
    for name in names:
        largest, rising = steps(codes[name])
        sentences.append(f"At {name} the largest step between adjacent codes is {largest:.2f} % of fc, and fc "
                         + ("rises with every code." if rising else "does not rise with every code."))
        edgeless = [row["code"] for row in codes[name] if not math.isfinite(row["fc_mhz"])]
        if edgeless:
            sentences.append(f"From code {edgeless[0]:04b} up the upper -3 dB edge lies beyond 2.5 MHz, the end "
                             "of the sweep, so fc has no value there.")
    out += [paragraph(" ".join(sentences)), ""]

    out += [heading("3 Trim from off-centre corners", "-"), ""]
    out += [paragraph("Each process was run with C and rppd at each pair of their limits (cap_wcs is 10 % more "
            "capacitance, cap_bcs 10 % less, res_wcs 286 and res_bcs 234 ohm per square of rppd), at "
            "the trim supply and temperature. The model searched from code 1000 by the tester rule. The "
            "table gives the unit Gm at code 1000, the trial codes with their ratios, the code found, "
            "the model's response there and the transistors' image rejection at that code from the ac "
            "bench of the same run."), ""]
    rows = []
    for name, row in offcentres.items():
        trials = ", ".join(f"{code:04b} {ratio:.3f}" for code, ratio in row["trials"].items())
        rows.append([name, f"{row['gm_us']:.3f}", trials, f"{row['code']:04b}", str(row["range_error"]),
                     fc_text(row["fc_mhz"]), f"{row['ripple_db']:.2f}", f"{row['irr_db']:.2f}",
                     f"{row['ac_irr_db']:.2f}"])
    out += [table(["Corner", "Gm, uS", "Trials and ratios", "Code", "Range error", "fc, MHz", "Ripple, dB",
                   "IRR, dB", "IRR of the transistors, dB"], rows), ""]
    found = {}
    for name, row in offcentres.items():
        found.setdefault(name.split("_", 1)[1], set()).add(f"{row['code']:04b}")
    pairs = ", ".join(f"{' or '.join(sorted(codes_found))} with cap_{pair[1:4]} and res_{pair[6:]}"
                      for pair, codes_found in found.items())
    errors = sum(row["range_error"] for row in offcentres.values())
    out += [paragraph(f"Across the processes the search ends at {pairs}. "
                      + ("No search ends with every flag alike." if not errors
                         else f"{errors} searches end with every flag alike, so their code is at the end of the range.")), ""]

    out += [heading("4 Mismatch spreads", "-"), ""]
    out += [paragraph("The spreads below come from the mismatch bench of tools/sweeps.py (two size-10 OTAs on one "
            "bias at code 1000 and two MIMs of each size of the filter), run as `signoff sim "
            "build/sweeps/sweeps.toml spread --corner C --samples N`. Each OTA's own sigma is that of the "
            "difference of the pair over the square root of two, and scales with the inverse square root "
            "of the size. The common Gm error is the pair's mean against the nominal unit Gm, given as mean and "
            "sigma, and the drift is the sigma of its change from the trim to the corner conditions."), ""]
    rows = []
    for name, spread in spread_of.items():
        trim = np.array([pair[0] for pair in spread["common"]]) * 100
        corner = np.array([pair[1] for pair in spread["common"]]) * 100
        rows.append([name, str(len(spread["common"])), f"{spread['gm'] * 100:.3f}", f"{spread['gout'] * 100:.2f}",
                     f"{spread['phase_deg']:.4f}", *(f"{spread['mim'][index] * 100:.4f}" for index in sorted(spread["mim"])),
                     f"{np.mean(trim):+.2f} / {np.std(trim, ddof=1):.2f}", f"{np.mean(corner):+.2f} / {np.std(corner, ddof=1):.2f}",
                     f"{np.std(corner - trim, ddof=1):.3f}"])
    sizes = [f"MIM {width * 1e6:.2f} um, %" for width, _ in run["mims"]]
    out += [table(["Corner", "Samples", "Gm, %", "Gout, %", "Phase, deg", *sizes, "Common at trim, %",
                   "Common at corner, %", "Drift, %"], rows), ""]

    out += [heading("5 Monte Carlo", "-"), ""]
    out += [paragraph("Each sample takes the common Gm error at the trim and the corner conditions from one of "
            "the mismatch samples, drawn at random, and draws an own Gm and output conductance error "
            "for every OTA and an own error for every MIM instance, an instance of m units having "
            "the sigma of one unit over the square root of m. The model then trims at the trim "
            "conditions and reads the response at the corner. The table gives mean, sigma, the lowest "
            "and highest value, and the count outside the limits of the specification."), ""]
    rows = []
    for name, rows_mc in mc_of.items():
        irr, fc, ripple = (statistics(rows_mc, key) for key in ("irr_db", "fc_mhz", "ripple_db"))
        outside = sum(1 for row in rows_mc if not (FC_WINDOW[0] <= row["fc_mhz"] <= FC_WINDOW[1]))
        high = sum(1 for row in rows_mc if row["ripple_db"] > RIPPLE_MAX)
        low = sum(1 for row in rows_mc if row["irr_db"] < IRR_MIN)
        codes_found = sorted({row["code"] for row in rows_mc})
        rows.append([name, str(len(rows_mc)), f"{codes_found[0]:04b} to {codes_found[-1]:04b}",
                     f"{irr['mean']:.2f} / {irr['sigma']:.3f} / {irr['mean'] - 3 * irr['sigma']:.2f}",
                     f"{irr['low']:.2f} to {irr['high']:.2f}, {low}",
                     f"{fc['low']:.4f} to {fc['high']:.4f}, {outside}",
                     f"{ripple['low']:.2f} to {ripple['high']:.2f}, {high}"])
    out += [table(["Corner", "Samples", "Codes", "IRR mean / sigma / -3 sigma, dB", "IRR range, under 30",
                   "fc range, MHz, outside 0.95 to 1.05", "Ripple range, dB, over 1.5"], rows), ""]
    sentences = []
    for name in mc_of:
        if name in nominal:
            figures = nominal[name]
            sentences.append(f"Without mismatch at {name} the model trims to {int(figures['model_code']):04b} with "
                             f"{figures['ripple_db']:.2f} dB of ripple and fc {figures['fc_mhz']:.4f} MHz, where the "
                             f"transistors at that code give {figures['ac_ripple_db']:.2f} dB and "
                             f"{figures['ac_fc_mhz']:.4f} MHz (ac bench of the model run).")
    if sentences:
        out += [paragraph(" ".join(sentences + ["The counts over the ripple limit lean on that difference, "
                                                "since the ripple rises steeply one code below the nominal one "
                                                "(section 2)."])), ""]

    out += [heading("6 Failures", "-"), ""]
    misses = []
    for name, rows_mc in mc_of.items():
        count = len(rows_mc)
        for what, test in (("more than 1.5 dB of ripple", lambda row: row["ripple_db"] > RIPPLE_MAX),
                           ("fc outside 0.95 to 1.05 MHz", lambda row: not FC_WINDOW[0] <= row["fc_mhz"] <= FC_WINDOW[1]),
                           ("less than 30 dB of image rejection", lambda row: row["irr_db"] < IRR_MIN)):
            found = sum(1 for row in rows_mc if test(row))
            if found:
                misses.append(f"In the Monte Carlo at {name}, {found} of {count} samples ({found / count * 100:.1f} %) "
                              f"have {what}.")
    for name, row in offcentres.items():
        if row["ripple_db"] > RIPPLE_MAX or not FC_WINDOW[0] <= row["fc_mhz"] <= FC_WINDOW[1] or row["irr_db"] < IRR_MIN:
            misses.append(f"At {name} the trimmed model misses a limit of the specification.")
    text = failures + misses
    out += [paragraph(" ".join(text) if text else "Every run gave its figures, and no figure of a trimmed "
                      "filter misses a limit of the specification."), ""]

    out += [heading("7 Data files", "-"), ""]
    out += [paragraph("The script writes these plain-text files for plots, one sample or code a line with "
                      "the column names on the second comment line."), ""]
    out += [table(["File", "Columns"], [[f"build/sweeps/{name}", columns] for name, columns in run["files"]]), ""]
    return "\n".join(out)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="model sweeps over codes, passive corners and mismatch")
    parser.add_argument("--spread", action="store_true", help="run as the mismatch bench of signoff")
    parser.add_argument("--out", type=Path, default=ROOT / "build/sweeps")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc/sweeps.rst")
    parser.add_argument("--samples", type=int, default=30, help="mismatch samples of the kit at each corner")
    parser.add_argument("--count", type=int, default=10000, help="Monte Carlo samples of the model")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--no-run", action="store_true", help="read the runs already under --out")
    args = parser.parse_args()
    if args.spread:
        spread_bench()
        return

    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    config = out / "sweeps.toml"
    config.write_text(config_text())
    runs = sim_runs(out, config, args.samples)
    cpu, failures = 0.0, []
    if not args.no_run:
        subprocess.run(["signoff", "validate", str(config)], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
        for folder, (code, seconds) in run_all(runs, args.jobs).items():
            cpu += seconds
            if code != 0:
                failures.append(f"signoff sim exited with {code} for {folder.name}, see {folder.with_suffix('.log')}.")
        (out / "cpu_s.txt").write_text(f"{cpu:.0f}\n")
    elif (out / "cpu_s.txt").is_file():
        cpu = float((out / "cpu_s.txt").read_text())

    # model runs
    models, codes, offcentres = {}, {}, {}
    for path, name, corner, _, folder in runs:
        if name != "model":
            continue
        try:
            models[corner] = model_run(folder, corner)
        except (SweepError, bench.BenchError, netlist.NetlistError, OSError) as error:
            failures.append(f"The model run at {corner} gave no readings: {error}.")
    for corner in LOCKED_CORNERS:
        if corner in models:
            codes[corner] = code_table(models[corner][0])
            write_columns(out / f"codes_{corner}.txt", ("code", "gm_us", "ratio", "irr_db", "fc_mhz", "ripple_db"),
                          codes[corner], f"model at {corner}, every code, unit OTA at the corner")
    for process in PROCESSES:
        for cap, res in PASSIVES:
            corner = offcentre_name(process, cap, res)
            if corner in models:
                row = offcentre(models[corner][0])
                row["ac_irr_db"] = models[corner][1]["ac_irr_db"]
                offcentres[corner] = row
    write_columns(out / "offcentre.txt", ("corner", "gm_us", "code", "range_error", "irr_db", "fc_mhz", "ripple_db", "ac_irr_db"),
                  [dict(row, corner=corner) for corner, row in offcentres.items()],
                  "model search at the trim conditions from code 1000, each process with C and rppd at their limits")

    # mismatch
    spread_of, mc_of = {}, {}
    for path, name, corner, samples, folder in runs:
        if name != "spread":
            continue
        base = MC_CORNERS[corner]
        if corner not in models or base not in models:
            failures.append(f"The Monte Carlo at {corner} was not run, because a model run it needs gave no readings.")
            continue
        try:
            samples_read = spread_samples(folder, corner, samples)
        except SweepError as error:
            failures.append(f"The mismatch run at {corner} gave no spreads: {error}.")
            continue
        nominal = {"corner": abs(models[corner][0].model("corner", bench.MID_CODE)[1].gm) * 1e6,
                   "trim": abs(models[base][0].model("corner", bench.MID_CODE)[1].gm) * 1e6}
        spread_of[corner] = spreads(samples_read, nominal)
        write_columns(out / f"spread_{corner}.txt", ("sample", "trim_gm_a_us", "trim_gm_b_us", "corner_gm_a_us", "corner_gm_b_us",
                                                   "corner_gout_a_ns", "corner_gout_b_ns", "corner_phase_a_deg", "corner_phase_b_deg"),
                      [dict(sample, sample=index + 1) for index, sample in enumerate(samples_read)],
                      f"kit mismatch samples at {corner}, two unit OTAs on one bias at code 1000")
        mc_of[corner] = monte_carlo(models[corner][0], models[base][0], spread_of[corner], args.count, args.seed)
        write_columns(out / f"mc_{corner}.txt", ("sample", "code", "common_trim", "common_corner", "irr_db", "fc_mhz", "ripple_db"),
                      mc_of[corner], f"model Monte Carlo at {corner}, trim at the trim conditions")
        missing = sum(1 for row in mc_of[corner] if not math.isfinite(row["fc_mhz"]))
        if missing:
            failures.append(f"In the Monte Carlo at {corner}, {missing} samples have no -3 dB edge and so no centre frequency.")

    files = [(f"codes_{corner}.txt", "code gm_us ratio irr_db fc_mhz ripple_db") for corner in codes]
    files += [("offcentre.txt", "corner gm_us code range_error irr_db fc_mhz ripple_db ac_irr_db")]
    files += [(f"spread_{corner}.txt", "sample trim_gm_a_us trim_gm_b_us corner_gm_a_us corner_gm_b_us corner_gout_a_ns "
               "corner_gout_b_ns corner_phase_a_deg corner_phase_b_deg") for corner in spread_of]
    files += [(f"mc_{corner}.txt", "sample code common_trim common_corner irr_db fc_mhz ripple_db") for corner in mc_of]
    any_model = next(iter(models.values()), None)
    run = {"command": f"make sweeps (tools/sweeps.py --samples {args.samples} --count {args.count} --jobs {args.jobs})",
           "date": datetime.date.today().strftime("%d %B %Y").lstrip("0"), "cpu_min": cpu / 60, "runs": len(runs),
           "jobs": args.jobs, "count": args.count, "seed": args.seed, "files": files,
           "mims": any_model[0].mims if any_model else []}
    nominal = {corner: models[corner][1] for corner in mc_of if corner in models}
    args.doc.write_text(page(run, codes, offcentres, spread_of, mc_of, nominal, failures))
    print(f"sweeps: wrote {args.doc} and the data files under {out}")
    if failures:
        print("\n".join(f"sweeps: {failure}" for failure in failures))
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (SweepError, bench.BenchError, netlist.NetlistError, cbpf_model.ModelError) as error:
        print(f"sweeps.py: {error}", file=sys.stderr)
        sys.exit(1)
