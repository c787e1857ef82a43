# ==============================================================================
# test_model_bench.py  Records, decks and trim steps of the model bench
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model as bench  # noqa: E402

# records of a size-10 OTA at ff_cold, trim conditions, as the deck writes them
PASSIVE = ("passive trim ac36 mim0 1.05758E-12 mim1 5.00019E-12 wire 9E-13 switch0n 6.63357E-14 "
           "switch0t 4.08186E-13 switch1n 6.63357E-14 switch1t 6.23171E-13")
TRIM_8 = ("unit trim 8 forward ac34 y21r 3.04052E-05 y21i -1.47046E-07 y11r -2.26451E-09 y11i 6.93397E-07\n"
          "unit trim 8 reverse ac35 y22r 5.67032E-08 y22i 3.42273E-07 y12r -1.36428E-10 y12i 1.16942E-07")
NOISE_8 = "unit trim 8 noise noise1 onoise 1.2E-12"
STATE = """model: unit OTA on the real bias
v_sup   vsup  0     dc 1.2
v_ct3   c_t3  0     dc 1
v_ct2   c_t2  0     dc 0
v_ct1   c_t1  0     dc 0
v_ct0   c_t0  0     dc 0
.nodeset v(vcm) = 0.6
.end
"""


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def test_records_known_answer():
    records = bench.read_records("\n".join([PASSIVE, TRIM_8, NOISE_8]))
    record = records["unit"]["trim"][8]
    assert record["y21"] == complex(3.04052e-5, -1.47046e-7)
    assert record["y12"] == complex(-1.36428e-10, 1.16942e-7)
    assert records["passive"]["trim"]["switch1t"] == 6.23171e-13
    unit = bench.unit_ota(record)
    omega = 2 * math.pi * 1e6
    assert unit.gm == pytest.approx(complex(3.04052e-6, -1.47046e-8))
    assert unit.gout == pytest.approx(5.67032e-9)
    assert unit.cin == pytest.approx(6.93397e-7 / omega / 10)
    assert unit.cout == pytest.approx(3.42273e-7 / omega / 10)
    # Gm*Rout of the unit as the ota bench reads it
    assert 20 * math.log10(abs(record["y21"]) / record["y22"].real) == pytest.approx(54.6, abs=0.1)
    assert unit.noise == pytest.approx(1.2e-12 / abs(record["y21"]) * math.sqrt(10))


@pytest.mark.parametrize("text, message", [
    ("unit trim 8 forward op1 y21r 1 y21i 0 y11r 0 y11i 0", "left plot op1"),
    ("unit trim 8 forward ac1 y21r 1 y21i 0 y11r 0", "holds"),
    ("unit trim 8 forward ac1 y21r nan y21i 0 y11r 0 y11i 0", "not finite"),
    ("unit trim 8 forward ac1 y21r 1,2 y21i 0 y11r 0 y11i 0", "not a number"),
    ("unit trim 8 forward ac1 y21r 1 y21i", "unreadable"),
    ("trim: settled", "unreadable"),
])
def test_garbled_records_fail(text, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_records(text)


def test_a_unit_without_its_reverse_reading_fails():
    record = bench.read_records(TRIM_8.splitlines()[0])["unit"]["trim"][8]
    with pytest.raises(bench.BenchError, match="no onoise, y12, y22"):
        bench.unit_ota(record)


def test_a_unit_with_negative_output_conductance_fails():
    text = TRIM_8.replace("y22r 5.67032E-08", "y22r -5.67032E-08")
    with pytest.raises(bench.BenchError, match="output conductance"):
        bench.unit_ota(bench.read_records(text)["unit"]["trim"][8], noise=False)


# ------------------------------------------------------------------------------
# Trim steps
# ------------------------------------------------------------------------------

def header(tmp_path, monkeypatch):
    path = tmp_path / "header.spice"
    path.write_text(f'.include "{ROOT}/cells/cpole_wires.sp"\n')
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(f".subckt {name} a b\n.ends {name}\n" for name in ("inv", "tgate", "ota", "bias", "tbuf")))
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    return path


