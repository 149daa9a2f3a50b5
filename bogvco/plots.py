"""Plots for the datasheet, from the CSV and JSON files that the osc, lock and model benches and the
behavioural loop leave in their run folders.

This generator writes doc/plots/*.png; the PNG files are committed with it.
"""

import argparse
import json
import pathlib
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import detector, spice  # noqa: E402
from .spice import BenchError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"


def tuning(runs, corner, output):
    source = runs / "spec" / "osc" / corner / "osc" / "curves.csv"
    data = np.genfromtxt(source, delimiter=",", names=True)
    for name in ("band", "vctrl", "f_hz", "dfdc_hz", "dcdv_per_v"):
        if name not in (data.dtype.names or ()) or not np.all(np.isfinite(data[name])):
            raise ValueError(f"{source}: column {name} missing or not a number")
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for band in np.unique(data["band"]):
        rows = np.sort(data[data["band"] == band], order="vctrl")
        line, = axis.plot(rows["vctrl"], rows["f_hz"] / 1e9, marker="o", label=f"band {int(band)}")

        # measured slope through each point, 40 mV either side
        for row in rows:
            slope = row["dfdc_hz"] * row["dcdv_per_v"] / 1e9
            span = np.array([-0.04, 0.04])
            axis.plot(row["vctrl"] + span, row["f_hz"] / 1e9 + slope * span, color=line.get_color(),
                      linewidth=3, alpha=0.4)
    axis.axhspan(2.4, 3.6, color="0.9", zorder=0)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"Tuning curves at {corner}, schematic, osc bench")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def lock(runs, corner, output):
    folder = runs / "spec" / "lock" / corner / "lock"
    settling = np.loadtxt(folder / "phase_errors.csv")
    short = np.loadtxt(folder / "phase_errors_short.csv")
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.plot(np.arange(settling.size) * 8e-3, settling * 1e12, marker=".",
              label="settling run, oscillator and divider fitted")
    axis.plot(np.arange(short.size) * 8e-3, short * 1e12, marker="o", fillstyle="none",
              label="ten cycles, every block on transistors")
    axis.axhline(150, color="0.6", linestyle="--")
    axis.axhline(-150, color="0.6", linestyle="--")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("phase error, div - ref (ps)")
    axis.legend(fontsize=8)
    axis.set_title(f"Lock transient at {corner}, N = 24, schematic, lock bench")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def cold_start(runs, corner, output):
    data = np.genfromtxt(runs / corner / "cold_start.csv", delimiter=",", names=True)
    time = data["time_s"] * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100,
                                          gridspec_kw={"height_ratios": [3, 2]})
    upper.plot(time, data["vctrl_v"], color="C0")
    upper.set_ylabel("vctrl (V)")
    upper.grid(alpha=0.3)
    lower.step(time, data["band"], where="post", color="C1", label="band")
    lower.set_ylabel("band")
    lower.set_ylim(-0.5, 7.5)
    flag = lower.twinx()
    flag.step(time, data["lock"], where="post", color="C2", label="lock")
    flag.set_ylabel("lock")
    flag.set_ylim(-0.1, 1.1)
    lower.set_xlabel("time from reset release (us)")
    lower.grid(alpha=0.3)
    lower.legend(handles=lower.get_lines() + flag.get_lines(), fontsize=8, loc="center right")
    upper.set_title(f"Cold start at {corner}, N = 24, model, behavioural loop")
    figure.tight_layout()
    figure.savefig(output)


def phase_noise(runs, corner, output):
    data = json.loads((runs / "spec" / "model" / corner / "noise" / "noise.json").read_text())
    results = data["results"]
    target = max(results, key=lambda key: results[key]["total_s"])
    spectra = data["spectra"][target]
    point = results[target]["point"]
    frequency = np.array(spectra["frequency_hz"])
    figure, axis = plt.subplots(figsize=(6, 4.2), dpi=100)
    sources = [name for name in spectra if name not in ("frequency_hz", "carrier_hz")]
    total = np.sum([np.array(spectra[name]) for name in sources], axis=0)
    for name in sorted(sources, key=lambda name: -np.trapezoid(spectra[name], frequency)):
        jitter = results[target]["jitter_s"][name] * 1e12
        axis.semilogx(frequency, 10 * np.log10(np.array(spectra[name]) / 2), label=f"{name}, {jitter:.2f} ps")
    axis.semilogx(frequency, 10 * np.log10(total / 2), color="k", linewidth=2,
                  label=f"total, {results[target]['total_s'] * 1e12:.2f} ps")
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Phase noise by source at {corner}, band {point['band']}, N = {point['n']}, "
                   f"C = {point['c']:.2f}\nmodel bench, estimate from .noise and the impulse sensitivity function",
                   fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(output)


