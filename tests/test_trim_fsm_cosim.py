# =============================================================================
# test_trim_fsm_cosim.py   trim_fsm in Icarus and in ngspice d_cosim
# =============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DECK = CASES / "trim_fsm_cosim.sp"
TESTBENCH = CASES / "trim_fsm_tb.sv"
RTL = ROOT / "rtl" / "trim_fsm.sv"
VVP = ROOT / "build" / "rtl" / "trim_fsm.vvp"

# ivlng can deadlock instead of exiting when it cannot open the .vvp file
NGSPICE_TIMEOUT = 60
FIGURES = ("normal_code", "search_test", "code", "done", "range_error", "busy")


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def rtl_image():
    build = subprocess.run(["make", "-f", "rtl/rules.mk", "rtl"], cwd=ROOT,
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    assert VVP.is_file(), f"{VVP} was not built"
    return VVP


def run_deck(run_folder, target):
    text, count = re.subn(r"^\.param target\s*=.*$",
                          f".param target   = {target}",
                          DECK.read_text(), flags=re.MULTILINE)
    assert count == 1, "target parameter not found in the deck"

    deck = run_folder / DECK.name
    deck.write_text(text)
    (run_folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, ROOT=str(ROOT),
                       SPICE_USERINIT_DIR=str(run_folder))

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_folder,
                            env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True,
                            timeout=NGSPICE_TIMEOUT)
    log = result.stdout + result.stderr
    (run_folder / "ngspice.log").write_text(log)

    assert result.returncode == 0, log[-4000:]
    for symptom in ("Unable to open", "mismatched XSPICE/co-simulator",
                    "Error"):
        assert symptom not in log, log[-4000:]

    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", log, re.MULTILINE):
        if name in FIGURES:
            figures[name] = int(float(value))
    assert set(figures) == set(FIGURES), log[-4000:]
    return figures


# -----------------------------------------------------------------------------
# Co-simulation
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("target, code, range_error", [
    (5, 5, 0),
    (9, 9, 0),
    (0, 0, 1),
    (15, 15, 1),
])
def test_cosim_search(rtl_image, tmp_path, target, code, range_error):
    figures = run_deck(tmp_path, target)

    assert figures["normal_code"] == 8
    assert figures["search_test"] == 1
    assert figures["code"] == code
    assert figures["done"] == 1
    assert figures["range_error"] == range_error
    assert figures["busy"] == 0


# -----------------------------------------------------------------------------
# Icarus testbench
# -----------------------------------------------------------------------------

def test_icarus_bench(tmp_path):
    image = tmp_path / "trim_fsm_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "trim_fsm_tb",
                            "-o", str(image), str(RTL), str(TESTBENCH)],
                           cwd=ROOT, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr

    result = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path,
                            stdin=subprocess.DEVNULL, capture_output=True,
                            text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert re.search(r"trim_fsm_tb: \d+ checks, 0 failures", log), log
