"""Plots for the datasheet, from the CSV files that the osc and lock benches leave in their run folders.

This generator writes doc/plots/*.png; the PNG files are committed with it.
"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"


def tuning(corner, output):
    source = RUNS / "bogvco.sim.osc" / "spec" / "osc" / corner / "osc" / "curves.csv"
    data = np.genfromtxt(source, delimiter=",", names=True)
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for band in np.unique(data["band"]):
        rows = data[data["band"] == band]
        axis.plot(rows["c"], rows["f_hz"] / 1e9, marker="o", label=f"band {int(band)}")
    axis.axhspan(2.4, 3.6, color="0.9", zorder=0)
    axis.set_xlabel("combiner weight C")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"Tuning curves at {corner}, schematic, osc bench")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def lock(corner, output):
    folder = RUNS / "bogvco.sim.lock" / "spec" / "lock" / corner / "lock"
    errors = np.loadtxt(folder / "phase_errors.csv")
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    cycles = np.arange(errors.size)
    axis.plot(cycles * 8e-3, errors * 1e12, marker=".")
    axis.axhline(150, color="0.6", linestyle="--")
    axis.axhline(-150, color="0.6", linestyle="--")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("phase error, div - ref (ps)")
    axis.set_title(f"Lock transient at {corner}, N = 24, schematic, lock bench")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args(arguments)
    plots = ROOT / "doc" / "plots"
    plots.mkdir(parents=True, exist_ok=True)
    status = 0
    for name, function in (("tuning", tuning), ("lock", lock)):
        try:
            function(options.corner, plots / f"{name}_{options.corner}.png")
        except OSError as error:
            print(f"{name} plot not made: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
