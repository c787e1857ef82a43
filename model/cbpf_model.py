# ==============================================================================
# cbpf_model.py  Linear model of the complex channel filter
# ==============================================================================
"""Small-signal model of the three I/Q integrator pairs of cbpf.

Every voltage is the differential voltage of a node pair, and every current
the differential current into it. For path p and the other path p':

    node 1   s C1 v1 = Gm1 vin - Gm2 v1 - Gm4 v2 - Gf1 v1'
    node 2   s C2 v2 = Gm3 v1 - Gf2 v2'
    node 3   s C3 v3 = Gm5 v2 - Gm6 v3 - Gf3 v3'

The signs above are those of the design. The model takes each sign from the
netlist, so a swapped pair shows in its response. Each Gm is its size times
the unit Gm of the trim code, with the unit's excess phase, and each OTA adds
its output conductance and capacitance to the node it drives and its input
and reverse capacitance to the node it reads. In test mode the Gf inputs are
held at vcm and the Gf outputs stay on their nodes.
"""

import dataclasses
import functools
import math

import numpy as np

NODES = ("i1", "i2", "i3", "q1", "q2", "q3")
INPUTS = ("in_i", "in_q")
MODES = ("normal", "test")
OUTPUTS = ("i3", "q3")
REFERENCE_HZ = 1e6

# Design topology: role, node read, node driven, (n' is the other path's node n)
ROLES = (
    ("gm1", "in", "1"),
    ("gm2", "1", "1"),
    ("gm4", "2", "1"),
    ("gf1", "1'", "1"),
    ("gm3", "1", "2"),
    ("gf2", "2'", "2"),
    ("gm5", "2", "3"),
    ("gm6", "3", "3"),
    ("gf3", "3'", "3"),
)

# Readings of response.inc and trim.inc
SWEEP_HZ = np.linspace(0.1e6, 2.5e6, 241)
RIPPLE_BAND_HZ = (0.4e6, 1.6e6)
CENTRE_HZ = 1e6
PASS_HZ = 10e3
EDGE_HZ = 0.684e6
THRESHOLD = 0.757
TRIM_BITS = (3, 2, 1, 0)
NOISE_BAND_HZ = (0.4e6, 1.6e6)


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class UnitOta:
    """Admittances of one unit slice at REFERENCE_HZ, outputs and inputs at
    AC ground in turn. gm is the forward admittance (complex), the others are
    read as a conductance and capacitances."""
    gm: complex
    gout: float
    cin: float
    cout: float
    creverse: float
    noise: float = 0.0

    def forward(self, frequency):
        phase = np.angle(self.gm) * frequency / REFERENCE_HZ
        return abs(self.gm) * np.exp(1j * phase)


@dataclasses.dataclass(frozen=True)
class Transconductor:
    name: str
    role: str
    size: float
    source: str
    target: str
    sign: int
    switched: bool = False
    error: float = 0.0
    gout_error: float = 0.0


@dataclasses.dataclass(frozen=True)
class Capacitor:
    """A single-ended capacitor between two nets. Each net is (node, +1 or -1)
    for the p or n net of a node pair, or None for a net at AC ground."""
    name: str
    kind: str
    a: tuple
    b: tuple
    farads: float
    modes: tuple = MODES
    error: float = 0.0


@dataclasses.dataclass(frozen=True)
class Filter:
    transconductors: tuple
    capacitors: tuple


