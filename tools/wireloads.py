#!/usr/bin/env python3
# ==============================================================================
# wireloads.py  Wire loads of the pole section from its extraction
# ==============================================================================
"""Copies every wiring capacitor of the extracted pole section onto the nets of
its schematic, so that a configuration that simulates the schematic carries
the drawn wiring, and one that simulates the extraction carries it once.

The extraction is flat. A net of cpole keeps its name, an inner net xg_n is
net n of instance xg (xgm5i.sp in the schematic), and a net that Magic left
unnamed is given to the instance whose box holds its name's point, with its
role read from the devices on it. Three files are written:

  cells/cpole_wires.sp      subcircuit cpole_wires with the capacitors
  cells/cpole_wires_lvs.sp  the same subcircuit, empty, for the LVS netlist
  cells/cpole.sp            the instance xwires, between its marker lines
"""

import argparse
import json
import re
import sys
import textwrap
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OTA_PORTS = ["inp", "inn", "outp", "outn", "vcm", "pb", "nb", "vcn", "vdd", "vss"]
GFSW_PORTS = ["ap", "an", "gp", "gn", "vcm", "test", "vdd", "vss"]
BEGIN = "* wiring of the drawn section, written by tools/wireloads.py"
END = "* end of the wiring"


class WireError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read_extraction(text):
    """MOS devices as (kind, drain, gate, source) and the wiring capacitors as
    {(net, net): farad}, from Magic's flat netlist."""
    devices, wiring = [], defaultdict(float)
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        if words[0].startswith("Cw"):
            if len(words) != 4:
                raise WireError(f"line {number}: cannot read '{line.strip()}'")
            try:
                value = float(words[3])
            except ValueError as error:
                raise WireError(f"line {number}: {error}") from error
            if value < 0 or words[1] == words[2]:
                raise WireError(f"line {number}: not a wiring capacitor")
            wiring[tuple(sorted(words[1:3]))] += value
        elif words[0].startswith("X") and len(words) > 5 and words[5].startswith("sg13_lv_"):
            devices.append((words[5][8:12], words[1], words[2], words[3]))
    if not wiring:
        raise WireError("no wiring capacitors")
    return devices, dict(wiring)


def read_instances(text):
    """{instance: {port: net}} for the ota and gfsw instances of cpole."""
    body = text.split(".subckt cpole ", 1)
    if len(body) != 2:
        raise WireError("no .subckt cpole")
    instances = {}
    for line in body[1].split(".ends", 1)[0].splitlines():
        words = line.split(";")[0].split()
        if not words or not words[0].startswith("x"):
            continue
        wires = [word for word in words[1:] if "=" not in word]
        ports = {"ota": OTA_PORTS, "gfsw": GFSW_PORTS}.get(wires[-1])
        if ports:
            if len(wires) - 1 != len(ports):
                raise WireError(f"{words[0]} has {len(wires) - 1} nets, {wires[-1]} has {len(ports)} ports")
            instances[words[0]] = dict(zip(ports, wires[:-1]))
    if not instances:
        raise WireError("no ota or gfsw instance in cpole")
    return instances


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------
def inner_role(net, devices, ports):
    """Role of an unnamed inner net of an OTA, from the devices on it. Magic
    does not tell drain from source, so both ends of a channel are searched."""
    for kind, drain, gate, source in devices:
        if kind == "nmos" and gate == "nb" and net in (drain, source):
            for other in devices:
                if other[0] == "nmos" and other[2] == "vcn":
                    for end in (other[1], other[3]):
                        if end == ports["outp"]:
                            return "xp"
                        if end == ports["outn"]:
                            return "xn"
        if kind == "nmos" and gate == net:
            return "cm"
        if kind == "pmos" and gate in (ports["outp"], ports["outn"]) and net in (drain, source):
            return "tp" if gate == ports["outp"] else "tn"
    raise WireError(f"cannot tell the role of {net}")


def locate(net, boxes):
    match = re.match(r"(?:net|well)_(\d+(?:_\d+)?)_", net)
    if not match:
        raise WireError(f"unnamed net {net} carries no point")
    x = float(match.group(1).replace("_", "."))
    inside = [name for name, (x0, _, x1, _) in boxes.items() if x0 <= x <= x1]
    if len(inside) != 1:
        raise WireError(f"{net} lies in {len(inside)} instance boxes")
    return inside[0]


