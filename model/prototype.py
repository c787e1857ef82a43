# ==============================================================================
# prototype.py  Ideal test-mode prototype of cbpf
# ==============================================================================

import numpy as np

# ------------------------------------------------------------------------------
# Chebyshev lowpass
# ------------------------------------------------------------------------------
ORDER          = 3
RIPPLE_FACTOR  = 0.4        # 0.645 dB
RIPPLE_EDGE_HZ = 0.6e6

_spread = np.arcsinh(1 / RIPPLE_FACTOR) / ORDER
_angle  = np.pi / (2 * ORDER)

# Normalised poles, one complex pair and one real
PAIR_POLE = complex(-np.sinh(_spread) * np.sin(_angle), np.cosh(_spread) * np.cos(_angle))
REAL_POLE = -np.sinh(_spread)

# Sections as built, a biquad then a real pole
BIQUAD_F0_HZ = RIPPLE_EDGE_HZ * abs(PAIR_POLE)
BIQUAD_Q     = abs(PAIR_POLE) / (-2 * PAIR_POLE.real)
POLE_HZ      = RIPPLE_EDGE_HZ * -REAL_POLE

# ------------------------------------------------------------------------------
# Tester
# ------------------------------------------------------------------------------
TEST_FREQUENCY_HZ = 0.684e6
THRESHOLD         = 0.757


def gain(frequency_hz, scale=1.0):
    """Magnitude of the prototype at unity DC gain with every Gm scaled by
    scale, which moves every pole with it: |H0(f / scale)|."""
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float) / np.asarray(scale, dtype=float)
    w0 = 2 * np.pi * BIQUAD_F0_HZ
    wp = 2 * np.pi * POLE_HZ

    biquad = w0**2 / (s**2 + s * w0 / BIQUAD_Q + w0**2)
    pole = wp / (s + wp)
    return np.abs(biquad * pole)


def tester_ratio(scale=1.0):
    """Amplitude at the test tone over the passband (DC) gain, as the tester
    reads it. flag is 1 when this exceeds THRESHOLD."""
    return gain(TEST_FREQUENCY_HZ, scale) / gain(0.0, scale)