def check(filter_, unit):
    """Raise ModelError on a parameter set that cannot describe the filter."""
    if not isinstance(unit, UnitOta):
        raise ModelError("no unit OTA")
    for name in ("gout", "cin", "cout", "creverse", "noise"):
        if not math.isfinite(getattr(unit, name)):
            raise ModelError(f"unit OTA {name} is not a number")
    if not (np.isfinite(unit.gm) and abs(unit.gm) > 0):
        raise ModelError("unit OTA gm is not a positive number")
    known = set(NODES) | set(INPUTS)
    found = {}
    for ota in filter_.transconductors:
        if ota.source not in known or ota.target not in NODES:
            raise ModelError(f"{ota.name}: node {ota.source} or {ota.target} is not in the model")
        if ota.sign not in (1, -1):
            raise ModelError(f"{ota.name}: sign {ota.sign}")
        if not (math.isfinite(ota.size) and ota.size > 0 and math.isfinite(ota.error) and math.isfinite(ota.gout_error)):
            raise ModelError(f"{ota.name}: size {ota.size} or its errors are no value")
        found.setdefault((ota.role, ota.target[0]), []).append(ota.name)
    for role, _, _ in ROLES:
        for path in "iq":
            if len(found.get((role, path), [])) != 1:
                raise ModelError(f"{role} of path {path}: {found.get((role, path), 'none')}, expected one")
    for cap in filter_.capacitors:
        for end in (cap.a, cap.b):
            if end is not None and (end[0] not in known or end[1] not in (1, -1)):
                raise ModelError(f"{cap.name}: net {end} is not on a node of the model")
        if not (math.isfinite(cap.farads) and cap.farads >= 0 and math.isfinite(cap.error)):
            raise ModelError(f"{cap.name}: {cap.farads} F is no capacitance")
        if not set(cap.modes) <= set(MODES):
            raise ModelError(f"{cap.name}: modes {cap.modes}")


# ------------------------------------------------------------------------------
# Node equations
# ------------------------------------------------------------------------------

def shares(cap):
    """(node, other node, farads) terms of a capacitor in the differential
    node equations. Each net carries half its node's voltage, so a net to
    ground adds a quarter of its value, and a capacitor across one pair all
    of it."""
    value = cap.farads * (1 + cap.error) / 4
    ends = [end for end in (cap.a, cap.b) if end is not None and end[0] not in INPUTS]
    terms = [(node, node, value) for node, _ in ends]
    if cap.a is not None and cap.b is not None:
        (node_a, sign_a), (node_b, sign_b) = cap.a, cap.b
        terms += [(node, other, -value * sign_a * sign_b)
                  for node, other in ((node_a, node_b), (node_b, node_a)) if node not in INPUTS]
    return terms


@functools.lru_cache(maxsize=16)
def capacitance(capacitors, mode):
    """The capacitors' part of C in terms(), which no unit OTA changes."""
    row = {node: index for index, node in enumerate(NODES)}
    columns = {**row, **{node: len(NODES) + index for index, node in enumerate(INPUTS)}}
    part = np.zeros((len(NODES), len(NODES) + len(INPUTS)))
    for cap in capacitors:
        if mode in cap.modes:
            for node, other, farads in shares(cap):
                part[row[node], columns[other]] += farads
    part.flags.writeable = False
    return part


@functools.lru_cache(maxsize=16)
def terms(filter_, unit, mode):
    """The node equations Y v = B vin as Y(f) = G + s C + gm(f) F over NODES
    and B(f) in the same three parts over INPUTS. Rows are the currents
    leaving each node, gm(f) is the unit's forward admittance."""
    if mode not in MODES:
        raise ModelError(f"mode {mode}")
    row = {node: index for index, node in enumerate(NODES)}
    given = {node: index for index, node in enumerate(INPUTS)}
    shape = (len(NODES), len(NODES) + len(INPUTS))
    parts = {"g": np.zeros(shape), "c": capacitance(filter_.capacitors, mode).copy(), "f": np.zeros(shape)}

    def add(part, node, other, value):
        column = row[other] if other in row else len(NODES) + given[other]
        parts[part][row[node], column] += value

    # transconductors
    for ota in filter_.transconductors:
        add("g", ota.target, ota.target, ota.size * unit.gout * (1 + ota.gout_error))
        add("c", ota.target, ota.target, ota.size * unit.cout)
        if ota.switched and mode == "test":
            continue
        add("f", ota.target, ota.source, -ota.sign * ota.size * (1 + ota.error))
        if ota.source in row:
            add("c", ota.source, ota.source, ota.size * unit.cin)
            add("c", ota.source, ota.target, ota.sign * ota.size * unit.creverse)
    for array in parts.values():
        array.flags.writeable = False
    return parts


