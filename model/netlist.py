# ==============================================================================
# netlist.py  Filter structure for the model, read from the netlists
# ==============================================================================
"""Reads the OTA sizes and connections, the capacitors and the switch cells
of the filter from the SPICE files that the benches simulate, and maps them
onto the nodes of cbpf_model.

A node pair is named by the OTA that drives it forward: node 1 by Gm1, node
2 by Gm3 and node 3 by Gm5, with its p net on that OTA's outp. Every other
OTA must read and drive the nodes that the model's roles give it, and its
sign follows from which net of each pair it is wired to. A net that is on no
node is taken as AC ground, inner nets of the OTA cells among them. The
nets behind a switch cell follow the node they are switched to in each mode.
"""

import dataclasses
import os
import re
from pathlib import Path

import cbpf_model

LEAVES = ("ota", "gfsw")
CAPACITORS = ("cap_cmim", "cparasitic")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.I)
ROLE = re.compile(r"^x(g[mf]\d)([iq]{1,2})$")
KIT_DEVICE = re.compile(r"^(sg13_\w+|rppd|rhigh|rsil)$")


class NetlistError(Exception):
    pass


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Element:
    name: str
    nets: list
    reference: str
    params: dict


@dataclasses.dataclass
class Subckt:
    name: str
    ports: list
    params: dict
    elements: list


