# ==============================================================================
# test_wireloads.py  Wire loads copied from the extraction
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import wireloads  # noqa: E402

CPOLE = """
.subckt cpole iip iin qip qin iop ion qop qon test pb nb vcn vcm vdd vss
xgm5i   iip  iin  iop  ion  vcm pb nb vcn vdd vss ota n=17    ; input
xsw3i   iop  ion  g3ip g3in vcm test vdd vss gfsw n=12 gf=49
.ends cpole
"""
BOXES = {"xgm5i": [10.0, 0.0, 50.0, 100.0], "xsw3i": [60.0, 0.0, 80.0, 100.0]}

# The sink and cascode of xgm5i's outp side meet on an unnamed net at x = 20.5.
EXTRACTED = """* cpole, extracted by Magic
.subckt cpole iip iin qip qin iop ion qop qon test pb nb vcn vcm vdd vss
X0 net_20_5_40_1 nb vss vss sg13_lv_nmos w=1u l=4u
X1 iop vcn net_20_5_40_1 vss sg13_lv_nmos w=6u l=2u
Cw0 iop ion 1.0e-15
Cw1 ion iop 2.0e-15
Cw2 xgm5i_sp iip 4.0e-15
Cw3 net_20_5_40_1 vss 8.0e-15
Cw4 xsw3i_xserp_onb g3ip 16.0e-15
Cw5 net_70_1_5_5 vss 32.0e-15
.ends cpole
"""


def merged(text=EXTRACTED):
    devices, wiring = wireloads.read_extraction(text)
    instances = wireloads.read_instances(CPOLE)
    return wireloads.loads(wiring, devices, instances, BOXES)


def test_every_capacitor_lands_on_its_schematic_nets_once():
    loads, floating = merged()
    assert loads == pytest.approx({("ion", "iop"): 3.0e-15, ("iip", "xgm5i.sp"): 4.0e-15,
                                   ("vss", "xgm5i.xp"): 8.0e-15, ("g3ip", "xsw3i.xserp.onb"): 16.0e-15})
    assert floating == pytest.approx(32.0e-15)


def test_role_follows_the_cascode_drain():
    swapped = EXTRACTED.replace("X1 iop vcn", "X1 ion vcn")
    loads, _ = merged(swapped)
    assert ("vss", "xgm5i.xn") in loads and ("vss", "xgm5i.xp") not in loads


def test_unnamed_net_outside_every_box_fails():
    moved = EXTRACTED.replace("net_20_5_40_1", "net_55_0_40_1")
    with pytest.raises(wireloads.WireError, match="0 instance boxes"):
        merged(moved)


@pytest.mark.parametrize("line", ["Cw9 iop ion", "Cw9 iop ion one", "Cw9 iop ion -1e-15", "Cw9 iop iop 1e-15"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(wireloads.WireError):
        merged(EXTRACTED.replace(".ends cpole", line + "\n.ends cpole"))


def test_no_wiring_fails():
    with pytest.raises(wireloads.WireError, match="no wiring"):
        wireloads.read_extraction("X0 a b c d sg13_lv_nmos w=1u l=1u\n")


def test_subcircuit_and_instance_agree_on_ports():
    loads, _ = merged()
    ports = wireloads.ports_of(loads, ["iip", "iop", "ion", "g3ip", "vss"])
    text = wireloads.subcircuit(loads, ports, "a test", empty=False)
    header = " ".join(line.lstrip("+") for line in text.split(".subckt", 1)[1].split("\n\n")[0].splitlines())
    assert header.split()[1:] == [port.replace(".", "_") for port in ports]
    assert text.count("cparasitic") == 4
    assert "cparasitic" not in wireloads.subcircuit(loads, ports, "a test", empty=True)
    block = wireloads.instance_block(f"a\n{wireloads.BEGIN}\nold\n{wireloads.END}\nb", ports)
    assert "xgm5i.sp" in block and "old" not in block


def test_missing_marker_fails():
    with pytest.raises(wireloads.WireError, match="no single block"):
        wireloads.instance_block("no markers here", ["iop"])
