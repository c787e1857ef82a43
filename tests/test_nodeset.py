# ==============================================================================
# test_nodeset.py  Reload of a deck from its running state
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import nodeset  # noqa: E402

DECK = """bench title
vdd     vdd  0  1.2
e_ref   ref  0  n1 0 1
v_chain src  ref 0
.subckt cell a b
v1 a 0 0.5
.ends cell
x1 n1 n2 cell
r1 vdd n1 1k
.control
op
.endc
.end
"""

NODES = """* Intermediate Transient Solution
.ic v(vdd) = 1.2
.ic v(ref) = 0.612
.ic v(src) = 0.612
.ic v(n1) = 0.612
.ic v(x1.n2) = 0.0451
.ic v(vdd#branch) = -3e-4
"""


def reload(tmp_path, nodes, *flags):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK)
    (tmp_path / "state.ic").write_text(nodes)
    out = tmp_path / "state.sp"
    code = nodeset.main([*flags, str(deck), str(tmp_path / "state.ic"), str(out)])
    return code, out


def test_nodesets_keep_the_netlist_and_skip_driven_nodes(tmp_path):
    code, out = reload(tmp_path, NODES)
    lines = out.read_text().splitlines()
    assert code == 0
    assert lines[0] == "bench title"
    assert ".control" not in lines and "op" not in lines
    assert ".nodeset v(n1) = 0.612" in lines
    assert ".nodeset v(x1.n2) = 0.0451" in lines
    assert not any(word in line for line in lines for word in ("v(vdd)", "v(ref)", "v(src)", "#branch"))
    assert lines[-1] == ".end"


def test_both_cards_for_each_node(tmp_path):
    code, out = reload(tmp_path, NODES, "--both")
    lines = out.read_text().splitlines()
    assert code == 0
    assert lines.count(".nodeset v(n1) = 0.612") == 1
    assert lines.count(".ic v(n1) = 0.612") == 1
    assert ".ic v(x1.n2) = 0.0451" in lines


@pytest.mark.parametrize("nodes", [
    "",
    ".ic v(n1) = nan\n",
    ".ic v(n1) = 5000\n",
    ".ic v(n1) 0.6\n",
])
def test_garbled_or_dead_state_writes_nothing(tmp_path, nodes):
    code, out = reload(tmp_path, nodes)
    assert code == 1
    assert not out.exists()


def test_missing_nodes_file_writes_nothing(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK)
    out = tmp_path / "state.sp"
    assert nodeset.main([str(deck), str(tmp_path / "absent.ic"), str(out)]) == 1
    assert not out.exists()


def test_bare_deck_has_neither_control_nor_cards(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK)
    out = tmp_path / "bare.sp"
    assert nodeset.main(["--bare", str(deck), str(out)]) == 0
    text = out.read_text()
    assert "x1 n1 n2 cell" in text and text.rstrip().endswith(".end")
    assert ".control" not in text and ".ic" not in text and ".nodeset" not in text


def test_bare_deck_takes_no_nodes_file(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK)
    assert nodeset.main(["--bare", str(deck), str(tmp_path / "nodes"), str(tmp_path / "out")]) == 2


def test_node_that_the_deck_lacks_gets_no_card(tmp_path):
    code, out = reload(tmp_path, NODES + ".ic v(w_step) = 0.025\n", "--both")
    text = out.read_text()
    assert code == 0
    assert "w_step" not in text
    assert ".nodeset v(x1.n2) = 0.0451" in text and ".ic v(n1) = 0.612" in text
