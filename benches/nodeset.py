#!/usr/bin/env python3
# ==============================================================================
# nodeset.py  Reload a deck with nodesets from its running state
# ==============================================================================
"""Write DECK again with its control blocks removed and one .nodeset line for
every node voltage that ngspice's wrnodev left in NODES (.ic lines with --ic,
both with --both), or with --bare the netlist alone, for a fresh start. A
top-level node that the deck does not have, such as one of another deck
whose state is reused, gets no card.
A bench sources the result, so that each later operating point starts from
the running state and converges without gmin stepping, or a transient with
uic starts from it.  Nothing is written on any fault, so the source command
that follows fails and voids the run."""

import re
import sys
from pathlib import Path

NODE = re.compile(r"^\.ic v\(([^()\s]+)\) = (\S+)$")


class NodesetError(Exception):
    pass


def netlist(text):
    lines, inside = [], False
    for line in text.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            if inside:
                raise NodesetError("nested .control")
            inside = True
        elif word.startswith(".endc"):
            if not inside:
                raise NodesetError(".endc without .control")
            inside = False
        elif not inside and word != ".end":
            lines.append(line)
    if inside:
        raise NodesetError(".control without .endc")
    if not lines:
        raise NodesetError("empty deck")
    return lines


def driven(lines):
    """Nodes that a top-level voltage source, controlled source or B source
    holds. An .ic card on such a node fights the source at the first step of
    a transient with uic."""
    nodes, depth = set(), 0
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            depth += 1
        elif head == ".ends":
            depth -= 1
        elif depth == 0 and head[0] in "veb" and len(words) > 2:
            nodes.update(word.lower() for word in words[1:3])
    nodes.discard("0")
    return nodes


def top_nodes(lines):
    """Nodes named in the deck's top-level element lines. A node of a
    subcircuit instance has a dot in its name and is not listed."""
    nodes, depth = set(), 0
    for line in lines:
        words = line.split(";")[0].split()
        if not words or words[0][0] in "*+":
            continue
        head = words[0].lower()
        if head == ".subckt":
            depth += 1
        elif head == ".ends":
            depth -= 1
        elif depth == 0 and not head.startswith("."):
            nodes.update(word.strip("[]").lower() for word in words[1:] if "=" not in word)
    return nodes


def nodesets(text, skip=frozenset(), cards=(".nodeset",), known=None):
    sets = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(".ic "):
            continue
        if "#branch" in line:
            continue
        match = NODE.match(line.strip())
        if not match:
            raise NodesetError(f"line {number}: cannot read '{line.strip()}'")
        name = match.group(1).lower()
        if name in skip or (known is not None and "." not in name and name not in known):
            continue
        value = float(match.group(2))
        if value != value or abs(value) > 1e3:
            raise NodesetError(f"line {number}: {match.group(1)} = {value} is not a running state")
        sets += [f"{card} v({match.group(1)}) = {match.group(2)}" for card in cards]
    if not sets:
        raise NodesetError("no node voltages")
    return sets


def main(arguments):
    modes = {"--nodeset": (".nodeset",), "--ic": (".ic",), "--both": (".nodeset", ".ic"), "--bare": ()}
    cards = modes["--nodeset"]
    if arguments[:1] and arguments[0] in modes:
        cards, arguments = modes[arguments[0]], arguments[1:]
    if len(arguments) != (3 if cards else 2):
        print("usage: nodeset.py [--nodeset | --ic | --both] DECK NODES OUT, or --bare DECK OUT", file=sys.stderr)
        return 2
    deck, out = Path(arguments[0]), Path(arguments[-1])
    out.unlink(missing_ok=True)
    try:
        lines = netlist(deck.read_text())
        if cards:
            lines += nodesets(Path(arguments[1]).read_text(), driven(lines), cards, top_nodes(lines))
        lines += [".end", ""]
    except (OSError, ValueError, NodesetError) as error:
        print(f"nodeset.py: {error}", file=sys.stderr)
        return 1
    partial = out.with_name(out.name + ".part")
    partial.write_text("\n".join(lines))
    partial.replace(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