def corner_vddl(corner, limits=ROOT / "signoff" / "bogvco.limits.toml"):
    for entry in tomllib.loads(pathlib.Path(limits).read_text()).get("corner", []):
        if entry.get("name") == corner:
            return float(entry["params"]["vddl"])
    raise ValueError(f"no corner {corner} with a vddl in {limits}")


def pump_stop(sources, corner, vddl, output, span=4e-9):
    """Magnitude of the pump current after the missing reference edge, one trace for each
    detector stop run given as (label, run folder)."""
    level = vddl / 2
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for index, (label, folder) in enumerate(sources):
        plot = spice.read_raw(pathlib.Path(folder) / "detector_stop.raw")[0]
        time = spice.vector(plot, "time")
        divided, reference = spice.vector(plot, "v(div)"), spice.vector(plot, "v(ref)")
        current = spice.vector(plot, "i(vq)")
        edge = detector.missing_edge(time, divided, reference, level)
        tri = detector.rise_or_span(time, spice.vector(plot, "v(tri)"), level, edge)
        end = detector.stop_window(time, divided, reference, edge, level)
        stop, on, _ = detector.pump_stop(time, current, edge, end, tri)
        shown = (time >= edge) & (time <= edge + span)
        color = f"C{index}"
        axis.semilogy((time[shown] - edge) * 1e9, np.maximum(np.abs(current[shown]), 1e-9) * 1e6, color=color,
                      linewidth=0.8, label=f"{label}: stop {stop * 1e9:.2f} ns")
        axis.axhline(detector.STOP_SHARE * on * 1e6, color=color, linestyle="--", linewidth=0.8)
        axis.axvline(stop * 1e9, color=color, linestyle=":", linewidth=1)
        falls = detector.edges(time, divided, level, rising=False)
        falls = falls[(falls > edge) & (falls < edge + span)]
        if falls.size:
            axis.axvline((falls[0] - edge) * 1e9, color="0.5", linewidth=3, alpha=0.2)
    axis.set_ylim(0.1, 200)
    axis.set_xlim(0, span * 1e9)
    axis.set_xlabel("time after the divided edge (ns)")
    axis.set_ylabel("|pump current into the filter| (uA)")
    axis.set_title(f"Missing reference edge at {corner}, N = 24, schematic\n"
                   f"dashed: 10 % of the on value, grey: div falls", fontsize=9)
    axis.legend(fontsize=7, loc="upper right")
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--osc", type=pathlib.Path, default=RUNS / "bogvco.sim.osc",
                        help="output folder of the osc bench's signoff sim run")
    parser.add_argument("--lock", type=pathlib.Path, default=RUNS / "bogvco.sim.lock",
                        help="output folder of the lock bench's signoff sim run")
    parser.add_argument("--model", type=pathlib.Path, default=ROOT / "build" / "behaviour",
                        help="folder of the behavioural loop's runs, one folder a corner")
    parser.add_argument("--noise", type=pathlib.Path, default=RUNS / "bogvco.sim.model",
                        help="output folder of the model bench's signoff sim run")
    parser.add_argument("--stop", nargs="+", default=(), metavar="LABEL=FOLDER",
                        help="run folders holding detector_stop.raw, for the pump_stop plot")
    parser.add_argument("--plots", nargs="+", choices=("tuning", "lock", "cold_start", "phase_noise", "pump_stop"),
                        default=("tuning", "lock", "cold_start"))
    options = parser.parse_args(arguments)
    plots = ROOT / "doc" / "plots"
    plots.mkdir(parents=True, exist_ok=True)
    status = 0
    for name, function, runs in (("tuning", tuning, options.osc), ("lock", lock, options.lock),
                                 ("cold_start", cold_start, options.model),
                                 ("phase_noise", phase_noise, options.noise)):
        if name not in options.plots:
            continue
        try:
            function(runs, options.corner, plots / f"{name}_{options.corner}.png")
        except (OSError, KeyError, ValueError) as error:
            print(f"{name} plot not made: {error}", file=sys.stderr)
            status = 1
    if "pump_stop" in options.plots:
        try:
            sources = [tuple(entry.split("=", 1)) for entry in options.stop]
            if not sources or any(len(source) != 2 for source in sources):
                raise ValueError("give --stop LABEL=FOLDER for each detector stop run")
            pump_stop(sources, options.corner, corner_vddl(options.corner),
                      plots / f"pump_stop_{options.corner}.png")
        except (OSError, KeyError, ValueError, BenchError) as error:
            print(f"pump_stop plot not made: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
