# ==============================================================================
# test_measure.py  Known answers for the transient measurements
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

STEP = 5e-9
FUNDAMENTAL = 1e6


def record(path, signals, stop=20e-6):
    count = round(stop / STEP) + 1
    with open(path, "w") as handle:
        for index in range(count):
            time = index * STEP
            words = []
            for signal in signals:
                words += [f"{time:.9e}", f"{signal(time):.12e}"]
            handle.write(" ".join(words) + "\n")
    return path


def wave(amplitude, frequency, phase_deg=0.0, offset=0.0):
    return lambda time: offset + amplitude * math.cos(2 * math.pi * frequency * time + math.radians(phase_deg))


def summed(*parts):
    return lambda time: sum(part(time) for part in parts)


# ------------------------------------------------------------------------------
# Tone and HD3
# ------------------------------------------------------------------------------

def test_tone_amplitude_and_phase(tmp_path):
    path = record(tmp_path / "r.txt", [wave(0.25, FUNDAMENTAL, 30, 0.6), wave(0.1, FUNDAMENTAL)])
    time, (first, _) = measure.read_wrdata(path, 2)
    value = measure.tone(time, first, FUNDAMENTAL, 10e-6, 5)
    assert abs(value) == pytest.approx(0.25, rel=1e-3)
    assert math.degrees(math.atan2(value.imag, value.real)) == pytest.approx(30, abs=0.2)


def test_hd3_known_answer(tmp_path):
    signal = summed(wave(0.1, FUNDAMENTAL), wave(0.001, 3 * FUNDAMENTAL), wave(0.003, 2 * FUNDAMENTAL))
    path = record(tmp_path / "r.txt", [signal, signal])
    time, (first, _) = measure.read_wrdata(path, 2)
    assert measure.hd3_dbc(time, first, FUNDAMENTAL, 10e-6, 10) == pytest.approx(-40.0, abs=0.05)


@pytest.mark.parametrize("order", [(0.001, 0.0001), (0.0001, 0.001)])
def test_hd3_takes_the_worse_output(tmp_path, capsys, order):
    signals = [summed(wave(0.1, FUNDAMENTAL), wave(level, 3 * FUNDAMENTAL)) for level in order]
    path = record(tmp_path / "r.txt", signals)
    assert measure.main(["hd3", str(path), "--start", "10e-6", "--periods", "10"]) == 0
    assert capsys.readouterr().out.strip() == "hd3_dbc = -40.000"


# ------------------------------------------------------------------------------
# Image rejection
# ------------------------------------------------------------------------------

def stepped(first, second, switch=10e-6):
    return lambda time: first(time) if time < switch else second(time)


@pytest.mark.parametrize("order", [(0.01, 0.001), (0.001, 0.01)])
def test_irr_takes_the_worse_output(tmp_path, capsys, order):
    signals = [stepped(wave(0.1, FUNDAMENTAL), wave(level, FUNDAMENTAL, 45)) for level in order]
    path = record(tmp_path / "r.txt", signals)
    assert measure.main(["irr", str(path), "--start", "4e-6", "--second", "14e-6"]) == 0
    assert capsys.readouterr().out.strip() == "irr_db = 20.000"


def test_irr_sign(tmp_path, capsys):
    signals = [stepped(wave(0.001, FUNDAMENTAL), wave(0.1, FUNDAMENTAL))] * 2
    path = record(tmp_path / "r.txt", signals)
    assert measure.main(["irr", str(path), "--start", "4e-6", "--second", "14e-6"]) == 0
    assert capsys.readouterr().out.strip() == "irr_db = -40.000"


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    assert measure.main(["hd3", str(tmp_path / "none.txt"), "--start", "10e-6"]) == 1


def test_garbled_record_fails(tmp_path):
    path = record(tmp_path / "r.txt", [wave(0.1, FUNDAMENTAL)] * 2)
    with open(path, "a") as handle:
        handle.write("2.0e-5 nan-ish 2.0e-5\n")
    assert measure.main(["hd3", str(path), "--start", "10e-6"]) == 1


def test_window_outside_record_fails(tmp_path):
    path = record(tmp_path / "r.txt", [wave(0.1, FUNDAMENTAL)] * 2, stop=12e-6)
    assert measure.main(["hd3", str(path), "--start", "10e-6", "--periods", "10"]) == 1


def test_irr_without_second_window_fails(tmp_path):
    path = record(tmp_path / "r.txt", [wave(0.1, FUNDAMENTAL)] * 2)
    assert measure.main(["irr", str(path), "--start", "4e-6"]) == 1
