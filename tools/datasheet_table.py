#!/usr/bin/env python3
# ==============================================================================
# datasheet_table.py  Corner table of the datasheet from signoff values
# ==============================================================================
"""Prints the electrical characteristics of doc/datasheet.rst as an RST table,
one line per row of the specification and one column per corner, from the
values.csv files that `signoff run` writes for signoff/cbpf.toml and
signoff/cpole.toml."""

import argparse
import csv
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

# row, shown name, unit, limit, view
ROWS = (
    ("image_rejection", "Image rejection at 1 MHz", "dB", "min 30", "schematic"),
    ("image_rejection_extracted", "Image rejection at 1 MHz", "dB", "min 30", "extracted"),
    ("centre_frequency", "Centre frequency", "MHz", "0.95 to 1.05", "schematic"),
    ("centre_frequency_extracted", "Centre frequency", "MHz", "0.95 to 1.05", "extracted"),
    ("passband_ripple", "Passband ripple, 0.4 to 1.6 MHz", "dB", "max 1.5", "schematic"),
    ("passband_ripple_extracted", "Passband ripple, 0.4 to 1.6 MHz", "dB", "max 1.5", "extracted"),
    ("function", "Image rejection after trim_fsm", "dB", "min 30", "schematic"),
    ("top_centre_frequency", "Centre frequency after trim_fsm", "MHz", "0.95 to 1.05", "schematic"),
    ("top_passband_ripple", "Passband ripple after trim_fsm", "dB", "max 1.5", "schematic"),
    ("hd3", "HD3, 200 mVppd at 1 MHz", "dBc", "max -40", "schematic"),
    ("input_noise", "Input noise, 0.4 to 1.6 MHz", "uVrms", "max 150", "schematic"),
    ("supply_current", "Supply current, normal mode", "uA", "max 900", "schematic"),
    ("cmfb_stability", "CMFB phase margin", "deg", "min 45", "schematic"),
    ("buffer_stability", "Test buffer phase margin", "deg", "min 45", "schematic"),
    ("servo_stability", "Gm servo phase margin", "deg", "min 45", "schematic"),
    ("bias_startup", "Bias start-up", "us", "max 20", "schematic"),
    ("ota_gain", "Unit OTA Gm*Rout", "dB", "min 46", "schematic"),
    ("mode_capacitance", "Node capacitance, test against normal", "%", "max 0.25", "schematic"),
)


class TableError(Exception):
    pass


def read_values(paths):
    values = {}
    for path in paths:
        try:
            with open(path, newline="") as handle:
                for record in csv.DictReader(handle):
                    if "_sample_" in record["where"]:
                        continue
                    values[(record["row"], record["where"])] = float(record["value"])
        except (OSError, KeyError, ValueError) as error:
            raise TableError(f"{path}: {error}") from error
    return values


DIGITS = {"MHz": 4, "%": 3, "dB": 2}


def number(value, unit):
    return f"{value:.{DIGITS.get(unit, 1)}f}"


def table(values):
    header = ("Characteristic", "Unit", "Limit", "View", *CORNERS)
    lines = []
    for row, name, unit, limit, view in ROWS:
        present = [(row, corner) in values for corner in CORNERS]
        if not any(present):
            raise TableError(f"no value of {row} at any corner")
        lines.append((name, unit, limit, view,
                      *(number(values[(row, corner)], unit) if (row, corner) in values else "" for corner in CORNERS)))
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    text.append(rule)
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values", nargs="+", help="values.csv of each configuration")
    args = parser.parse_args()
    print(table(read_values(args.values)))


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        sys.exit(f"datasheet_table: {error}")
