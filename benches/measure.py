#!/usr/bin/env python3
# ==============================================================================
# measure.py  Tone amplitudes, HD3 and image rejection from transients
# ==============================================================================
"""Post-processing of ngspice transient records written with wrdata.

A record holds uniformly resampled columns (linearize first), each preceded by
its own time column as wrdata writes them.  Tones are read by a single-bin DFT
over a whole number of periods, so no window is needed.
"""

import argparse
import math
import sys


class MeasureError(Exception):
    pass


def read_wrdata(path, columns):
    """Time and the named number of signal columns of a wrdata file."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    time, signals = [], [[] for _ in range(columns)]
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * columns:
            raise MeasureError(f"{path}:{number}: expected {2 * columns} numbers, found {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        time.append(values[0])
        for index in range(columns):
            signals[index].append(values[2 * index + 1])
    if len(time) < 16:
        raise MeasureError(f"{path}: only {len(time)} samples")
    return time, signals


def tone(time, signal, frequency, start, periods):
    """Complex amplitude of one tone over whole periods from start."""
    if frequency <= 0 or periods <= 0:
        raise MeasureError("frequency and periods must be positive")
    stop = start + periods / frequency
    step = (time[-1] - time[0]) / (len(time) - 1)
    if start < time[0] - step / 2 or stop > time[-1] + step / 2:
        raise MeasureError(f"window {start:.3e} to {stop:.3e} s lies outside the record")
    first = round((start - time[0]) / step)
    count = round((stop - start) / step)
    if count < 8 * periods:
        raise MeasureError("fewer than 8 samples per period")
    samples = signal[first:first + count]
    if len(samples) != count:
        raise MeasureError("record is shorter than the window")
    mean = sum(samples) / count
    real = imag = 0.0
    for index, value in enumerate(samples):
        phase = 2 * math.pi * frequency * (time[0] + (first + index) * step)
        real += (value - mean) * math.cos(phase)
        imag -= (value - mean) * math.sin(phase)
    return complex(2 * real / count, 2 * imag / count)


def hd3_dbc(time, signal, fundamental, start, periods):
    first = abs(tone(time, signal, fundamental, start, periods))
    third = abs(tone(time, signal, 3 * fundamental, start, 3 * periods))
    if first <= 0:
        raise MeasureError("no fundamental")
    return 20 * math.log10(max(third, 1e-30) / first)


def rejection_db(wanted, image):
    if image <= 0 or wanted <= 0:
        raise MeasureError("a tone is missing")
    return 20 * math.log10(wanted / image)


def worst(values, pick):
    """The worse of several figures: pick is max for distortion, min for rejection."""
    if not values:
        raise MeasureError("no values")
    return pick(values)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=("hd3", "irr"))
    parser.add_argument("record")
    parser.add_argument("--frequency", type=float, default=1e6)
    parser.add_argument("--start", type=float, required=True, help="first window start, s")
    parser.add_argument("--second", type=float, help="image window start for irr, s")
    parser.add_argument("--periods", type=int, default=5)
    options = parser.parse_args(arguments)

    try:
        time, (i_out, q_out) = read_wrdata(options.record, 2)
        if options.figure == "hd3":
            value = worst([hd3_dbc(time, signal, options.frequency, options.start, options.periods)
                           for signal in (i_out, q_out)], max)
            print(f"hd3_dbc = {value:.3f}")
        else:
            if options.second is None:
                raise MeasureError("irr needs --second")
            rejections = []
            for signal in (i_out, q_out):
                wanted = abs(tone(time, signal, options.frequency, options.start, options.periods))
                image = abs(tone(time, signal, options.frequency, options.second, options.periods))
                rejections.append(rejection_db(wanted, image))
            print(f"irr_db = {worst(rejections, min):.3f}")
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