def schematic_net(net, devices, instances, boxes):
    """Name of an extracted net in the schematic of cpole, or None for a piece
    of metal that touches no device."""
    head, _, tail = net.partition("_")
    if head in instances:
        return f"{head}.{tail.replace('_', '.')}" if tail.startswith("x") else f"{head}.{tail}"
    if not net.startswith(("net_", "well_")):
        return net
    touching = [device for device in devices if net in device[1:]]
    if not touching:
        return None
    instance = locate(net, boxes)
    if "outp" not in instances[instance]:
        raise WireError(f"unnamed net {net} in switch cell {instance}")
    return f"{instance}.{inner_role(net, touching, instances[instance])}"


def loads(wiring, devices, instances, boxes):
    """{(net, net): farad} on schematic nets, and the capacitance left on
    pieces of metal that touch no device."""
    names = {net: schematic_net(net, devices, instances, boxes) for key in wiring for net in key}
    merged, floating = defaultdict(float), 0.0
    for (a, b), value in wiring.items():
        if names[a] is None or names[b] is None:
            floating += value
        elif names[a] == names[b]:
            raise WireError(f"{a} and {b} are both {names[a]}")
        else:
            merged[tuple(sorted((names[a], names[b])))] += value
    return dict(merged), floating


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------
def ports_of(merged, cpole_ports):
    inner = sorted({net for key in merged for net in key} - set(cpole_ports))
    return cpole_ports + inner


def local(net):
    return net.replace(".", "_")


def wrapped(words, indent="+       "):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) > 78:
            lines.append(line)
            line = indent
        line += word + " "
    return lines + [line.rstrip()]


def subcircuit(merged, ports, source, empty):
    title = "cpole_wires_lvs.sp  Wiring of the pole section, empty for LVS" if empty else \
            "cpole_wires.sp  Wiring of the pole section, from its extraction"
    rule = "* " + "=" * 78
    head = [rule, f"* {title}", rule]
    head += textwrap.wrap(f"Written by tools/wireloads.py from {source}.", 76, initial_indent="* ",
                          subsequent_indent="* ")
    if empty:
        head += ["* LVS compares the drawn section itself, so its wiring is not in the netlist."]
    else:
        total = sum(merged.values()) * 1e15
        head += [f"* {len(merged)} capacitors, {total:.0f} fF in all."]
    body = wrapped([".subckt", "cpole_wires"] + [local(net) for net in ports])
    if not empty:
        body += [""]
        for number, ((a, b), value) in enumerate(sorted(merged.items())):
            body.append(f"xw{number:<4d} {local(a):16s} {local(b):16s} cparasitic c={value * 1e15:.3f}f")
    return "\n".join(head + [""] + body + [".ends cpole_wires", ""])


def instance_block(text, ports):
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise WireError("cells/cpole.sp has no single block for the wiring instance")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    lines = [BEGIN] + wrapped(["xwires"] + ports + ["cpole_wires"]) + [END]
    return head + "\n".join(lines) + tail


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("extracted", help="flat netlist of cpole from `signoff extract`")
    parser.add_argument("--boxes", default="build/gds/cpole_boxes.json", help="instance boxes from make layout")
    parser.add_argument("--source", required=True, help="the run that made the extraction, for the header")
    parser.add_argument("--write", action="store_true", help="write the cells, else print a summary")
    options = parser.parse_args(arguments)

    try:
        devices, wiring = read_extraction(Path(options.extracted).read_text())
        cpole = (ROOT / "cells/cpole.sp").read_text()
        instances = read_instances(cpole)
        cpole_ports = cpole.split(".subckt cpole ", 1)[1].split("\n", 1)[0].split()
        boxes = json.loads(Path(options.boxes).read_text())
        merged, floating = loads(wiring, devices, instances, boxes)
        ports = ports_of(merged, cpole_ports)
        print(f"wireloads.py: {len(merged)} capacitors on {len(ports)} nets, "
              f"{sum(merged.values()) * 1e15:.0f} fF, {floating * 1e15:.1f} fF on metal that touches no device")
        if options.write:
            (ROOT / "cells/cpole_wires.sp").write_text(subcircuit(merged, ports, options.source, False))
            (ROOT / "cells/cpole_wires_lvs.sp").write_text(subcircuit(merged, ports, options.source, True))
            (ROOT / "cells/cpole.sp").write_text(instance_block(cpole, ports))
    except (OSError, ValueError, KeyError, WireError) as error:
        print(f"wireloads.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
