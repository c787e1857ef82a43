# ==============================================================================
# test_model.py  Known answers for the linear filter model
# ==============================================================================

import dataclasses
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import cbpf_model  # noqa: E402

# ------------------------------------------------------------------------------
# Ideal prototype
# ------------------------------------------------------------------------------
# Third-order Chebyshev lowpass of the plan, shifted to +1.0 MHz: biquad at
# 0.6245 MHz with Q 1.803, real pole at 0.3463 MHz.
UNIT_GM = 1e-6
NODE_C = 10e-12
F0, Q, FP, SHIFT = 0.6245e6, 1.803, 0.3463e6, 1.0e6
SIGNS = {"gm1": 1, "gm2": -1, "gm4": -1, "gm3": 1, "gm5": 1, "gm6": -1}


def omega(frequency):
    return 2 * math.pi * frequency


def prototype(sizes=None, signs=None, capacitance=None):
    """Ideal filter: unit Gm of UNIT_GM, sizes as real numbers, one floating
    capacitor across each node."""
    size = {"gm1": omega(F0), "gm2": omega(F0) / Q, "gm3": omega(F0), "gm4": omega(F0),
            "gm5": omega(FP), "gm6": omega(FP), "gf1": omega(SHIFT), "gf2": omega(SHIFT), "gf3": omega(SHIFT)}
    size = {role: value * NODE_C / UNIT_GM for role, value in size.items()}
    size.update(sizes or {})
    otas = []
    for role, source, target in cbpf_model.ROLES:
        for path, other in (("i", "q"), ("q", "i")):
            if source == "in":
                read = "in_" + path
            elif source.endswith("'"):
                read = other + source[0]
            else:
                read = path + source
            sign = SIGNS.get(role, -1 if path == "i" else 1)
            sign = (signs or {}).get(f"x{role}{path}", sign)
            otas.append(cbpf_model.Transconductor(f"x{role}{path}", role, size[role], read, path + target,
                                                  sign, role.startswith("gf")))
    caps = [cbpf_model.Capacitor(f"c{node}", "mim", (node, 1), (node, -1), (capacitance or {}).get(node, NODE_C))
            for node in cbpf_model.NODES]
    return cbpf_model.Filter(tuple(otas), tuple(caps))


IDEAL = cbpf_model.UnitOta(gm=UNIT_GM, gout=0.0, cin=0.0, cout=0.0, creverse=0.0, noise=10e-9)


def matches_plan(figures):
    """The plan's figures of the ideal prototype."""
    return (abs(figures["irr_db"] - 34.85) < 0.01 and abs(figures["fc_mhz"] - 1.0) < 1e-3
            and abs(figures["ripple_db"] - 0.645) < 0.002)


def test_ideal_prototype_gives_the_plan_figures():
    figures = cbpf_model.response(prototype(), IDEAL)
    assert figures["irr_db"] == pytest.approx(34.85, abs=0.01)
    assert figures["fc_mhz"] == pytest.approx(1.0, abs=1e-4)
    assert figures["ripple_db"] == pytest.approx(0.645, abs=0.002)
    assert matches_plan(figures)


def test_test_mode_is_the_lowpass_prototype():
    # -3 dB of the lowpass at 0.6838 MHz, so the tester reads 1/sqrt(2) at 0.684 MHz
    assert cbpf_model.test_ratio(prototype(), IDEAL) == pytest.approx(1 / math.sqrt(2), abs=0.002)


def test_image_sees_the_lowpass_two_megahertz_out():
    wanted = cbpf_model.outputs(prototype(), IDEAL, [1e6], cbpf_model.WANTED)["i3"][0]
    image = cbpf_model.outputs(prototype(), IDEAL, [1e6], cbpf_model.IMAGE)["i3"][0]
    s = 2j * math.pi * 2e6
    lowpass = 1 / ((s / omega(F0)) ** 2 + s / omega(F0) / Q + 1) / (1 + s / omega(FP))
    assert abs(image / wanted) == pytest.approx(abs(lowpass), rel=1e-6)


