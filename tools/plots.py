#!/usr/bin/env python3
# ==============================================================================
# plots.py  Datasheet plots of the filter response
# ==============================================================================
"""Runs the ac bench at the five corners with plot_data=1 and draws the
wanted and image responses and the image rejection against corner into doc/.
The Monte Carlo histogram and the trim-code sweep are drawn from the data
files of the model sweeps (make sweeps, build/sweeps)."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
FIGURE = re.compile(r"^(irr_db|fc_mhz|ripple_db|code) = (\S+)$", re.M)
SIZE = (6.4, 3.6)
DPI = 80


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run_corner(out, corner):
    folder = out / f"ac_{corner}"
    command = ["signoff", "sim", "signoff/cbpf.toml", "ac", "--corner", corner, "--samples", "0",
               "-j", "1", "--at", "plot_data=1", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    (out / f"ac_{corner}.log").write_text(result.stdout + result.stderr)
    return read_corner(folder, corner)


def read_corner(folder, corner):
    runs = list(folder.glob("spec/ac/*/response.txt"))
    if len(runs) != 1:
        raise PlotError(f"{corner}: expected one response.txt under {folder}, found {len(runs)}")
    log = (runs[0].parent / "run.log").read_text()
    figures = {name: float(value) for name, value in FIGURE.findall(log)}
    missing = {"irr_db", "fc_mhz", "ripple_db", "code"} - set(figures)
    if missing:
        raise PlotError(f"{corner}: the run printed no {', '.join(sorted(missing))}")
    data = np.loadtxt(runs[0])
    if data.ndim != 2 or data.shape[1] != 4 or not np.all(np.isfinite(data)):
        raise PlotError(f"{corner}: {runs[0]} is not four columns of numbers")
    return {"frequency": data[:, 0], "wanted": data[:, 1], "image": data[:, 3], **figures}


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
def relative(result):
    reference = np.interp(1e6, result["frequency"], result["wanted"])
    return result["wanted"] - reference, result["image"] - reference


def plot_tt(results, doc):
    result = results["tt"]
    wanted, image = relative(result)
    megahertz = result["frequency"] / 1e6
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(megahertz, wanted, label="wanted (+f)")
    axes.plot(-megahertz, image, label="image (-f)")
    axes.axvspan(0.4, 1.6, color="0.9", zorder=0)
    axes.set(xlabel="frequency (MHz)", ylabel="gain relative to +1 MHz (dB)", ylim=(-60, 5),
             title=f"tt, code {int(result['code']):04b}, schematic")
    axes.grid(True, alpha=0.4)
    axes.legend(loc="lower center")
    figure.tight_layout()
    figure.savefig(doc / "response_tt.png", dpi=DPI)
    plt.close(figure)


def plot_corners(results, doc):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        result = results[corner]
        wanted, _ = relative(result)
        axes.plot(result["frequency"] / 1e6, wanted, label=f"{corner} ({int(result['code']):04b})")
    axes.axvspan(0.4, 1.6, color="0.9", zorder=0)
    axes.set(xlabel="frequency (MHz)", ylabel="wanted gain relative to 1 MHz (dB)", ylim=(-12, 3),
             title="wanted sideband at the trimmed code, schematic")
    axes.grid(True, alpha=0.4)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(doc / "response_corners.png", dpi=DPI)
    plt.close(figure)


def plot_rejection(results, doc):
    figure, axes = plt.subplots(figsize=SIZE)
    values = [results[corner]["irr_db"] for corner in CORNERS]
    axes.bar(CORNERS, values, color="tab:blue")
    axes.axhline(30, color="tab:red", label="limit 30 dB")
    axes.axhline(33, color="tab:orange", linestyle="--", label="stretch 33 dB")
    axes.set(ylabel="image rejection at 1 MHz (dB)", ylim=(25, 37),
             title="image rejection at the trimmed code, schematic")
    axes.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(doc / "rejection_corners.png", dpi=DPI)
    plt.close(figure)


def read_columns(path):
    """Columns of a sweeps data file: '#' comment lines, the second naming
    the columns."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"{path}: {error} (make sweeps writes it)") from error
    comments = [line for line in lines if line.startswith("#")]
    if len(comments) < 2:
        raise PlotError(f"{path}: no column names")
    names = comments[1].lstrip("# ").split()
    rows = [line.split() for line in lines if line.strip() and not line.startswith("#")]
    if not rows or any(len(row) != len(names) for row in rows):
        raise PlotError(f"{path}: rows do not match the {len(names)} columns")
    columns = {}
    for index, name in enumerate(names):
        try:
            columns[name] = np.array([float(row[index]) for row in rows])
        except ValueError:
            columns[name] = [row[index] for row in rows]
    return columns


def plot_monte_carlo(sweeps, doc):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in ("ss_cold", "ss_hot"):
        columns = read_columns(sweeps / f"mc_{corner}.txt")
        axes.hist(columns["irr_db"], bins=40, histtype="step", linewidth=1.5,
                  label=f"{corner}, {len(columns['irr_db'])} samples")
    axes.axvline(24, color="tab:red", label="mean - 3 sigma limit 24 dB")
    axes.set(xlabel="image rejection at 1 MHz (dB)", ylabel="samples",
             title="Monte Carlo of the linear model after trim")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(doc / "monte_carlo.png", dpi=DPI)
    plt.close(figure)


def plot_codes(sweeps, doc):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        columns = read_columns(sweeps / f"codes_{corner}.txt")
        axes.plot(columns["code"], columns["fc_mhz"], marker="o", markersize=3, label=corner)
    axes.axhspan(0.95, 1.05, color="0.9", zorder=0)
    axes.set(xlabel="trim code", ylabel="centre frequency (MHz)", xticks=range(0, 16, 3),
             title="centre frequency of every code, linear model")
    axes.grid(True, alpha=0.4)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(doc / "trim_codes.png", dpi=DPI)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "plots")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--sweeps", type=Path, default=ROOT / "build" / "sweeps")
    parser.add_argument("--no-run", action="store_true", help="plot the runs already in --out")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    if args.no_run:
        results = {corner: read_corner(args.out / f"ac_{corner}", corner) for corner in CORNERS}
    else:
        with ThreadPoolExecutor(args.jobs) as pool:
            results = dict(zip(CORNERS, pool.map(lambda corner: run_corner(args.out, corner), CORNERS)))
    plot_tt(results, args.doc)
    plot_corners(results, args.doc)
    plot_rejection(results, args.doc)
    plot_monte_carlo(args.sweeps, args.doc)
    plot_codes(args.sweeps, args.doc)
    for corner in CORNERS:
        result = results[corner]
        print(f"plots: {corner} code {int(result['code']):04b} irr {result['irr_db']:.2f} dB "
              f"fc {result['fc_mhz']:.4f} MHz ripple {result['ripple_db']:.3f} dB")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        sys.exit(f"plots: {error}")
