# ==============================================================================
# test_flow.py  Routing and slack figures read from the flow's reports
# ==============================================================================

import shutil
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return CASES / f"flow_{name}.rpt"


def work_tree(root, drc="drc_clean", slack="slack_met"):
    """A run folder as the flow leaves it, with the named reports."""
    reports = root / flow.REPORTS
    results = root / flow.RESULTS
    reports.mkdir(parents=True)
    results.mkdir(parents=True)
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        (results / name).write_text("")
    if drc:
        shutil.copy(case(drc), reports / "5_route_drc.rpt")
    if slack:
        shutil.copy(case(slack), reports / "7_slack.rpt")
    return root


# ------------------------------------------------------------------------------
# Slack tables
# ------------------------------------------------------------------------------

def test_slack_known_answer():
    assert flow.worst_slacks(case("slack_met")) == {
        ("slow", "setup"): 18.0675, ("slow", "hold"): 0.3192,
        ("fast", "setup"): 19.1019, ("fast", "hold"): 0.1027}


def test_negative_slack_is_kept():
    assert flow.worst_slacks(case("slack_violated")) == {
        ("slow", "setup"): -1.25, ("slow", "hold"): 0.04,
        ("fast", "setup"): 3.75, ("fast", "hold"): -0.031}


@pytest.mark.parametrize("name, message", [
    ("slack_no_paths", "not a slack line"),
    ("slack_cut", "no setup path at the fast corner"),
])
def test_incomplete_slack_report_fails(name, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.worst_slacks(case(name))


@pytest.mark.parametrize("value", ["INF", "nan", "-", "1.2.3", "1e99"])
def test_slack_that_is_no_number_fails(tmp_path, value):
    path = tmp_path / "7_slack.rpt"
    path.write_text(case("slack_met").read_text().replace("0.1027", value))
    with pytest.raises(flow.FlowError, match="slack"):
        flow.worst_slacks(path)


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="7_slack.rpt"):
        flow.worst_slacks(tmp_path / "7_slack.rpt")


# ------------------------------------------------------------------------------
# Router markers
# ------------------------------------------------------------------------------

def test_drc_known_answers():
    assert flow.drc_violations(case("drc_clean")) == 0
    assert flow.drc_violations(case("drc_markers")) == 3


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError, match="not a marker line"):
        flow.drc_violations(case("drc_garbled"))


def test_marker_without_place_fails(tmp_path):
    path = tmp_path / "5_route_drc.rpt"
    path.write_text("violation type: Short\nviolation type: Short\n")
    with pytest.raises(flow.FlowError, match="no srcs or bbox"):
        flow.drc_violations(path)


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="5_route_drc.rpt"):
        flow.drc_violations(tmp_path / "5_route_drc.rpt")


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def stand_in_flow(monkeypatch, tmp_path, recipe):
    (tmp_path / "Makefile").write_text(f"finish:\n\t{recipe}\n")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    return tmp_path / "flow.log"


def test_failed_step_fails(monkeypatch, tmp_path):
    log = stand_in_flow(monkeypatch, tmp_path, "exit 2")
    with pytest.raises(flow.FlowError, match="exited with 2"):
        flow.make(tmp_path, log, ["finish"], time.monotonic() + 30)


def test_step_past_its_time_fails(monkeypatch, tmp_path):
    log = stand_in_flow(monkeypatch, tmp_path, "sleep 30")
    start = time.monotonic()
    with pytest.raises(flow.FlowError, match="timed out"):
        flow.make(tmp_path, log, ["finish"], start)
    assert time.monotonic() - start < 10


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------

def fake_make(**reports):
    """A make that leaves the named reports in the run folder."""
    def make(work, log, targets, deadline):
        if not (work / flow.REPORTS).exists():
            work_tree(work, **reports)
    return make


def run_bench(monkeypatch, capsys, tmp_path, make):
    monkeypatch.setattr(flow, "make", make)
    monkeypatch.setattr(sys, "argv", ["flow.py", "--out", str(tmp_path)])
    code = flow.main()
    return code, capsys.readouterr().out


def test_bench_prints_every_figure(monkeypatch, capsys, tmp_path):
    code, output = run_bench(monkeypatch, capsys, tmp_path, fake_make(drc="drc_markers"))
    assert code == 0
    assert output.splitlines() == [
        "drc_violations = 3",
        "setup_slack_slow_ns = 18.0675",
        "hold_slack_slow_ns = 0.3192",
        "setup_slack_fast_ns = 19.1019",
        "hold_slack_fast_ns = 0.1027"]


def test_crashed_step_prints_no_figure(monkeypatch, capsys, tmp_path):
    def crash(work, log, targets, deadline):
        raise flow.FlowError("make finish exited with 2")
    code, output = run_bench(monkeypatch, capsys, tmp_path, crash)
    assert code != 0
    assert output == ""


def test_missing_report_prints_no_figure(monkeypatch, capsys, tmp_path):
    code, output = run_bench(monkeypatch, capsys, tmp_path, fake_make(slack=None))
    assert code != 0
    assert output == ""