# ------------------------------------------------------------------------------
# Slips the figures must show
# ------------------------------------------------------------------------------

def test_a_doubled_capacitor_fails_the_known_answer():
    figures = cbpf_model.response(prototype(capacitance={"i2": 2 * NODE_C, "q2": 2 * NODE_C}), IDEAL)
    assert not matches_plan(figures)


def test_a_halved_damping_fails_the_known_answer():
    figures = cbpf_model.response(prototype(sizes={"gm2": omega(F0) / Q * NODE_C / UNIT_GM / 2}), IDEAL)
    assert not matches_plan(figures)


def test_a_swapped_cross_coupling_fails_the_known_answer():
    swapped = prototype(signs={"xgf3q": -1})
    assert cbpf_model.image_rejection_db(swapped, IDEAL) < 20
    with pytest.raises(cbpf_model.ModelError, match="-3 dB"):
        cbpf_model.response(swapped, IDEAL)


def test_the_image_of_a_mirrored_filter_is_the_wanted_sideband():
    mirrored = prototype(signs={f"x{role}{path}": (1 if path == "i" else -1)
                                for role in ("gf1", "gf2", "gf3") for path in "iq"})
    assert cbpf_model.image_rejection_db(mirrored, IDEAL) == pytest.approx(-34.85, abs=0.01)


# ------------------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------------------

def test_a_net_to_ground_adds_a_quarter_and_a_pair_capacitor_all():
    base = prototype()
    extra = (cbpf_model.Capacitor("cg_p", "wiring", ("i1", 1), None, 4e-15),
             cbpf_model.Capacitor("cg_n", "wiring", ("i1", -1), None, 4e-15),
             cbpf_model.Capacitor("cf", "wiring", ("i1", 1), ("i1", -1), 3e-15))
    loaded = dataclasses.replace(base, capacitors=base.capacitors + extra)
    table = cbpf_model.node_capacitance(loaded, IDEAL)
    assert table["i1"]["wiring"] == pytest.approx(2e-15 + 3e-15)


def test_capacitor_between_paths_couples_them():
    base = prototype()
    coupled = dataclasses.replace(base, capacitors=base.capacitors + (
        cbpf_model.Capacitor("cx", "wiring", ("i3", 1), ("q3", 1), 0.2e-12),))
    y, _ = cbpf_model.equations(coupled, IDEAL, 1e6, "normal")
    y0, _ = cbpf_model.equations(base, IDEAL, 1e6, "normal")
    i3, q3 = cbpf_model.NODES.index("i3"), cbpf_model.NODES.index("q3")
    assert y[i3, q3] - y0[i3, q3] == pytest.approx(-2j * math.pi * 1e6 * 0.05e-12)
    assert y[i3, i3] - y0[i3, i3] == pytest.approx(2j * math.pi * 1e6 * 0.05e-12)
    assert cbpf_model.response(coupled, IDEAL)["irr_db"] < cbpf_model.response(base, IDEAL)["irr_db"]


def test_output_conductance_lowers_the_dc_gain_in_test_mode():
    lossy = dataclasses.replace(IDEAL, gout=UNIT_GM / 300)
    gain = cbpf_model.outputs(prototype(), lossy, [1.0], (1.0, 0.0), mode="test")["i3"][0]
    assert 0.9 < abs(gain) < 0.99


def test_test_mode_opens_the_gf_inputs_only():
    unit = dataclasses.replace(IDEAL, cout=1e-15, cin=1e-15)
    normal, _ = cbpf_model.equations(prototype(), unit, 1e6, "normal")
    test, _ = cbpf_model.equations(prototype(), unit, 1e6, "test")
    i1, q1 = cbpf_model.NODES.index("i1"), cbpf_model.NODES.index("q1")
    assert normal[i1, q1] != 0 and test[i1, q1] == 0
    # the Gf output stays on its node, its input leaves the node it reads
    s = 2j * math.pi * 1e6
    size = omega(SHIFT) * NODE_C / UNIT_GM
    assert normal[i1, i1] - test[i1, i1] == pytest.approx(size * s * unit.cin)


