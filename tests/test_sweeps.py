# ==============================================================================
# test_sweeps.py  Readers and statistics of the model sweeps
# ==============================================================================

import math
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import sweeps  # noqa: E402

SPREAD = """spread: two unit OTAs
model: corner code 8 supply 120.1 uA, vcm 0.55 V
spread corner forward ac1 gm_a_us 2.4301 gm_b_us 2.4402 phase_a_deg -0.18 phase_b_deg -0.17 mim0a_ff 1166.2 mim0b_ff 1166.5
spread corner reverse ac2 gout_a_ns 4.51 gout_b_ns 4.62
spread trim forward ac3 gm_a_us 2.6101 gm_b_us 2.6203 phase_a_deg -0.20 phase_b_deg -0.19 mim0a_ff 1166.0 mim0b_ff 1166.4
spread trim reverse ac4 gout_a_ns 5.01 gout_b_ns 5.12
spread: done
"""


def test_spread_known_answer():
    found = sweeps.read_spread(SPREAD)
    assert found["corner"]["gm_b_us"] == 2.4402
    assert found["trim"]["gout_a_ns"] == 5.01
    assert set(found["corner"]) == {"gm_a_us", "gm_b_us", "phase_a_deg", "phase_b_deg", "mim0a_ff", "mim0b_ff",
                                    "gout_a_ns", "gout_b_ns"}


@pytest.mark.parametrize("text, message", [
    (SPREAD.replace("spread: done\n", ""), "before its end"),
    (SPREAD.replace("spread: done\n", "model: corner has no settled state (supply 3 uA, drift 1)\n"), "no settled state"),
    (SPREAD.replace("ac2", "op1"), "left plot op1"),
    (SPREAD.replace("gm_b_us 2.4402", "gm_b_us nan"), "not finite"),
    (SPREAD.replace("gout_b_ns 4.62", "gout_b_ns"), "unreadable"),
    (SPREAD.replace("gm_a_us 2.4301", "gm_a_us 2,4"), "not a number"),
])
def test_garbled_spreads_fail(text, message):
    with pytest.raises(sweeps.SweepError, match=message):
        sweeps.read_spread(text)


def test_spreads_of_a_pair():
    samples = [{"corner_gm_a_us": a, "corner_gm_b_us": b, "corner_gout_a_ns": 5.0, "corner_gout_b_ns": 5.0,
                "corner_phase_a_deg": 0.0, "corner_phase_b_deg": 0.0, "corner_mim0a_ff": 1000.0, "corner_mim0b_ff": 1000.0,
                "trim_gm_a_us": a, "trim_gm_b_us": b}
               for a, b in ((1.01, 0.99), (0.99, 1.01), (1.02, 1.0), (1.0, 1.02))]
    found = sweeps.spreads(samples, {"corner": 1.0, "trim": 1.0})
    differences = [0.02, -0.02, 0.02 / 1.01, -0.02 / 1.01]
    mean = sum(differences) / 4
    sigma = math.sqrt(sum((value - mean) ** 2 for value in differences) / 3) / math.sqrt(2)
    assert found["gm"] == pytest.approx(sigma)
    assert found["gout"] == 0 and found["mim"] == {0: 0}
    assert found["common"][2] == pytest.approx((0.01, 0.01))


def test_a_sample_without_trim_readings_fails():
    with pytest.raises(sweeps.SweepError, match="trim"):
        sweeps.sample_set({"corner_gm_a_us": 1.0}, "trim")


def test_figures_of_a_run_must_be_printed_once():
    lines = sweeps.printed("model_code = 8\nirr_db = 34.48\nirr_db = 34.49\nfc_mhz = nan\n")
    assert sweeps.figure(lines, "model_code", "tt") == 8
    for name in ("irr_db", "fc_mhz", "ripple_db"):
        with pytest.raises(sweeps.SweepError):
            sweeps.figure(lines, name, "tt")


def test_code_steps():
    rows = [{"fc_mhz": value} for value in (1.0, 1.04, 1.0816)]
    largest, rising = sweeps.steps(rows)
    assert largest == pytest.approx(4.0) and rising
    assert not sweeps.steps([{"fc_mhz": 1.0}, {"fc_mhz": 0.99}])[1]
    # a code whose upper edge lies beyond the sweep has no fc and no step
    assert sweeps.steps(rows + [{"fc_mhz": math.nan}]) == (largest, True)


def test_configuration_follows_the_locked_corners():
    table = tomllib.loads(sweeps.config_text())
    names = [corner["name"] for corner in table["corner"]]
    assert names[:2] == ["ss_cold", "ss_hot"]
    assert "ss_cwcs_rwcs" in names and "ff_cbcs_rwcs" in names and len(names) == 2 + 12
    locked = {corner["name"]: corner for corner in tomllib.loads((ROOT / "signoff/cbpf.limits.toml").read_text())["corner"]}
    assert table["corner"][0] == locked["ss_cold"]
    assert [bench["name"] for bench in table["bench"]] == ["model", "spread"]
