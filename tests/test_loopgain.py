# ==============================================================================
# test_loopgain.py  Known answers for the loop gains of the stability bench
# ==============================================================================

import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loopgain  # noqa: E402

# the deck's sweep: 10 points a decade from 100 Hz to 1 GHz
FREQUENCIES = [100 * 10 ** (k / 10) for k in range(71)]


def two_poles(gain, pole1, pole2, sign=1):
    """T(f) = sign * gain / ((1 + j f/pole1) (1 + j f/pole2))."""
    return lambda f: sign * gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))


def rhp_pole(gain, right, left):
    """T(f) = -gain / ((1 - j f/right) (1 + j f/left)): negative at DC, with
    one right-half-plane pole, as a node whose held rest is unstable."""
    return lambda f: -gain / ((1 - 1j * f / right) * (1 + 1j * f / left))


def crossing(loop, low=1e2, high=1e9):
    """Exact 0 dB frequency of a loop whose gain falls through 1 once."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def record(path, loop, frequencies=FREQUENCIES):
    """A wrdata record as the deck writes it: f, Z_closed, f, Z_held."""
    lines = []
    for f in frequencies:
        closed = 2e4 / (1 + 1j * f / 3e6)
        held = closed * (1 + loop(f))
        lines.append(f"{f:.10e} {closed.real:.12e} {closed.imag:.12e} {f:.10e} {held.real:.12e} {held.imag:.12e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def manifest(tmp_path, loops):
    """loops: (kind, name, code, loop function)."""
    lines = ["* loops of benches/stability.sp: kind name code file"]
    for kind, name, code, loop in loops:
        file = f"stability_{name}_{code}.txt"
        record(tmp_path / file, loop)
        lines.append(f"{kind} {name} {code} {file}")
    path = tmp_path / "stability.loops"
    path.write_text("\n".join(lines + ["done"]) + "\n")
    return path


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


BUFFER = ("buffer", "pad", "1000", two_poles(300, 2e4, 1.5e7))
SERVO = ("servo", "hold", "1000", two_poles(100, 2e3, 5e5))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_two_pole_loop_gives_its_margin(tmp_path):
    loop = two_poles(30, 1e5, 8e6)
    unity = crossing(loop)
    expected = 180 - math.degrees(math.atan(unity / 1e5) + math.atan(unity / 8e6))
    frequency, closed, held = loopgain.read_record(record(tmp_path / "r.txt", loop))
    result = loopgain.analyse(frequency, loopgain.return_ratio(closed, held))
    assert result["status"] == "ok"
    assert result["margin_deg"] == pytest.approx(expected, abs=0.5)
    assert result["fu_hz"] == pytest.approx(unity, rel=0.02)
    assert result["t0_db"] == pytest.approx(20 * math.log10(30), abs=0.01)


def test_loop_negative_at_dc_is_read_from_minus_180(tmp_path):
    loop = rhp_pole(4, 2e5, 5e6)
    unity = crossing(loop)
    expected = math.degrees(math.atan(unity / 2e5) - math.atan(unity / 5e6))
    frequency, closed, held = loopgain.read_record(record(tmp_path / "r.txt", loop))
    result = loopgain.analyse(frequency, loopgain.return_ratio(closed, held))
    assert result["t0_deg"] == pytest.approx(-180, abs=0.1)
    assert result["status"] == "ok"
    assert result["margin_deg"] == pytest.approx(expected, abs=0.5)
    assert "negative" in loopgain.describe("cmfb", "bi", "1111", result)


def test_phase_past_minus_180_gives_a_negative_margin(tmp_path):
    loop = lambda f: 1000 / ((1 + 1j * f / 1e4) * (1 + 1j * f / 2e5) * (1 + 1j * f / 4e5))
    unity = crossing(loop)
    expected = 180 - math.degrees(sum(math.atan(unity / pole) for pole in (1e4, 2e5, 4e5)))
    assert expected < 0
    frequency, closed, held = loopgain.read_record(record(tmp_path / "r.txt", loop))
    result = loopgain.analyse(frequency, loopgain.return_ratio(closed, held))
    assert result["margin_deg"] == pytest.approx(expected, abs=1.0)


def test_unwrapped_phase_starts_in_its_window():
    assert loopgain.unwrapped_phase_deg([complex(-1, 1e-9)]) == pytest.approx([-180], abs=1e-6)
    assert loopgain.unwrapped_phase_deg([complex(-1, -1e-9)]) == pytest.approx([-180], abs=1e-6)
    steps = [cmath.exp(1j * math.radians(-170 - 20 * k)) for k in range(4)]
    assert loopgain.unwrapped_phase_deg(steps) == pytest.approx([-170, -190, -210, -230])


# ------------------------------------------------------------------------------
# Loops that cannot be judged fail
# ------------------------------------------------------------------------------
def test_loop_below_0_db_is_not_held_and_fails(tmp_path, capsys):
    path = manifest(tmp_path, [("cmfb", "bi", "1111", two_poles(0.5, 1e5, 1e7)), BUFFER, SERVO])
    assert loopgain.main([str(path)]) == 0
    output = capsys.readouterr().out
    values = figures(output)
    assert values["cmfb_pm_deg_bi_1111"] == 0
    assert values["cmfb_pm_deg"] == 0
    assert values["cmfb_failed_loops"] == 1
    assert "cmfb_fu_mhz_bi_1111" not in values
    assert "stays below 0 dB" in output and "NOT HOLD" in output


def test_negative_loop_below_0_db_at_dc_fails(tmp_path):
    frequency, closed, held = loopgain.read_record(record(tmp_path / "r.txt", rhp_pole(0.8, 1e5, 1e7)))
    result = loopgain.analyse(frequency, loopgain.return_ratio(closed, held))
    assert result["status"] == "below"
    assert result["margin_deg"] == 0


def test_loop_above_0_db_at_the_last_point_fails(tmp_path):
    frequency, closed, held = loopgain.read_record(record(tmp_path / "r.txt", two_poles(1e8, 1e3, 1e12)))
    result = loopgain.analyse(frequency, loopgain.return_ratio(closed, held))
    assert result["status"] == "above"
    assert result["margin_deg"] == 0


# ------------------------------------------------------------------------------
# Worst of all loops, in either order
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin_in_either_order(tmp_path, capsys, order):
    good = ("cmfb", "oi", "1000", two_poles(30, 1e5, 3e7))
    poor = ("cmfb", "bi", "1111", two_poles(30, 1e5, 2e6))
    slow = ("servo", "hold", "0000", two_poles(100, 2e3, 5e5))
    fast = ("servo", "hold", "1111", two_poles(100, 2e3, 5e6))
    loops = [good, poor][::order] + [BUFFER] + [slow, fast][::order]
    assert loopgain.main([str(manifest(tmp_path, loops))]) == 0
    values = figures(capsys.readouterr().out)
    assert values["cmfb_pm_deg"] == pytest.approx(values["cmfb_pm_deg_bi_1111"])
    assert values["cmfb_pm_deg"] < values["cmfb_pm_deg_oi_1000"]
    assert values["cmfb_failed_loops"] == 0
    assert values["buffer_pm_deg"] == pytest.approx(values["buffer_pm_deg_pad_1000"])
    assert values["servo_pm_deg"] == pytest.approx(values["servo_pm_deg_hold_0000"])
    assert values["servo_pm_deg"] < values["servo_pm_deg_hold_1111"] - 10


# ------------------------------------------------------------------------------
# Missing or garbled input prints no figure
# ------------------------------------------------------------------------------
def run_fails(path, capsys):
    code = loopgain.main([str(path)])
    captured = capsys.readouterr()
    assert code != 0
    assert " = " not in captured.out
    return captured.err


def test_missing_manifest_fails(tmp_path, capsys):
    assert "cannot read" in run_fails(tmp_path / "none.loops", capsys)


def test_missing_record_fails(tmp_path, capsys):
    path = manifest(tmp_path, [("cmfb", "i1", "1000", two_poles(30, 1e5, 8e6)), BUFFER, SERVO])
    (tmp_path / "stability_i1_1000.txt").unlink()
    assert "cannot read" in run_fails(path, capsys)


@pytest.mark.parametrize("line, message", [
    ("1e6 1 2 1e6 3", "expected 6 numbers"),
    ("1e6 1 2 1e6 3 x", "could not convert"),
    ("1e6 1 nan 1e6 3 4", "not finite"),
    ("1e6 1 2 2e6 3 4", "frequency columns differ"),
])
def test_garbled_record_fails(tmp_path, capsys, line, message):
    path = manifest(tmp_path, [("cmfb", "i1", "1000", two_poles(30, 1e5, 8e6)), BUFFER, SERVO])
    record_path = tmp_path / "stability_i1_1000.txt"
    record_path.write_text(record_path.read_text() + line + "\n")
    assert message in run_fails(path, capsys)


def test_short_record_fails(tmp_path, capsys):
    path = manifest(tmp_path, [("cmfb", "i1", "1000", two_poles(30, 1e5, 8e6)), BUFFER, SERVO])
    record_path = tmp_path / "stability_i1_1000.txt"
    record_path.write_text("\n".join(record_path.read_text().splitlines()[:3]) + "\n")
    assert "only 3 frequencies" in run_fails(path, capsys)


@pytest.mark.parametrize("extra, message", [
    ("cmfb i1 1000", "expected KIND NAME CODE FILE"),
    ("loop i1 1000 stability_i1_1000.txt", "unknown kind"),
    ("cmfb i1 1000 stability_i1_1000.txt", "given twice"),
])
def test_garbled_manifest_fails(tmp_path, capsys, extra, message):
    path = manifest(tmp_path, [("cmfb", "i1", "1000", two_poles(30, 1e5, 8e6)), BUFFER, SERVO])
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [extra, "done"]) + "\n")
    assert message in run_fails(path, capsys)


def test_deck_stopped_early_prints_no_figure(tmp_path, capsys):
    path = manifest(tmp_path, [("cmfb", "i1", "1000", two_poles(30, 1e5, 8e6)), BUFFER, SERVO])
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    assert "no 'done' line" in run_fails(path, capsys)


def test_line_after_done_fails(tmp_path, capsys):
    path = manifest(tmp_path, [("cmfb", "i1", "1000", two_poles(30, 1e5, 8e6)), BUFFER, SERVO])
    path.write_text(path.read_text() + "cmfb q1 1000 stability_i1_1000.txt\n")
    assert "after 'done'" in run_fails(path, capsys)


def test_manifest_without_a_servo_loop_fails(tmp_path, capsys):
    path = manifest(tmp_path, [("cmfb", "i1", "1000", two_poles(30, 1e5, 8e6)), BUFFER])
    assert "no servo loop" in run_fails(path, capsys)


def test_manifest_without_a_buffer_loop_fails(tmp_path, capsys):
    path = manifest(tmp_path, [("cmfb", "i1", "1000", two_poles(30, 1e5, 8e6)), SERVO])
    assert "no buffer loop" in run_fails(path, capsys)