def assemble(parts, unit, frequencies):
    """Y (frequencies x nodes x nodes) and B (frequencies x nodes x inputs)."""
    s = 2j * math.pi * np.asarray(frequencies, float)[:, None, None]
    gm = unit.forward(np.asarray(frequencies, float))[:, None, None]
    whole = parts["g"][None] + s * parts["c"][None] + gm * parts["f"][None]
    return whole[:, :, :len(NODES)], -whole[:, :, len(NODES):]


def equations(filter_, unit, frequency, mode):
    """Y and B of Y v = B vin at one frequency."""
    y, b = assemble(terms(filter_, unit, mode), unit, [frequency])
    return y[0], b[0]


def solve(filter_, unit, frequencies, vin, mode="normal"):
    """Node voltages (len(frequencies) x len(NODES)) for the input vector
    vin = (vin_i, vin_q)."""
    check(filter_, unit)
    frequencies = np.atleast_1d(np.asarray(frequencies, float))
    y, b = assemble(terms(filter_, unit, mode), unit, frequencies)
    voltages = np.linalg.solve(y, (b @ np.asarray(vin, complex))[..., None])[..., 0]
    if not np.all(np.isfinite(voltages)):
        raise ModelError("the node equations have no finite solution")
    return voltages


def outputs(filter_, unit, frequencies, vin, mode="normal"):
    voltages = solve(filter_, unit, frequencies, vin, mode)
    return {node: voltages[:, NODES.index(node)] for node in OUTPUTS}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# The wanted sideband drives Q 90 deg behind I, the image 90 deg ahead.
WANTED = (1.0, -1j)
IMAGE = (1.0, 1j)


def db(value):
    return 20 * np.log10(np.abs(value))


def crossing(frequencies, values, level, rising):
    """Frequency where values cross level, first rising or last falling,
    interpolated linearly as ngspice's meas does."""
    above = values >= level
    if rising:
        steps = np.nonzero(~above[:-1] & above[1:])[0]
        index = steps[0] if len(steps) else None
    else:
        steps = np.nonzero(above[:-1] & ~above[1:])[0]
        index = steps[-1] if len(steps) else None
    if index is None:
        raise ModelError(f"the response does not cross {level:g} dB {'rising' if rising else 'falling'}")
    x0, x1, v0, v1 = frequencies[index], frequencies[index + 1], values[index], values[index + 1]
    return x0 + (level - v0) * (x1 - x0) / (v1 - v0)


def image_rejection_db(filter_, unit, frequency=CENTRE_HZ):
    """Wanted over image gain at frequency, worse of the I and Q outputs."""
    wanted = outputs(filter_, unit, [frequency], WANTED)
    image = outputs(filter_, unit, [frequency], IMAGE)
    return min(float(db(wanted[node][0]) - db(image[node][0])) for node in OUTPUTS)


def ripple_db(filter_, unit, wanted=None):
    """Peak to peak wanted gain over RIPPLE_BAND_HZ on the SWEEP_HZ points,
    worse of the I and Q outputs."""
    wanted = wanted or outputs(filter_, unit, SWEEP_HZ, WANTED)
    band = (SWEEP_HZ >= RIPPLE_BAND_HZ[0]) & (SWEEP_HZ <= RIPPLE_BAND_HZ[1])
    return max(float(np.ptp(db(wanted[node])[band])) for node in OUTPUTS)


def centre_frequency_mhz(filter_, unit, wanted=None):
    """Midpoint of the -3 dB edges of the I output against its gain at
    CENTRE_HZ, first rising and last falling on the SWEEP_HZ points."""
    gain = db((wanted or outputs(filter_, unit, SWEEP_HZ, WANTED))["i3"])
    centre = db(outputs(filter_, unit, [CENTRE_HZ], WANTED)["i3"][0])
    lower = crossing(SWEEP_HZ, gain - centre, -3.0, rising=True)
    upper = crossing(SWEEP_HZ, gain - centre, -3.0, rising=False)
    return float(lower + upper) / 2 / 1e6


