# ==============================================================================
# test_model_netlist.py  Filter structure read from the netlists
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import cbpf_model  # noqa: E402
import netlist  # noqa: E402

INPUTS = {"in_i": ("inip", "inin"), "in_q": ("inqp", "inqn")}
OUTPUTS = {"i3": ("outip", "outin"), "q3": ("outqp", "outqn")}
LIBRARY = {"inv", "tgate", "ota", "bias", "tbuf"}
UNIT = cbpf_model.UnitOta(gm=2.7e-6, gout=5e-9, cin=11e-15, cout=5e-15, creverse=2e-15)


def project(tmp_path, edit=None):
    """The filter files with cells/cpole_wires.sp, edited in a copy if asked."""
    (tmp_path / "cells").mkdir()
    (tmp_path / "benches").mkdir()
    for name in ("cbiquad", "cpole", "cpole_wires", "gfsw", "amux", "cbpf"):
        (tmp_path / "cells" / f"{name}.sp").write_text((ROOT / "cells" / f"{name}.sp").read_text())
    (tmp_path / "benches/dut.inc").write_text((ROOT / "benches/dut.inc").read_text())
    (tmp_path / "header.spice").write_text(f'.lib /kit/models.lib mos_tt\n.include "{tmp_path}/cells/cpole_wires.sp"\n')
    if edit:
        path, old, new = edit
        text = (tmp_path / path).read_text()
        assert old in text
        (tmp_path / path).write_text(text.replace(old, new))
    return [tmp_path / "benches/dut.inc", tmp_path / "header.spice"]


def read(tmp_path, edit=None):
    subckts, top = netlist.read(project(tmp_path, edit), tmp_path)
    return netlist.structure(subckts, top, INPUTS, OUTPUTS, LIBRARY)


def model(found):
    return cbpf_model.Filter(tuple(found.transconductors), netlist.capacitors(
        found, lambda width, length: 1.5e-3 * width * length, 1.0, lambda size, gf, mode: 0.1e-12))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("60.8u", 60.8e-6), ("0.5p", 0.5e-12), ("7.783f", 7.783e-15),
                                         ("1k", 1e3), ("2meg", 2e6), ("18", 18.0), ("-1e-3", -1e-3)])
def test_numbers(text, value):
    assert netlist.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["{n}", "1x", "", "u5"])
def test_garbled_numbers_fail(text):
    with pytest.raises(netlist.NetlistError):
        netlist.number(text)


def test_sizes_and_signs_of_the_drawn_filter(tmp_path):
    found = read(tmp_path)
    otas = {ota.name.split(".")[-1]: ota for ota in found.transconductors}
    assert len(otas) == 18
    assert {name: ota.size for name, ota in otas.items() if name.endswith("i")} == {
        "xgm1i": 18, "xgm2i": 10, "xgm3i": 18, "xgm4i": 18, "xgm5i": 17, "xgm6i": 17,
        "xgf1qi": 29, "xgf2qi": 29, "xgf3qi": 49}
    assert [otas[name].sign for name in ("xgm1i", "xgm2i", "xgm3i", "xgm4i", "xgm5i", "xgm6i")] == [1, -1, 1, -1, 1, -1]
    assert (otas["xgf1qi"].source, otas["xgf1qi"].target, otas["xgf1qi"].sign) == ("q1", "i1", -1)
    assert (otas["xgf3iq"].source, otas["xgf3iq"].target, otas["xgf3iq"].sign) == ("i3", "q3", 1)
    assert all(ota.switched == ota.role.startswith("gf") for ota in otas.values())
    assert netlist.mim_sizes(found) == [(pytest.approx(27.93e-6), pytest.approx(27.93e-6)),
                                        (pytest.approx(60.8e-6), pytest.approx(60.8e-6))]
    assert netlist.switch_sizes(found) == [(12, 29), (12, 49)]


def test_capacitance_on_each_node(tmp_path):
    filter_ = model(read(tmp_path))
    table = cbpf_model.node_capacitance(filter_, UNIT)
    # two 60.8 um MIMs across node 1, 60 fF to vss on each net and the 80 fF
    # crossing wire of the Gf input behind the switch
    assert table["i1"]["mim"] == pytest.approx(2 * 1.5e-3 * 60.8e-6 ** 2)
    assert table["i1"]["wiring"] == pytest.approx(30e-15 + 40e-15)
    assert table["i1"]["switch"] == pytest.approx(0.1e-12)
    assert table["i3"]["load"] == pytest.approx(0.25e-12)
    assert table["i3"]["mim"] == pytest.approx(16 * 1.5e-3 * 27.93e-6 ** 2)
    test = cbpf_model.node_capacitance(filter_, UNIT, "test")
    assert test["i1"]["wiring"] == pytest.approx(30e-15)


