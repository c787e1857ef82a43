# ==============================================================================
# test_gm_drift.py  Parsing and relative figures of the Gm drift sweep
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import gm_drift  # noqa: E402


def log(values, done=True, plots=None):
    lines = ["Circuit: * gm drift"]
    for number, ((temp, supply), value) in enumerate(values.items()):
        plot = (plots or {}).get((temp, supply), f"ac{number + 1}")
        lines.append(f"point {temp} {supply} {value} {plot}")
    if done:
        lines.append("done")
    return "\n".join(lines)


def grid(reference=2.5, cold=2.55, hot=2.45):
    values = {}
    for temp in gm_drift.TEMPS:
        for supply in gm_drift.SUPPLIES:
            values[(temp, supply)] = {-40: cold, 27: reference, 85: hot}[temp]
    return values


def test_known_answer():
    change = gm_drift.relative(gm_drift.parse(log(grid())))
    assert change[(-40.0, 1.08)] == pytest.approx(2.0)
    assert change[(85.0, 1.32)] == pytest.approx(-2.0)
    assert change[(27.0, 1.2)] == pytest.approx(0.0)


def test_sign_follows_the_point_not_the_order():
    change = gm_drift.relative(gm_drift.parse(log(grid(cold=2.45, hot=2.55))))
    assert change[(-40.0, 1.2)] < 0 < change[(85.0, 1.2)]


def test_gap_stays_a_gap():
    values = grid()
    values[(-40, 1.08)] = "nan"
    change = gm_drift.relative(gm_drift.parse(log(values)))
    assert change[(-40.0, 1.08)] is None


def test_failed_ac_is_a_gap():
    # ngspice leaves the op plot current when an AC run fails; its i(vop)
    # reads as a Gm near zero, which must not print as a drift of -99.9 %
    values = grid()
    values[(85, 1.08)] = 1e-6
    change = gm_drift.relative(gm_drift.parse(log(values, plots={(85, 1.08): "op3"})))
    assert change[(85.0, 1.08)] is None
    assert change[(85.0, 1.2)] == pytest.approx(-2.0)


def test_missing_point_fails():
    values = grid()
    del values[(85, 1.32)]
    with pytest.raises(gm_drift.DriftError):
        gm_drift.parse(log(values))


def test_garbled_point_fails():
    values = grid()
    values[(27, 1.08)] = "2.5e"
    with pytest.raises(gm_drift.DriftError):
        gm_drift.parse(log(values))


def test_unfinished_run_fails():
    with pytest.raises(gm_drift.DriftError):
        gm_drift.parse(log(grid(), done=False))


def test_no_reference_fails():
    values = grid()
    values[(27, 1.2)] = "nan"
    with pytest.raises(gm_drift.DriftError):
        gm_drift.relative(gm_drift.parse(log(values)))