# ------------------------------------------------------------------------------
# Trim search and noise
# ------------------------------------------------------------------------------

def test_trim_search_keeps_the_fastest_code_at_or_below_the_threshold():
    base = prototype()
    units = {code: dataclasses.replace(IDEAL, gm=UNIT_GM * 1.045 ** (code - 8) * 0.92) for code in range(16)}
    ratios = {code: cbpf_model.test_ratio(base, unit) for code, unit in units.items()}
    expected = max(code for code, ratio in ratios.items() if ratio <= cbpf_model.THRESHOLD)
    code, trials = cbpf_model.trim_search({code: (base, unit) for code, unit in units.items()})
    assert code == expected == 10
    assert list(trials) == [8, 12, 10, 11]


def test_trim_search_without_a_trial_code_fails():
    with pytest.raises(cbpf_model.ModelError, match="code 1000"):
        cbpf_model.trim_search({code: (prototype(), IDEAL) for code in range(8)})


def test_input_noise_follows_the_unit_noise():
    quiet = cbpf_model.input_noise_uvrms(prototype(), IDEAL)
    loud = cbpf_model.input_noise_uvrms(prototype(), dataclasses.replace(IDEAL, noise=20e-9))
    assert loud == pytest.approx(2 * quiet)
    assert 1 < quiet < 20


# ------------------------------------------------------------------------------
# Inputs that describe no filter
# ------------------------------------------------------------------------------

def test_a_missing_transconductor_fails():
    base = prototype()
    short = dataclasses.replace(base, transconductors=tuple(ota for ota in base.transconductors if ota.name != "xgm3q"))
    with pytest.raises(cbpf_model.ModelError, match="gm3 of path q"):
        cbpf_model.response(short, IDEAL)


def test_a_transconductor_on_an_unknown_node_fails():
    base = prototype()
    wrong = tuple(dataclasses.replace(ota, source="i4") if ota.name == "xgm3i" else ota for ota in base.transconductors)
    with pytest.raises(cbpf_model.ModelError, match="i4"):
        cbpf_model.response(dataclasses.replace(base, transconductors=wrong), IDEAL)


@pytest.mark.parametrize("change", [{"gm": float("nan")}, {"gm": 0.0}, {"gout": float("inf")}])
def test_a_garbled_unit_ota_fails(change):
    with pytest.raises(cbpf_model.ModelError):
        cbpf_model.response(prototype(), dataclasses.replace(IDEAL, **change))


def test_a_garbled_transconductor_error_fails():
    base = prototype()
    bad = tuple(dataclasses.replace(ota, gout_error=float("nan")) if ota.name == "xgm6i" else ota
                for ota in base.transconductors)
    with pytest.raises(cbpf_model.ModelError, match="xgm6i"):
        cbpf_model.response(dataclasses.replace(base, transconductors=bad), IDEAL)


def test_a_garbled_capacitor_fails():
    base = prototype()
    bad = base.capacitors + (cbpf_model.Capacitor("cbad", "wiring", ("i1", 2), None, 1e-15),)
    with pytest.raises(cbpf_model.ModelError, match="cbad"):
        cbpf_model.response(dataclasses.replace(base, capacitors=bad), IDEAL)
    negative = base.capacitors + (cbpf_model.Capacitor("cneg", "wiring", ("i1", 1), None, -1e-15),)
    with pytest.raises(cbpf_model.ModelError, match="cneg"):
        cbpf_model.response(dataclasses.replace(base, capacitors=negative), IDEAL)


def test_an_unknown_mode_fails():
    with pytest.raises(cbpf_model.ModelError, match="mode"):
        cbpf_model.outputs(prototype(), IDEAL, [1e6], (1, 0), mode="bypass")