def lines(text, keep_case=False):
    """Logical lines, continuations joined, comments dropped, lower case
    unless keep_case (file names keep theirs)."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise NetlistError(f"continuation with nothing before it: '{raw.strip()}'")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined if keep_case else [line.lower() for line in joined]


def element(line):
    words = line.replace(" = ", "=").split()
    name = words[0]
    plain = [word for word in words[1:] if "=" not in word]
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if name[0] == "x":
        if len(plain) < 2:
            raise NetlistError(f"instance without nets: '{line}'")
        return Element(name, plain[:-1], plain[-1], params)
    if name[0] == "c":
        if len(plain) != 3:
            raise NetlistError(f"capacitor needs two nets and a value: '{line}'")
        return Element(name, plain[:2], "c", {"c": plain[2]})
    return Element(name, plain, name[0], params)


def read(paths, root):
    """Subcircuits and top-level elements of the files, following .include
    lines, relative ones from root. The kit's model files are not read."""
    subckts, top, seen = {}, [], set()
    root = Path(root).resolve()

    def visit(path):
        path = Path(path).resolve()
        if path in seen:
            return
        seen.add(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise NetlistError(f"cannot read {path}: {error.strerror}") from None
        inside = None
        for original in lines(text, keep_case=True):
            line = original.lower()
            word = line.split()[0]
            if word in (".include", ".inc"):
                name = original.split(None, 1)[1].strip().strip("'\"")
                target = Path(name) if Path(name).is_absolute() else root / name
                if not kit_file(target):
                    visit(target)
            elif word == ".subckt":
                if inside is not None:
                    raise NetlistError(f"{path.name}: .subckt inside {inside.name}")
                words = line.split()
                if len(words) < 2:
                    raise NetlistError(f"{path.name}: .subckt without a name")
                ports = [w for w in words[2:] if "=" not in w]
                params = dict(w.split("=", 1) for w in words[2:] if "=" in w)
                inside = Subckt(words[1], ports, params, [])
            elif word == ".ends":
                if inside is None:
                    raise NetlistError(f"{path.name}: .ends without .subckt")
                subckts[inside.name] = inside
                inside = None
            elif word.startswith("."):
                continue
            elif word[0] in "xc":
                (inside.elements if inside else top).append(element(line))
        if inside is not None:
            raise NetlistError(f"{path.name}: {inside.name} has no .ends")

    for path in paths:
        visit(path)
    return subckts, top


def kit_file(path):
    kit = os.environ.get("PDK_ROOT")
    return path.suffix.lower() == ".lib" or bool(kit) and Path(kit).resolve() in path.resolve().parents


def flatten(subckts, top, opaque=()):
    """Leaf instances and capacitors with their nets named from the top:
    a net of instance x1 inside x0 is x0.x1.net. An instance of a cell that
    is not read must be of a kit device or of a cell in opaque, so that a
    file left unread is not taken for an empty cell."""
    found = []

    def walk(elements, prefix, ports):
        for item in elements:
            nets = [ports.get(net, prefix + net if net != "0" else "0") for net in item.nets]
            name = prefix + item.name
            if item.reference in LEAVES or item.reference in CAPACITORS or item.reference == "c":
                found.append(Element(name, nets, item.reference, dict(item.params)))
            elif item.reference in subckts:
                cell = subckts[item.reference]
                if len(nets) != len(cell.ports):
                    raise NetlistError(f"{name}: {len(nets)} nets for the {len(cell.ports)} ports of {cell.name}")
                walk(cell.elements, name + ".", dict(zip(cell.ports, nets)))
            elif item.reference not in opaque and not KIT_DEVICE.match(item.reference):
                raise NetlistError(f"{name}: cell {item.reference} is not read")

    walk(top, "", {})
    return found


# ------------------------------------------------------------------------------
# Structure
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Structure:
    transconductors: list
    capacitors: list   # (Element, kind, {mode: (end_a, end_b)})
    switches: list     # (Element, node, n, gf)


def value(item, key):
    if key not in item.params:
        raise NetlistError(f"{item.name} has no {key}")
    return number(item.params[key])


def switch_nets(subckts, item):
    """For each mode, the nets of a switch cell joined to its ports ap and an,
    from the tgates in it: a tgate on test closes in test mode, one on the
    inverse of test in normal mode."""
    cell = subckts.get("gfsw")
    if cell is None or cell.ports[:2] != ["ap", "an"]:
        raise NetlistError("gfsw is not read, or its first ports are not ap and an")
    inverse = {part.nets[1]: part.nets[0] for part in cell.elements if part.reference == "inv"}
    outer = dict(zip(cell.ports, item.nets))
    joined = {}
    for mode in cbpf_model.MODES:
        groups = {}

        def find(net):
            while groups.get(net, net) != net:
                net = groups[net]
            return net

        for part in cell.elements:
            if part.reference != "tgate":
                continue
            control = part.nets[2]
            closed = control == "test" if mode == "test" else inverse.get(control) == "test"
            if closed:
                groups[find(part.nets[0])] = find(part.nets[1])
        ends = {}
        for net in {*cell.ports, *(n for part in cell.elements for n in part.nets)}:
            for port in ("ap", "an"):
                if net != port and find(net) == find(port):
                    ends[outer.get(net, f"{item.name}.{net}")] = outer[port]
        joined[mode] = ends
    return joined


def structure(subckts, top, inputs, outputs, opaque=()):
    """inputs and outputs map the model's input and output nodes to the
    (p, n) nets of the top level, opaque names the cells read elsewhere."""
    parts = flatten(subckts, top, opaque)
    otas = {}
    for item in parts:
        if item.reference == "ota":
            match = ROLE.match(item.name.split(".")[-1])
            if not match:
                raise NetlistError(f"{item.name}: no role in the model")
            role, paths = match.groups()
            if len(item.nets) < 4:
                raise NetlistError(f"{item.name}: {len(item.nets)} nets")
            otas[item.name] = (role, paths[-1], item)
    by_role = {(role, path): item for role, path, item in otas.values()}

    nodes = {}
    for path in "iq":
        for stage, forward in (("1", "gm1"), ("2", "gm3"), ("3", "gm5")):
            item = by_role.get((forward, path))
            if item is None:
                raise NetlistError(f"no {forward} in path {path}")
            nodes[path + stage] = (item.nets[2], item.nets[3])
    for name, pair in {**inputs, **outputs}.items():
        if name in cbpf_model.INPUTS:
            nodes[name] = tuple(pair)
    for name, pair in outputs.items():
        if set(pair) != set(nodes[name]):
            raise NetlistError(f"output {pair} is not on node {name} {nodes[name]}")

    def on_node(pair):
        for name, (p, n) in nodes.items():
            if tuple(pair) == (p, n):
                return name, 1
            if tuple(pair) == (n, p):
                return name, -1
        return None

    switches, behind = [], {}
    for item in parts:
        if item.reference == "gfsw":
            node = on_node(item.nets[:2])
            if node is None:
                raise NetlistError(f"{item.name}: switch on no node")
            switches.append((item, node[0], value(item, "n"), value(item, "gf")))
            for mode, ends in switch_nets(subckts, item).items():
                for net, port in ends.items():
                    behind.setdefault(mode, {})[net] = port

    transconductors = []
    expected = {role: (source, target) for role, source, target in cbpf_model.ROLES}
    for name, (role, path, item) in sorted(otas.items()):
        target = on_node(item.nets[2:4])
        if target is None:
            raise NetlistError(f"{name} drives no node of the model")
        switched = False
        source = on_node(item.nets[0:2])
        if source is None:
            pair = [behind.get("normal", {}).get(net) for net in item.nets[0:2]]
            source = on_node(pair) if None not in pair else None
            switched = True
        if source is None:
            raise NetlistError(f"{name} reads no node of the model")
        want_source, want_target = expected[role]
        other = "q" if path == "i" else "i"
        want = {"in": f"in_{path}", "1'": other + "1", "2'": other + "2", "3'": other + "3"}.get(want_source, path + want_source)
        if (source[0], target[0]) != (want, path + want_target) or switched != role.startswith("gf"):
            raise NetlistError(f"{name} reads {source[0]} and drives {target[0]}, "
                               f"where {role} reads {want}{' through a switch' * role.startswith('gf')} and drives {path + want_target}")
        transconductors.append(cbpf_model.Transconductor(
            name, role, value(item, "n"), source[0], target[0], source[1] * target[1], switched))

    def end(net, mode):
        net = behind.get(mode, {}).get(net, net)
        for name, (p, n) in nodes.items():
            if net in (p, n):
                return name, 1 if net == p else -1
        return None

    capacitors = []
    for item in parts:
        if item.reference in CAPACITORS or item.reference == "c":
            kind = {"cap_cmim": "mim", "cparasitic": "wiring", "c": "load"}[item.reference]
            ends = {mode: (end(item.nets[0], mode), end(item.nets[1], mode)) for mode in cbpf_model.MODES}
            if any(a is not None or b is not None for a, b in ends.values()):
                capacitors.append((item, kind, ends))
    return Structure(transconductors, capacitors, switches)


def capacitors(found, mim, parasitic_scale, switch):
    """Model capacitors: mim(w, l) gives one MIM of that size in farads,
    parasitic_scale the corner's factor on cparasitic, switch(n, gf, mode)
    the differential load of a switch cell on its node."""
    result = []
    for item, kind, ends in found.capacitors:
        if kind == "mim":
            farads = mim(value(item, "w"), value(item, "l")) * (value(item, "m") if "m" in item.params else 1.0)
        elif kind == "wiring":
            farads = value(item, "c") * parasitic_scale
        else:
            farads = value(item, "c")
        if ends["normal"] == ends["test"]:
            result.append(cbpf_model.Capacitor(item.name, kind, *ends["normal"], farads))
        else:
            for mode in cbpf_model.MODES:
                result.append(cbpf_model.Capacitor(item.name, kind, *ends[mode], farads, (mode,)))
    for item, node, size, gf in found.switches:
        for mode in cbpf_model.MODES:
            result.append(cbpf_model.Capacitor(item.name, "switch", (node, 1), (node, -1), switch(size, gf, mode), (mode,)))
    return tuple(result)


def mim_sizes(found):
    return sorted({(value(item, "w"), value(item, "l")) for item, kind, _ in found.capacitors if kind == "mim"})


def switch_sizes(found):
    return sorted({(size, gf) for _, _, size, gf in found.switches})
