#!/usr/bin/env python3
# ==============================================================================
# plots.py  Datasheet plots of the filter response
# ==============================================================================
"""Runs the ac bench at the five corners with plot_data=1 and draws the
wanted and image responses and the image rejection against corner into doc/.
The Monte Carlo and trim-code plots come from the model sweeps (build/sweeps)
when they are there."""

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


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "plots")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    parser.add_argument("--jobs", type=int, default=3)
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
    for corner in CORNERS:
        result = results[corner]
        print(f"plots: {corner} code {int(result['code']):04b} irr {result['irr_db']:.2f} dB "
              f"fc {result['fc_mhz']:.4f} MHz ripple {result['ripple_db']:.3f} dB")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        sys.exit(f"plots: {error}")
