# ==============================================================================
# test_logic_bench.py  Flag table, logs and runs of the logic bench
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return CASES / f"{name}.log"


# ------------------------------------------------------------------------------
# Flag table
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("scale, code", [(0.8, 13), (1.0, 8), (1.2, 4)])
def test_best_code_known_answers(scale, code):
    flags = logic.flags_at(scale)
    assert logic.best_code(flags) == code
    assert not flags[:code + 1].any() and flags[code + 1:].all()


def test_best_code_at_the_ends():
    assert logic.best_code(np.zeros(16, dtype=bool)) == 15
    assert logic.best_code(np.ones(16, dtype=bool)) == 0
    assert logic.best_code(np.array([False] * 3 + [True] * 13)) == 2


def test_table_covers_the_range_and_beyond():
    rows = logic.flag_table()
    assert {best for _, _, best, _ in rows} == set(range(16))
    assert [at_end for _, _, best, at_end in rows] == [best in (0, 15) for _, _, best, _ in rows]

    # one code past each end still reads the same flag
    slowest, fastest = min(logic.PROCESS_SCALES), max(logic.PROCESS_SCALES)
    assert not logic.flags_at(slowest * logic.CODE_STEP).any()
    assert logic.flags_at(fastest / logic.CODE_STEP).all()


def test_written_table(tmp_path):
    path = tmp_path / "flag_table.txt"
    logic.write_table(path, logic.flag_table([1.0, 0.7]))
    assert path.read_text().splitlines() == [
        "1.000000 1111111000000000  8 0",
        "0.700000 0000000000000000 15 1"]


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def test_search_log_known_answers():
    assert logic.search_failures(case("logic_tb_pass")) == (0, [])
    failures, misses = logic.search_failures(case("logic_tb_misses"))
    assert failures == 3
    assert [line.split()[1] for line in misses] == ["flag_at_strobe_edge"] * 2 + ["strobe_glitch"]


@pytest.mark.parametrize("name, message", [
    ("logic_tb_cut", "no closing line"),
    ("logic_tb_garbled", "not a bench line"),
])
def test_broken_search_log_fails(name, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.search_failures(case(name))


@pytest.mark.parametrize("old, new, message", [
    ("strobe_glitch: 104 checks, 1 failures", "strobe_glitch: 104 checks, 0 failures", "FAIL lines"),
    ("logic_tb: 1551 checks, 3 failures", "logic_tb: 1551 checks, 2 failures", "add up"),
    ("case late_flag: 448 checks, 0 failures\n", "", "cases"),
])
def test_search_log_that_does_not_add_up_fails(tmp_path, old, new, message):
    path = tmp_path / "logic_tb.log"
    path.write_text(case("logic_tb_misses").read_text().replace(old, new))
    with pytest.raises(logic.LogicError, match=message):
        logic.search_failures(path)


def test_reset_log_known_answers():
    assert logic.unknown_outputs(case("logic_reset_pass")) == 0
    assert logic.unknown_outputs(case("logic_reset_unknown")) == 3


def test_garbled_reset_log_fails():
    with pytest.raises(logic.LogicError, match="not a reset test line"):
        logic.unknown_outputs(case("logic_reset_garbled"))


def test_missing_logs_fail(tmp_path):
    with pytest.raises(logic.LogicError, match="logic_tb.log"):
        logic.search_failures(tmp_path / "logic_tb.log")
    with pytest.raises(logic.LogicError, match="logic_reset_tb.log"):
        logic.unknown_outputs(tmp_path / "logic_reset_tb.log")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_bench(monkeypatch, capsys, folder):
    monkeypatch.setattr(sys, "argv", ["logic.py", "--out", str(folder)])
    code = logic.main()
    return code, capsys.readouterr().out


def test_missing_tool_prints_no_figure(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    code, output = run_bench(monkeypatch, capsys, tmp_path)
    assert code != 0
    assert output == ""


def test_crash_and_time_out_fail(tmp_path):
    with pytest.raises(logic.LogicError, match="exited with 3"):
        logic.run(["sh", "-c", "exit 3"], tmp_path, tmp_path / "crash.log")
    with pytest.raises(logic.LogicError, match="timed out"):
        logic.run(["sleep", "10"], tmp_path, tmp_path / "sleep.log", timeout=0.5)


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(logic.LogicError, match="iverilog exited"):
        logic.compile_bench(broken, "broken_tb", tmp_path)


def test_bench_without_table_fails(tmp_path):
    image = logic.compile_bench(logic.SEARCH_BENCH, "logic_tb", tmp_path)
    with pytest.raises(logic.LogicError, match="vvp exited"):
        logic.simulate(image, tmp_path)


def test_bench_prints_both_figures(monkeypatch, capsys, tmp_path):
    code, output = run_bench(monkeypatch, capsys, tmp_path)
    assert code == 0
    assert output.splitlines() == ["failures = 0", "unknown_outputs = 0"]