def response(filter_, unit):
    """irr_db, fc_mhz and ripple_db of the normal-mode response, read as
    benches/response.inc reads the transistors."""
    wanted = outputs(filter_, unit, SWEEP_HZ, WANTED)
    return {"irr_db": image_rejection_db(filter_, unit), "fc_mhz": centre_frequency_mhz(filter_, unit, wanted),
            "ripple_db": ripple_db(filter_, unit, wanted)}


def test_ratio(filter_, unit):
    """Tester reading in test mode: I gain at EDGE_HZ over I gain at PASS_HZ,
    the I input driven alone."""
    gain = outputs(filter_, unit, [PASS_HZ, EDGE_HZ], (1.0, 0.0), mode="test")["i3"]
    return float(abs(gain[1]) / abs(gain[0]))


def trim_search(models):
    """Code found by the tester rule, models giving (filter, unit OTA) of each
    code at the trim conditions. A bit is kept unless its trial reads above
    THRESHOLD, which means too fast."""
    code, ratios = 0, {}
    for bit in TRIM_BITS:
        trial = code | (1 << bit)
        if trial not in models:
            raise ModelError(f"no model for code {trial:04b}")
        ratios[trial] = test_ratio(*models[trial])
        if ratios[trial] <= THRESHOLD:
            code = trial
    return code, ratios


def input_noise_uvrms(filter_, unit, points=121):
    """Output noise of the I output from every OTA over NOISE_BAND_HZ, over
    the wanted gain at CENTRE_HZ, in uVrms. Each OTA of size n puts n times
    the unit's output noise current on the node it drives."""
    check(filter_, unit)
    frequencies = np.linspace(*NOISE_BAND_HZ, points)
    y, _ = assemble(terms(filter_, unit, "normal"), unit, frequencies)
    transfer = np.linalg.inv(y)[:, NODES.index("i3"), :]
    density = np.zeros(points)
    for ota in filter_.transconductors:
        current = ota.size * (abs(unit.gm) * unit.noise) ** 2
        density += np.abs(transfer[:, NODES.index(ota.target)]) ** 2 * current
    power = float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(frequencies)))
    gain = abs(outputs(filter_, unit, [CENTRE_HZ], WANTED)["i3"][0])
    return math.sqrt(power) / gain * 1e6


# ------------------------------------------------------------------------------
# Reading the model
# ------------------------------------------------------------------------------

def node_capacitance(filter_, unit, mode="normal"):
    """Differential capacitance on each node by kind, in farads, without the
    coupling to other nodes."""
    table = {node: {} for node in NODES}

    def add(node, kind, farads):
        table[node][kind] = table[node].get(kind, 0.0) + farads

    for cap in filter_.capacitors:
        if mode in cap.modes:
            for node, other, farads in shares(cap):
                if node == other:
                    add(node, cap.kind, farads)
    for ota in filter_.transconductors:
        add(ota.target, "ota outputs", ota.size * unit.cout)
        if ota.source in table and not (ota.switched and mode == "test"):
            add(ota.source, "ota inputs", ota.size * unit.cin)
    return table


def describe(filter_, unit):
    """The node equations with the sizes and signs of this filter."""
    lines = []
    for node in NODES:
        terms = []
        for ota in filter_.transconductors:
            if ota.target == node:
                name = f"v({ota.source})" + (" [switched]" if ota.switched else "")
                terms.append(f"{'+' if ota.sign > 0 else '-'} {ota.size:g} Gu {name} ({ota.name})")
        total = sum(node_capacitance(filter_, unit)[node].values())
        lines.append(f"{node}: s {total * 1e12:.4f}p v({node}) = " + " ".join(terms))
    return "\n".join(lines)
