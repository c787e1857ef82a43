# ==============================================================================
# test_crossings.py  Figures and failures read from the crossing runs
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import crossings  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VERDICT = "code=8, irr_db=34.471, fc_mhz=1.0232, ripple_db=0.91564"


def case(name):
    return (CASES / f"crossings_{name}.log").read_text()


def records(**logs):
    """A record for every run of every crossing, each from the ok ac log
    unless named, as 'label_bench'."""
    found = {}
    for crossing in crossings.CROSSINGS:
        for bench in crossings.BENCHES:
            name = crossings.run_name(crossing, bench)
            text = logs.get(name, case("ac_ok") if bench == "ac" else "")
            found[name] = {"crossing": crossing.label, "bench": bench, "code": None,
                           "command": f"signoff sim signoff/cbpf.toml {bench} --corner tt",
                           "exit": 0, "cpu_s": 1.0, "wall_s": 1.0, "date": "2026-12-24",
                           "view": "schematic", "verdict": "", "log": text}
    return found


# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------
def test_known_answer():
    result = crossings.read("ac", case("ac_ok"), VERDICT)
    assert result.status == "ok"
    assert result.figures == {"code": 8, "irr_db": 34.4705, "fc_mhz": 1.02322, "ripple_db": 0.915636}


def test_missing_figure_fails():
    result = crossings.read("ac", case("ac_missing"), VERDICT)
    assert result.status == "faulty"
    assert "no fc_mhz" in result.reason
    assert "fc_mhz" not in result.figures


def test_garbled_figure_fails():
    result = crossings.read("ac", case("ac_garbled"), VERDICT)
    assert result.status == "faulty"
    assert "fc_mhz" in result.reason
    assert "fc_mhz" not in result.figures


@pytest.mark.parametrize("text", ["nan", "inf", "", "34.47 dB", "-"])
def test_figure_that_is_no_number_fails(text):
    log = case("ac_ok").replace("irr_db = 34.4705", f"irr_db = {text}")
    result = crossings.read("ac", log, VERDICT)
    assert result.status == "faulty"
    assert "irr_db" not in result.figures


def test_figure_printed_twice_with_two_values_fails():
    log = case("ac_ok") + "irr_db = 12.0\n"
    assert crossings.read("ac", log, VERDICT).status == "faulty"


def test_stopped_run_is_a_failure_with_its_reason():
    result = crossings.read("ac", case("ac_stopped"), "no line 'name = number' was printed")
    assert result.status == "stopped"
    assert result.figures == {}
    assert "no settled state after the power-up at the corner" in result.reason


def test_stopped_startup_keeps_no_partial_figure():
    result = crossings.read("startup", case("startup_stopped"))
    assert result.status == "stopped"
    assert result.figures == {}
    assert result.reason.startswith("startup case fast: did not settle")


def test_stopped_stability_gives_the_deck_and_post_messages():
    result = crossings.read("stability", case("stability_stopped"))
    assert result.status == "stopped"
    assert "operating point moved" in result.reason
    assert "loopgain.py" in result.reason


def test_run_voided_by_signoff_gives_no_figures():
    result = crossings.read("ac", case("ac_ok"), "ngspice: Error: measure fc failed")
    assert result.status == "stopped"
    assert result.figures == {}
    assert "ngspice" in result.reason


# ------------------------------------------------------------------------------
# Limits and the page
# ------------------------------------------------------------------------------
def test_limits_of_the_sign_off_rows():
    rows = crossings.limits()
    assert crossings.limit_text(rows["ac.irr_db"]) == "at least 30, stretch 33"
    assert crossings.limit_text(rows["ac.fc_mhz"]) == "0.95 to 1.05"
    assert crossings.limit_text(rows["startup.settle_us"]) == "at most 20"


def test_stopped_run_is_never_shown_as_zero():
    text, results, sentences, _ = crossings.page(records(**{"1_ac": case("ac_stopped")}))
    row = next(line for line in text.splitlines() if line.startswith("Image rejection"))
    cells = row.split()
    assert cells[cells.index("33") + 1] == "stopped"
    assert results["1_ac"].figures == {}
    assert any("crossing 1 " in sentence and "no settled state" in sentence for sentence in sentences)


def test_failed_limit_is_bold_and_named():
    low = case("ac_ok").replace("irr_db = 34.4705", "irr_db = 28.1")
    text, _, sentences, _ = crossings.page(records(**{"2_ac": low}))
    assert "**28.1**" in text
    assert any("image_rejection fails with 28.1 dB" in sentence for sentence in sentences)