def test_the_nets_behind_a_switch_follow_the_mode(tmp_path):
    found = read(tmp_path)
    modes = {}
    for item, kind, ends in found.capacitors:
        modes[item.name] = ends
    # crossing wire on the Gf input: on the node in normal mode only
    assert modes["xdut.xbiquad.xwg1ip"] == {"normal": (("i1", 1), None), "test": (None, None)}


def test_swapped_gf3_outputs_show_as_a_sign(tmp_path):
    found = read(tmp_path, ("cells/cpole.sp", "xgf3iq  g3ip g3in qop  qon", "xgf3iq  g3ip g3in qon  qop"))
    otas = {ota.name.split(".")[-1]: ota for ota in found.transconductors}
    assert otas["xgf3iq"].sign == -1
    assert cbpf_model.image_rejection_db(model(found), UNIT) < 20


def test_a_resized_damping_reaches_the_model(tmp_path):
    found = read(tmp_path, ("cells/cbiquad.sp", "xgm2i   i1p  i1n  i1n  i1p  vcm pb nb vcn vdd vss ota n=10",
                            "xgm2i   i1p  i1n  i1n  i1p  vcm pb nb vcn vdd vss ota n=18"))
    otas = {ota.name.split(".")[-1]: ota for ota in found.transconductors}
    assert otas["xgm2i"].size == 18 and otas["xgm2q"].size == 10


# ------------------------------------------------------------------------------
# Netlists that describe no filter of the model
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("edit, message", [
    (("cells/cbiquad.sp", "xgm4i   iop  ion  i1n  i1p", "xgm4i   i1p  i1n  i1n  i1p"), "xgm4i reads i1"),
    (("cells/cbiquad.sp", "xgm3q   q1p  q1n  qop  qon", "xgm7q   q1p  q1n  qop  qon"), "no gm3 in path q"),
    (("cells/cbiquad.sp", "ota n=10    ; damping", "ota n={size}    ; damping"), "not a number"),
    (("cells/cpole.sp", ".ends cpole", ""), "has no .ends"),
    (("cells/cbpf.sp", "xpole   bip bin bqp bqn outip outin outqp outqn test", "xpole   bip bin bqp bqn outip outin outqp test"),
     "nets for the"),
    (("cells/cbiquad.sp", "xgf1qi  g1qp g1qn i1n  i1p", "xgf1qi  q1p  q1n  i1n  i1p"), "where gf1 reads q1 through a switch"),
])
def test_garbled_netlists_fail(tmp_path, edit, message):
    with pytest.raises(netlist.NetlistError, match=message):
        read(tmp_path, edit)


def test_a_wiring_file_left_unread_fails(tmp_path):
    paths = project(tmp_path)
    paths[1].write_text(".lib /kit/models.lib mos_tt\n")
    subckts, top = netlist.read(paths, tmp_path)
    with pytest.raises(netlist.NetlistError, match="cell cpole_wires is not read"):
        netlist.structure(subckts, top, INPUTS, OUTPUTS, LIBRARY)


def test_the_kit_files_are_not_read(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "devices.spice").write_text(".subckt sg13_lv_nmos d g s b\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    (tmp_path / "top.sp").write_text(f".include {kit}/devices.spice\n.include {tmp_path}/models.lib\nc1 a 0 1p\n")
    subckts, top = netlist.read([tmp_path / "top.sp"], tmp_path)
    assert subckts == {} and [item.name for item in top] == ["c1"]


def test_an_include_keeps_the_case_of_its_path(tmp_path):
    # a clone in a folder such as /tmp/ci.8Dr4 must find its cells
    folder = tmp_path / "Clone.8Dr4"
    folder.mkdir()
    (folder / "Wires.sp").write_text(".subckt wires a\nC1 a 0 2p\n.ends\n")
    (tmp_path / "top.sp").write_text(f".INCLUDE {folder}/Wires.sp\nx1 a wires\n")
    subckts, top = netlist.read([tmp_path / "top.sp"], tmp_path)
    assert list(subckts) == ["wires"] and [item.name for item in top] == ["x1"]


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="cannot read"):
        netlist.read([tmp_path / "absent.sp"], tmp_path)


def test_a_continuation_with_nothing_before_it_fails():
    with pytest.raises(netlist.NetlistError, match="continuation"):
        netlist.lines("+ n=3\nx1 a b c\n")
