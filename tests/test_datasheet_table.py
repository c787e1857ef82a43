# ==============================================================================
# test_datasheet_table.py  Corner table of the datasheet
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet_table  # noqa: E402


def write(path, records):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},dB,schematic\n"
                                                            for row, where, value in records))
    return path


def every_row(value=1.0):
    return [(row, corner, value) for row, *_ in datasheet_table.ROWS for corner in datasheet_table.CORNERS]


def test_known_answer(tmp_path):
    records = every_row() + [("image_rejection", "ss_hot", 34.1568), ("centre_frequency", "tt", 1.02322),
                             ("image_rejection", "ss_cold_sample_3", 10.0)]
    text = datasheet_table.table(datasheet_table.read_values([write(tmp_path / "v.csv", records)]))
    line = next(line for line in text.splitlines() if line.startswith("Image rejection at 1 MHz") and "schematic" in line)
    assert line.split()[-3] == "34.16"
    assert "1.0232" in next(line for line in text.splitlines() if line.startswith("Centre frequency "))
    assert "10.00" not in line


def test_missing_row_fails(tmp_path):
    records = [record for record in every_row() if record[0] != "hd3"]
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table(datasheet_table.read_values([write(tmp_path / "v.csv", records)]))


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path / "v.csv", every_row())
    path.write_text(path.read_text() + "hd3,tt,-4x,dBc,schematic\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values([path])
