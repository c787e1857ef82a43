#!/usr/bin/env python3
# ==============================================================================
# model.py  Linear model against the transistors at one corner
# ==============================================================================
"""Model bench: the linear model against the transistors at one corner.

The first ngspice run reads the unit OTA on the real bias at all 16 codes
at the corner, and at the trim conditions only at the trial codes of the
model's own search. Before each trial, ngspice calls this script with
--next, which reads the records so far and writes the state deck again with
the next trial code on the trim pins. The MIM sizes of the filter, a wiring
capacitor and the switch cells are read once for each set of conditions, in
a small deck of their own. The second run is benches/ac.sp with the model's
code held. irr_error_db is printed as the size of the difference, so that a
model off by more than the limit in either direction fails.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import cbpf_model  # noqa: E402
import netlist  # noqa: E402

TIMEOUT_S = 900
UNIT_SIZE = 10
CODES = range(16)
MID_CODE = 8
INPUTS = {"in_i": ("inip", "inin"), "in_q": ("inqp", "inqn")}
OUTPUTS = {"i3": ("outip", "outin"), "q3": ("outqp", "outqn")}
PARASITIC_TEST_F = 1e-12
RECORDS = "records.txt"
# code order from the mid-code state: one code per step up, then down again
ORDER = (*range(MID_CODE, 16), *range(MID_CODE - 1, -1, -1))
TRIM_STEPS = (2, 1, 0)
SAVE = "save v_sup#branch vcm c_t3 c_t2 c_t1 c_t0"


class BenchError(Exception):
    pass


def fail(message):
    print(f"model.py: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


# ------------------------------------------------------------------------------
# Characterisation decks
# ------------------------------------------------------------------------------
# The unit OTA deck carries the bias and one OTA, since every code reloads
# it. The capacitors and switch cells sit in a deck of their own, fed from an
# ideal vcm at the value the bias gives at code 1000, which is read once for
# each set of conditions.

def conditions():
    """(name, supply, temperature) of the corner and, where they differ,
    the trim conditions."""
    corner = ("corner", float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP")))
    trim = ("trim", float(environment("SIGNOFF_VTRIM")), float(environment("SIGNOFF_TTRIM")))
    return [corner] if corner[1:] == trim[1:] else [corner, trim]


def unit_deck(header, cells, sets, mims, switches):
    lines = [
        "model: unit OTA on the real bias",
        f".include {header}",
        f".include {cells}",
        "",
        "* supply and trim pins",
        f"v_sup   vsup  0     dc {sets[0][1]}",
        "v_ramp  vdd   vsup  dc 0 pwl(0 0 1 0)",
        *(f"v_ct{bit}   c_t{bit}  0     dc {(MID_CODE >> bit) & 1}" for bit in range(4)),
        *(f"b_t{bit}    t{bit}    0     v=v(vdd)*v(c_t{bit})" for bit in range(4)),
        "xbias   vdd t0 t1 t2 t3 pb nb vcn vcm vdd 0 bias",
        "",
        f"* unit OTA of size {UNIT_SIZE}, inputs and outputs at vcm through the sources",
        "e_ip    inr   0     vcm 0 1",
        "v_ip    inp   inr   dc 0 ac 0",
        "v_in    inn   inr   dc 0 ac 0",
        "e_op    outr  0     vcm 0 1",
        "v_op    outp  outr  dc 0 ac 0",
        "v_on    outn  outr  dc 0 ac 0",
        f"xota    inp inn outp outn vcm pb nb vcn vdd 0 ota n={UNIT_SIZE}",
        "b_sense sense 0     v=(i(v_op)-i(v_on))/2",
        "",
        ".control",
        "set num_threads = 1",
    ]
    for number, (name, supply, temperature) in enumerate(sets):
        if number > 0:
            lines += ["* fresh netlist, no state of the last set",
                      "shell python3 \\$ROOT/benches/nodeset.py --bare run.sp bare.sp",
                      "remcirc", "source bare.sp"]
        lines += settle_block(name, supply, temperature)
        lines += reload_block(name, supply, temperature, keep=True)
        lines += readings_block(name, noise=name == "corner")
        lines += passives_block(name, supply, temperature, mims, switches)
        if name == "corner":
            for code in ORDER[1:]:
                if code == MID_CODE - 1:
                    lines += resume_block(name, supply, temperature, MID_CODE)
                lines += code_block(name, code)
                lines += reload_block(name, supply, temperature)
                lines += readings_block(name, noise=True)
        else:
            for bit in TRIM_STEPS:
                lines += trial_block(name, supply, temperature, bit)
                lines += reload_block(name, supply, temperature)
                lines += readings_block(name, noise=False)
    lines += ['echo "model: characterisation done"', ".endc", ".end", ""]
    return "\n".join(lines)


def passive_deck(header, cells, mims, switches):
    lines = [
        "model: capacitors and switch cells at vcm",
        f".include {header}",
        f".include {cells}",
        f".include {ROOT}/cells/gfsw.sp",
        "v_sup   vdd   0     dc 1",
        "v_vcm   vcm   0     dc 0.5",
        "",
        "* one MIM of each size in the filter, and a wiring capacitor",
        *(line for index, (width, length) in enumerate(mims) for line in (
            f"v_m{index}    m{index}    0     dc 0 ac 1",
            f"x_m{index}    m{index}    0     cap_cmim w={width:.6g} l={length:.6g}")),
        "v_w     w     0     dc 0 ac 1",
        f"x_w     w     0     cparasitic c={PARASITIC_TEST_F:g}",
        "",
        "* each switch cell in normal and in test mode, Gf side open",
        "e_s     sr    0     vcm 0 1",
    ]
    for index, (size, gf) in enumerate(switches):
        for mode, level in (("n", "0"), ("t", "vdd")):
            name = f"s{index}{mode}"
            lines += [
                f"v_{name}p  {name}p  sr    dc 0 ac 0.5",
                f"v_{name}n  {name}n  sr    dc 0 ac -0.5",
                f"x_{name}   {name}p {name}n g{name}p g{name}n vcm {level} vdd 0 gfsw n={size:g} gf={gf:g}"]
    return "\n".join(lines + [".end", ""])


def settle_block(name, supply, temperature):
    return [
        f"* {name}: supply ramp to {supply} V at {temperature} C, code {MID_CODE:04b}",
        f"option temp = {temperature}",
        f"alter v_sup dc = {supply}",
        *(f"alter v_ct{bit} dc = {(MID_CODE >> bit) & 1}" for bit in range(4)),
        f"alter @v_ramp[pwl] = [ 0 {-supply} 1e-6 0 ]",
        SAVE,
        "tran 20n 30e-6 0 50n uic",
    ] + settled_check(name)


def code_block(name, code):
    """A short transient from the last settled state to the next code."""
    return [
        f"* {name}: step to code {code:04b}",
        *(f"alter v_ct{bit} dc = {(code >> bit) & 1}" for bit in range(4)),
        SAVE,
        "tran 20n 4e-6 0 50n",
    ] + settled_check(name)


def trial_block(name, supply, temperature, bit):
    """The next trial code of the search, written into the state deck by the
    model from the readings so far, then a short transient to it."""
    return [
        f"* {name}: trial of bit {bit}, chosen by the model",
        f"shell python3 \\$ROOT/benches/model.py --next {name} {RECORDS} state.sp next.sp",
        "remcirc",
        "source next.sp",
        "option reltol=1e-3",
        f"option temp = {temperature}",
        f"alter v_sup dc = {supply}",
        SAVE,
        "tran 20n 4e-6 0 50n",
    ] + settled_check(name)


def resume_block(name, supply, temperature, code):
    return [
        f"* {name}: back to the state of code {code:04b}",
        "remcirc",
        f"source state_{name}_mid.sp",
        "option reltol=1e-3",
        f"option temp = {temperature}",
        f"alter v_sup dc = {supply}",
        *(f"alter v_ct{bit} dc = {(code >> bit) & 1}" for bit in range(4)),
    ]


def settled_check(name):
    return [
        "let last = length(time) - 1",
        "let supply_ua = -i(v_sup)[last] * 1e6",
        "let drift = abs(i(v_sup)[last] - i(v_sup)[last - 20]) / abs(i(v_sup)[last])",
        "let healthy = (supply_ua gt 20) * (supply_ua lt 500) * (v(vcm)[last] gt 0.25) * (drift lt 0.01)",
        "if healthy ne 1",
        f'  echo "model: {name} has no settled state (supply $&supply_ua uA, drift $&drift)"',
        "  quit",
        "end",
    ]


def reload_block(name, supply, temperature, keep=False):
    """Nodesets and .ic cards from the settled state, the code carried over
    from the circuit, then the operating point, checked."""
    lines = [
        *(f"let code_t{bit} = v(c_t{bit})[length(v(c_t{bit})) - 1]" for bit in range(4)),
        *(f'set code_t{bit} = "$&code_t{bit}"' for bit in range(4)),
        "let code = code_t3 * 8 + code_t2 * 4 + code_t1 * 2 + code_t0",
        'set code = "$&code"',
        "wrnodev state.ic",
        "shell python3 \\$ROOT/benches/nodeset.py --both run.sp state.ic state.sp",
    ]
    if keep:
        lines.append(f"shell cp state.sp state_{name}_mid.sp")
    return lines + [
        "remcirc",
        "source state.sp",
        "option reltol=1e-3",
        f"option temp = {temperature}",
        f"alter v_sup dc = {supply}",
        *(f"alter v_ct{bit} dc = $code_t{bit}" for bit in range(4)),
        "op",
        "let supply_ua = -i(v_sup) * 1e6",
        "let nodes = v(vcm) + v(pb) + v(nb) + v(vcn) + v(outp) + v(inp) + v(xota.sp) + v(xota.sn)",
        "let healthy = (supply_ua gt 20) * (supply_ua lt 500) * (v(vcm) gt 0.25) * (abs(nodes) lt 100)",
        "if healthy ne 1",
        f'  echo "model: {name} code $code has no operating point (supply $&supply_ua uA)"',
        "  quit",
        "end",
        "let vcm_op = v(vcm)",
        'set vcm_op = "$&vcm_op"',
        f'echo "model: {name} code $code supply $&supply_ua uA, vcm $vcm_op V"',
    ]


def readings_block(name, noise):
    """Forward and reverse admittances at 1 MHz, and the output noise. Each
    AC run repeats the operating point just checked."""
    record = f">> {RECORDS}"
    lines = [
        "alter v_ip ac = 0.5", "alter v_in ac = -0.5",
        "ac lin 1 1e6 1e6",
        "let y21 = (i(v_op) - i(v_on)) / 2",
        "let y11 = (i(v_in) - i(v_ip)) / 2",
        *parts("y21", "y11"),
        f'echo "unit {name} $code forward $curplot y21r $&y21r y21i $&y21i y11r $&y11r y11i $&y11i" {record}',
    ]
    if noise:
        lines += [
            "noise v(sense) v_ip lin 1 1e6 1e6",
            "let onoise = onoise_spectrum",
            f'echo "unit {name} $code noise $curplot onoise $&onoise" {record}',
        ]
    return lines + [
        "alter v_ip ac = 0", "alter v_in ac = 0",
        "alter v_op ac = 0.5", "alter v_on ac = -0.5",
        "ac lin 1 1e6 1e6",
        "let y22 = (i(v_on) - i(v_op)) / 2",
        "let y12 = (i(v_in) - i(v_ip)) / 2",
        *parts("y22", "y12"),
        f'echo "unit {name} $code reverse $curplot y22r $&y22r y22i $&y22i y12r $&y12r y12i $&y12i" {record}',
        "alter v_op ac = 0", "alter v_on ac = 0",
    ]


def passives_block(name, supply, temperature, mims, switches):
    """The capacitors and switch cells at the vcm of the state just read,
    then back to that state."""
    omega = "(2 * pi * 1e6)"
    values = [*(f"mim{index}" for index in range(len(mims))), "wire",
              *(f"switch{index}{mode}" for index in range(len(switches)) for mode in "nt")]
    return [
        f"* {name}: capacitors and switch cells",
        "remcirc",
        "source passive.sp",
        f"option temp = {temperature}",
        f"alter v_sup dc = {supply}",
        "alter v_vcm dc = $vcm_op",
        "op",
        "let healthy = (abs(i(v_sup)) lt 1e-3) * (abs(v(gs0np) - v(vcm)) lt 0.05) * (abs(v(gs0tp) - v(vcm)) lt 0.05)",
        "if healthy ne 1",
        f'  echo "model: {name} switch cells have no operating point"',
        "  quit",
        "end",
        "ac lin 1 1e6 1e6",
        *(f"let mim{index} = -imag(i(v_m{index})) / {omega}" for index in range(len(mims))),
        f"let wire = -imag(i(v_w)) / {omega}",
        *(f"let switch{index}{mode} = imag(i(v_s{index}{mode}n) - i(v_s{index}{mode}p)) / 2 / {omega}"
          for index in range(len(switches)) for mode in "nt"),
        f'echo "passive {name} $curplot ' + " ".join(f"{value} $&{value}" for value in values) + f'" >> {RECORDS}',
    ] + resume_block(name, supply, temperature, MID_CODE)


def parts(*names):
    return [f"let {name}{part} = {function}({name})" for name in names for part, function in (("r", "real"), ("i", "imag"))]


# ------------------------------------------------------------------------------
# Reading the characterisation
# ------------------------------------------------------------------------------

RECORD_LINE = re.compile(r"^(unit|passive) (\w+) (?:(\S+) (forward|noise|reverse) )?(\S+) (.*)$")
PLOTS = {"forward": "ac", "reverse": "ac", "noise": "noise", None: "ac"}
UNIT_KEYS = {"forward": ("y21r", "y21i", "y11r", "y11i"), "reverse": ("y22r", "y22i", "y12r", "y12i"), "noise": ("onoise",)}


def read_records(text):
    """{"unit": {set: {code: record}}, "passive": {set: record}} from the
    records of the characterisation. The admittances are joined into y21,
    y11, y22 and y12."""
    records = {"unit": {}, "passive": {}}
    for number, line in enumerate(text.splitlines(), 1):
        match = RECORD_LINE.match(line.strip())
        if not match:
            raise BenchError(f"record line {number} is unreadable: '{line.strip()}'")
        kind, name, code, reading, plot, rest = match.groups()
        if not plot.startswith(PLOTS[reading]):
            raise BenchError(f"{name}: the {reading or 'passive'} run left plot {plot}, so it failed")
        words = rest.split()
        if len(words) % 2:
            raise BenchError(f"record line {number} is unreadable: '{line.strip()}'")
        values = {}
        for key, value in zip(words[::2], words[1::2]):
            try:
                values[key] = float(value)
            except ValueError:
                raise BenchError(f"record line {number}: {key} = {value} is not a number") from None
            if not math.isfinite(values[key]):
                raise BenchError(f"record line {number}: {key} is not finite")
        if kind == "passive":
            records["passive"][name] = values
            continue
        try:
            code = int(float(code))
        except ValueError:
            raise BenchError(f"record line {number}: code {code} is not a number") from None
        if set(values) != set(UNIT_KEYS[reading]):
            raise BenchError(f"record line {number}: {reading} holds {', '.join(sorted(values))}")
        records["unit"].setdefault(name, {}).setdefault(code, {}).update(values)
    for codes in records["unit"].values():
        for record in codes.values():
            for key in ("y21", "y11", "y22", "y12"):
                if key + "r" in record and key + "i" in record:
                    record[key] = complex(record.pop(key + "r"), record.pop(key + "i"))
    return records


def unit_ota(record, noise=True):
    """One unit slice from the size-UNIT_SIZE readings at 1 MHz."""
    missing = {"y21", "y11", "y22", "y12", *(["onoise"] if noise else [])} - set(record)
    if missing:
        raise BenchError(f"no {', '.join(sorted(missing))}")
    omega = 2 * math.pi * cbpf_model.REFERENCE_HZ
    forward = record["y21"] / UNIT_SIZE
    if forward.real <= 0:
        raise BenchError(f"unit Gm {forward} is not a positive transconductance")
    gout = record["y22"].real / UNIT_SIZE
    if gout <= 0:
        raise BenchError(f"output conductance {gout} S is not positive")
    return cbpf_model.UnitOta(
        gm=forward, gout=gout, cin=record["y11"].imag / omega / UNIT_SIZE,
        cout=record["y22"].imag / omega / UNIT_SIZE, creverse=record["y12"].imag / omega / UNIT_SIZE,
        noise=abs(record["onoise"]) / abs(record["y21"]) * math.sqrt(UNIT_SIZE) if noise else 0.0)


class Characterisation:
    """The filter structure with the readings of one run."""

    def __init__(self, found, records):
        self.found, self.records = found, records
        self.mims, self.switches = netlist.mim_sizes(found), netlist.switch_sizes(found)

    def codes(self, name):
        return sorted(self.records["unit"].get(name, {}))

    def model(self, name, code, noise=True):
        passive = self.records["passive"].get(name)
        if passive is None:
            raise BenchError(f"no capacitor readings for the {name} conditions")
        try:
            mim = {size: passive[f"mim{index}"] for index, size in enumerate(self.mims)}
            load = {(size, gf, mode): passive[f"switch{index}{mode[0]}"]
                    for index, (size, gf) in enumerate(self.switches) for mode in cbpf_model.MODES}
            scale = passive["wire"] / PARASITIC_TEST_F
        except KeyError as error:
            raise BenchError(f"{name}: no {error.args[0]} among the capacitor readings") from None
        record = self.records["unit"].get(name, {}).get(code)
        if record is None:
            raise BenchError(f"no unit OTA at code {code:04b} for the {name} conditions")
        capacitors = netlist.capacitors(self.found, lambda width, length: mim[(width, length)], scale,
                                        lambda size, gf, mode: load[(size, gf, mode)])
        return cbpf_model.Filter(tuple(self.found.transconductors), capacitors), unit_ota(record, noise)

    def search(self, name):
        """The model's search on the codes read so far: (code, ratios) when
        it is complete, else (None, next trial code)."""
        code, ratios = 0, {}
        for bit in cbpf_model.TRIM_BITS:
            trial = code | (1 << bit)
            if trial not in self.records["unit"].get(name, {}):
                return None, trial
            ratios[trial] = cbpf_model.test_ratio(*self.model(name, trial, noise=False))
            if ratios[trial] <= cbpf_model.THRESHOLD:
                code = trial
        return code, ratios


def next_trial(name, records_path, state_path, out_path):
    """Write the state deck again with the trim pins at the model's next
    trial code. Nothing is written on any fault."""
    out = Path(out_path)
    out.unlink(missing_ok=True)
    found = structure(environment("SIGNOFF_HEADER"))
    done, trial = Characterisation(found, read_records(Path(records_path).read_text())).search(name)
    if done is not None:
        raise BenchError("the search has no trial left")
    text, count = Path(state_path).read_text(), 0
    for bit in range(4):
        text, found_lines = re.subn(rf"(?m)^(v_ct{bit}\s+c_t{bit}\s+0\s+dc\s+)\S+", rf"\g<1>{(trial >> bit) & 1}", text)
        count += found_lines
    if count != 4:
        raise BenchError(f"{state_path} has {count} of the four trim pin sources")
    out.write_text(text)


def structure(header, cells=None):
    """The filter as the benches simulate it: benches/dut.inc with the cells
    it includes, and the files that the header includes. The cells of the
    signoff netlist are not read."""
    cells = cells or environment("SIGNOFF_NETLIST")
    library = re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(cells).read_text().lower())
    subckts, top = netlist.read([ROOT / "benches/dut.inc", Path(header)], ROOT)
    return netlist.structure(subckts, top, INPUTS, OUTPUTS, set(library))


# ------------------------------------------------------------------------------
# Transistor run of benches/ac.sp
# ------------------------------------------------------------------------------

def inlined(path, library, root):
    """A bench file with its benches/ includes inlined, so that nodeset.py
    sees every top-level element, its cells/ includes made absolute, and
    those that the signoff netlist already holds left out."""
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"] and words[1].startswith("cells/"):
            if Path(words[1]).stem.lower() not in library:
                lines.append(f".include {root / words[1]}")
        elif words[:1] == [".include"] and not words[1].startswith("/"):
            lines += inlined(root / "benches" / Path(words[1]).name, library, root).splitlines()
        else:
            lines.append(line)
    return "\n".join(lines)


def ac_deck(header, cells, code, root=ROOT):
    library = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(cells).read_text().lower()))
    body = inlined(root / "benches/ac.sp", library, root).splitlines()
    title, body = body[0], body[1:]
    text = "\n".join([title, f".include {header}", f".include {cells}", *body, ""])
    text = re.sub(r"\$ROOT\b", str(root), text)
    text, count = re.subn(r"(?m)^\.param trim_force=-1\s*$", f".param trim_force={code}", text)
    if count != 1:
        raise BenchError(f"benches/ac.sp holds {count} lines '.param trim_force=-1', expected one")
    return text


AC_FIGURES = ("irr_db", "fc_mhz", "ripple_db", "code")


def read_ac(text):
    figures = {}
    for name in AC_FIGURES:
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise BenchError(f"the ac run printed {len(values)} lines '{name} = ', expected one")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise BenchError(f"the ac run printed {name} = {values[0]}") from None
        if not math.isfinite(figures[name]):
            raise BenchError(f"the ac run printed {name} = {values[0]}")
    return figures


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S, env=dict(os.environ, ROOT=str(ROOT)))
    except subprocess.TimeoutExpired:
        raise BenchError(f"{folder.name} timed out after {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{folder.name}: ngspice exited with {result.returncode}")
    for pattern in (r"^Error", r"Unable to open", r"has already run", r"simulation interrupted\s*$",
                    r"[Tt]imestep too small"):
        match = re.search(pattern, log, re.M)
        if match:
            raise BenchError(f"{folder.name}: {log[match.start():match.start() + 120].strip()}")
    return log


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header, cells = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    sets = conditions()
    found = structure(header, cells)
    mims, switches = netlist.mim_sizes(found), netlist.switch_sizes(found)

    # characterisation
    work = folder / "characterisation"
    work.mkdir(parents=True, exist_ok=True)
    (work / RECORDS).unlink(missing_ok=True)
    (work / "passive.sp").write_text(passive_deck(header, cells, mims, switches))
    log = run(work, unit_deck(header, cells, sets, mims, switches))
    if "model: characterisation done" not in log:
        stop = re.search(r"^model: .*(no settled state|no operating point).*$", log, re.M)
        raise BenchError(stop.group(0) if stop else "the characterisation stopped before its end")
    if not (work / RECORDS).is_file():
        raise BenchError(f"the characterisation wrote no {RECORDS}")
    readings = Characterisation(found, read_records((work / RECORDS).read_text()))
    if readings.codes("corner") != list(CODES):
        raise BenchError(f"the corner was read at codes {readings.codes('corner')}")

    # trim at the trim conditions, response at the corner
    code, ratios = readings.search(sets[-1][0])
    if code is None:
        raise BenchError(f"the search still needs code {ratios:04b}")
    filter_, unit = readings.model("corner", code)
    model = cbpf_model.response(filter_, unit)
    noise = cbpf_model.input_noise_uvrms(filter_, unit)
    (folder / "equations.txt").write_text(cbpf_model.describe(filter_, unit) + "\n")

    # transistors at the same code
    ac = read_ac(run(folder / "ac", ac_deck(header, cells, code)))
    if int(ac["code"]) != code:
        raise BenchError(f"the ac run held code {int(ac['code']):04b}, not {code:04b}")

    difference = model["irr_db"] - ac["irr_db"]
    for trial, ratio in ratios.items():
        print(f"model: trial {trial:04b} reads {ratio:.4f}")
    print(f"model_code = {code}")
    print(f"irr_db = {model['irr_db']:.3f}")
    print(f"fc_mhz = {model['fc_mhz']:.5f}")
    print(f"ripple_db = {model['ripple_db']:.4f}")
    print(f"vn_in_uvrms = {noise:.2f}")
    print(f"unit_gm_us = {abs(unit.gm) * 1e6:.4f}")
    print(f"unit_gm_rout_db = {20 * math.log10(abs(unit.gm) / unit.gout):.2f}")
    print(f"unit_phase_deg = {math.degrees(math.atan2(unit.gm.imag, unit.gm.real)):.4f}")
    print(f"ac_code = {int(ac['code'])}")
    print(f"ac_irr_db = {ac['irr_db']:.3f}")
    print(f"ac_fc_mhz = {ac['fc_mhz']:.5f}")
    print(f"ac_ripple_db = {ac['ripple_db']:.4f}")
    print(f"irr_difference_db = {difference:.3f}")
    print(f"irr_error_db = {abs(difference):.3f}")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--next"]:
            if len(sys.argv) != 6:
                raise BenchError("usage: model.py --next SET RECORDS STATE OUT")
            next_trial(*sys.argv[2:])
        else:
            main()
    except (BenchError, netlist.NetlistError, cbpf_model.ModelError) as error:
        fail(str(error))