def test_next_trial_clears_a_fast_bit(tmp_path, monkeypatch):
    header(tmp_path, monkeypatch)
    (tmp_path / "records.txt").write_text("\n".join([PASSIVE, TRIM_8]) + "\n")
    (tmp_path / "state.sp").write_text(STATE)
    bench.next_trial("trim", tmp_path / "records.txt", tmp_path / "state.sp", tmp_path / "next.sp")
    text = (tmp_path / "next.sp").read_text()
    assert "v_ct3   c_t3  0     dc 0" in text and "v_ct2   c_t2  0     dc 1" in text
    assert ".nodeset v(vcm) = 0.6" in text


def test_next_trial_without_readings_writes_nothing(tmp_path, monkeypatch):
    header(tmp_path, monkeypatch)
    (tmp_path / "records.txt").write_text(TRIM_8 + "\n")
    (tmp_path / "state.sp").write_text(STATE)
    (tmp_path / "next.sp").write_text("old")
    with pytest.raises(bench.BenchError, match="no capacitor readings"):
        bench.next_trial("trim", tmp_path / "records.txt", tmp_path / "state.sp", tmp_path / "next.sp")
    assert not (tmp_path / "next.sp").exists()


def test_next_trial_needs_the_trim_pins(tmp_path, monkeypatch):
    header(tmp_path, monkeypatch)
    (tmp_path / "records.txt").write_text("\n".join([PASSIVE, TRIM_8]) + "\n")
    (tmp_path / "state.sp").write_text(STATE.replace("v_ct1", "v_cx1"))
    with pytest.raises(bench.BenchError, match="3 of the four"):
        bench.next_trial("trim", tmp_path / "records.txt", tmp_path / "state.sp", tmp_path / "next.sp")


# ------------------------------------------------------------------------------
# The ac run
# ------------------------------------------------------------------------------

def test_ac_deck_holds_the_code_and_leaves_library_cells_out(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt inv a y vdd vss\n.ends inv\n.subckt ota a b\n.ends ota\n")
    text = bench.ac_deck("/run/header.spice", cells, 13)
    assert text.splitlines()[0].startswith("ac:")
    assert text.splitlines()[1:3] == [".include /run/header.spice", f".include {cells}"]
    assert ".param trim_force=13" in text and "trim_force=-1" not in text
    assert ".include cells/inv.sp" not in text and f".include {ROOT}/cells/inv.sp" not in text
    assert f".include {ROOT}/cells/bias.sp" in text and f".include {ROOT}/cells/cbiquad.sp" in text
    assert "$ROOT" not in text and "v_bip   d_ip  s_ip  0" in text


def test_ac_deck_without_the_force_line_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/ac.sp").write_text("ac: title\n.param other=1\n.end\n")
    (tmp_path / "cells.spice").write_text("")
    with pytest.raises(bench.BenchError, match="0 lines"):
        bench.ac_deck("h", tmp_path / "cells.spice", 3, root=tmp_path)


def test_ac_figures_known_answer():
    text = "trim: settled\ncode = 13\nirr_db = 34.2819\nfc_mhz = 1.01632\nripple_db = 0.92218\n"
    assert bench.read_ac(text) == {"code": 13, "irr_db": 34.2819, "fc_mhz": 1.01632, "ripple_db": 0.92218}


@pytest.mark.parametrize("text", [
    "code = 13\nfc_mhz = 1.01\nripple_db = 0.9\n",
    "code = 13\nirr_db = 34.2\nirr_db = 34.3\nfc_mhz = 1.01\nripple_db = 0.9\n",
    "code = 13\nirr_db = nan\nfc_mhz = 1.01\nripple_db = 0.9\n",
    "code = 13\nirr_db = 34,2\nfc_mhz = 1.01\nripple_db = 0.9\n",
])
def test_missing_or_garbled_ac_figures_fail(text):
    with pytest.raises(bench.BenchError):
        bench.read_ac(text)
