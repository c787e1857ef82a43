# ==============================================================================
# test_prototype.py  Response of the ideal test-mode prototype
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import prototype  # noqa: E402


def crossing(function, level, low, high):
    """Argument between low and high where an increasing or decreasing
    function passes level, by bisection."""
    rising = function(high) > function(low)
    for _ in range(60):
        middle = (low + high) / 2
        if (function(middle) > level) == rising:
            high = middle
        else:
            low = middle
    return (low + high) / 2


# ------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------

def test_sections():
    assert prototype.BIQUAD_F0_HZ == pytest.approx(0.6245e6, rel=5e-4)
    assert prototype.BIQUAD_Q == pytest.approx(1.803, rel=5e-4)
    assert prototype.POLE_HZ == pytest.approx(0.3463e6, rel=5e-4)


# ------------------------------------------------------------------------------
# Response
# ------------------------------------------------------------------------------

def test_unity_dc_gain():
    assert prototype.gain(0.0) == pytest.approx(1.0, abs=1e-12)
    assert prototype.gain(0.0, scale=0.8) == pytest.approx(1.0, abs=1e-12)


def test_ripple_edge_at_ripple_floor():
    floor = 1 / np.sqrt(1 + prototype.RIPPLE_FACTOR**2)
    assert prototype.gain(0.6e6) == pytest.approx(floor, rel=1e-6)
    assert 20 * np.log10(floor) == pytest.approx(-0.645, abs=0.001)


def test_minus_3_db_point():
    edge = crossing(prototype.gain, 1 / np.sqrt(2), 0.6e6, 0.8e6)
    assert edge == pytest.approx(0.6838e6, rel=1e-3)


def test_scale_moves_every_pole():
    frequencies = np.array([0.1e6, 0.5e6, 0.684e6, 2e6])
    assert np.allclose(prototype.gain(1.2 * frequencies, scale=1.2), prototype.gain(frequencies))
    assert prototype.gain(0.684e6, scale=1.1) > prototype.gain(0.684e6)


# ------------------------------------------------------------------------------
# Tester
# ------------------------------------------------------------------------------

def test_threshold_crossing():
    assert prototype.tester_ratio(1.0265) == pytest.approx(prototype.THRESHOLD, abs=0.003)
    scale = crossing(prototype.tester_ratio, prototype.THRESHOLD, 0.9, 1.1)
    assert scale == pytest.approx(1.0265, rel=2e-3)


def test_ratio_rises_with_scale():
    ratios = prototype.tester_ratio(np.geomspace(0.6, 1.1, 200))
    assert np.all(np.diff(ratios) > 0)
    assert prototype.tester_ratio(1.0) == pytest.approx(1 / np.sqrt(2), abs=0.001)


def test_flag_changes_once():
    # Beyond a scale of about 1.14 the tone falls inside the ripple band and
    # the ratio dips again, but never below the ripple floor.
    scales = np.geomspace(0.5, 2.0, 2000)
    flags = prototype.tester_ratio(scales) > prototype.THRESHOLD
    assert np.count_nonzero(np.diff(flags.astype(int))) == 1
    assert not flags[0] and flags[-1]
