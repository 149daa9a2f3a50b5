"""Plots of the datasheet and the documents, all from the build folder of one signoff run.

python3 -m bogvco.plots --run BUILD_FOLDER --commit COMMIT writes doc/plots/*.png, which are
committed. BUILD_FOLDER is signoff's build folder of a CI run (build/signoff), with the run's own
build/layout and build/flow beside it.
"""

import argparse
import importlib.util
import io
import json
import math
import os
import pathlib
import re
import sys
import tempfile
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib import font_manager  # noqa: E402
from PIL import Image, ImageDraw, ImageFont, PngImagePlugin  # noqa: E402

from . import datasheet, detector, spice  # noqa: E402
from .spice import BenchError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
PLOTS = ROOT / "doc" / "plots"
CONFIGURATION = "bogvco"
CORNER = "tt"
REFERENCE = 125e6
LIMIT_BYTES = 200_000
COLOURS = 128
ROUTED_COLOURS = 64
FLOW_STAGE = "ihp-sg13g2/bogvco_logic/base"
LAYOUT_CELLS = ("ecl_inv", "combiner")

# jitter points of the model bench, in the order it prints them
TARGETS = (0.1, 0.5, 0.9)

# printed C and total against the noise budget's own, to the digits printed
C_DIGITS = 5e-4
TOTAL_DIGITS_PS = 5e-4
STOP_DIGITS_NS = 1e-4

# the detector bench's missing reference edge, at the corner of the largest pump stop in CI
STOP_CORNER = "ff"
STOP_RATIO = 24
STOP_SPAN = 4e-9

MODEL = "model"
LAYOUT = "layout"
EXTRACTED = re.compile(r"\* (?P<cell>\S+), extracted\b.*")


class PlotError(Exception):
    pass


def source_line(commit, bench, kind, corner=None):
    where = f" at {corner}" if corner else ""
    return f"{bench} bench{where}, CI run of {commit}, {kind}"


# inputs

def need(path):
    if not path.is_file():
        raise PlotError(f"no {path}")
    return path


def read_columns(path, names):
    """Named columns of a CSV file with a header line, every value a finite number."""
    try:
        data = np.genfromtxt(need(path), delimiter=",", names=True)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.ndim != 1 or data.size < 2:
        raise PlotError(f"{path}: fewer than two rows")
    for name in names:
        if name not in (data.dtype.names or ()):
            raise PlotError(f"{path}: column {name} missing")
        if not np.all(np.isfinite(data[name])):
            raise PlotError(f"{path}: column {name} not a number in every row")
    return data


def read_series(path):
    """One finite number a line, after comment lines."""
    try:
        data = np.atleast_1d(np.loadtxt(need(path)))
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.ndim != 1 or data.size < 2 or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: not one finite number a line")
    return data


def read_json(path):
    try:
        return json.loads(need(path).read_text())
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: {error}") from None


def field(mapping, name, where):
    if not isinstance(mapping, dict) or name not in mapping:
        raise PlotError(f"{where}: no {name}")
    return mapping[name]


def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlotError(f"{where}: {value!r} is not a number")
    return float(value)


def bench_folder(run, bench, corner):
    folder = run / CONFIGURATION / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder}: the {bench} bench did not run at {corner}")
    return folder


def listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def netlist_kind(folder):
    """The netlist that a bench ran, from the cells that signoff wrote for it: the schematic, with
    every cell that signoff marks as extracted named."""
    path = need(folder / "cells.spice")
    text = path.read_text()
    if not re.search(r"^\.subckt ", text, re.MULTILINE):
        raise PlotError(f"{path}: no cell")
    extracted = []
    for line in text.splitlines():
        match = EXTRACTED.fullmatch(line.strip())
        if match and match["cell"] not in extracted:
            extracted.append(match["cell"])
    if not extracted:
        return "schematic"
    return f"schematic with {listed(extracted)} extracted"


def printed(folder, name):
    """Values printed as 'name = number' in a bench's command.log."""
    path = need(folder / "command.log")
    values = []
    for line in path.read_text().splitlines():
        key, equals, value = line.partition("=")
        if equals and key.strip() == name:
            try:
                values.append(finite(float(value), f"{path}: {name}"))
            except ValueError:
                raise PlotError(f"{path}: garbled line {line.strip()!r}") from None
    if not values:
        raise PlotError(f"{folder / 'command.log'} has no {name}")
    return values


# output

def save(image, output, title, colours=COLOURS):
    """A palette PNG under the size limit, with its title as text, written whole or not at all."""
    image = image.convert("RGB").quantize(colours, dither=Image.Dither.NONE)
    text = PngImagePlugin.PngInfo()
    text.add_itxt("Title", title)
    buffer = io.BytesIO()
    image.save(buffer, format="PNG", optimize=True, pnginfo=text)
    if buffer.tell() >= LIMIT_BYTES:
        raise PlotError(f"{output.name} would be {buffer.tell()} bytes, over {LIMIT_BYTES}")
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".part")
    partial.write_bytes(buffer.getvalue())
    partial.replace(output)


def save_figure(figure, output, title):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    buffer.seek(0)
    save(Image.open(buffer), output, title)


def framed(raster, title, output, colours=COLOURS):
    """A rendered layout under a title band, pixel for pixel."""
    picture = Image.open(raster).convert("RGB")
    font = ImageFont.truetype(font_manager.findfont("DejaVu Sans"), 18)
    lines = title.split("\n")
    band = 12 + 24 * len(lines)
    canvas = Image.new("RGB", (picture.width, picture.height + band), "white")
    canvas.paste(picture, (0, band))
    draw = ImageDraw.Draw(canvas)
    for index, line in enumerate(lines):
        draw.text((picture.width // 2, 8 + 24 * index), line, fill="black", font=font, anchor="ma")
    save(canvas, output, title, colours)


def renderer(path):
    specification = importlib.util.spec_from_file_location(f"render_{path.parent.name}", path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


# plots

def tuning(run, corner, output, commit):
    folder = bench_folder(run, "osc", corner)
    kind = netlist_kind(folder)
    data = read_columns(folder / "osc" / "curves.csv", ("band", "vctrl", "f_hz", "dfdc_hz", "dcdv_per_v"))
    figure, axis = plt.subplots(figsize=(6, 4.2))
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
    title = f"Tuning curves at {corner}\n{source_line(commit, 'osc', kind)}"
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    save_figure(figure, output, title)


def lock(run, corner, output, commit):
    folder = bench_folder(run, "lock", corner)
    kind = netlist_kind(folder)
    settling = read_series(folder / "lock" / "phase_errors.csv")
    short = read_series(folder / "lock" / "phase_errors_short.csv")
    period_us = 1e6 / REFERENCE
    figure, axis = plt.subplots(figsize=(6, 4.2))
    axis.plot(np.arange(settling.size) * period_us, settling * 1e12, marker=".",
              label="settling run, behavioural oscillator and divider")
    axis.plot(np.arange(short.size) * period_us, short * 1e12, marker="o", fillstyle="none",
              label="ten cycles, every block on transistors")
    axis.axhline(150, color="0.6", linestyle="--")
    axis.axhline(-150, color="0.6", linestyle="--")
    axis.set_xlabel("time from the first divided edge (us)")
    axis.set_ylabel("phase error, div - ref (ps)")
    axis.legend(fontsize=8)
    title = (f"Lock transient at {corner}, N = 24\n{source_line(commit, 'lock', kind)}\n"
             "settling run with the oscillator and divider fitted to the ring's measured points")
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    save_figure(figure, output, title)


def cold_start(run, corner, output, commit):
    source = bench_folder(run, "model", corner) / "behaviour" / "cold_start.csv"
    data = read_columns(source, ("time_s", "vctrl_v", "band", "lock"))
    time = data["time_s"] * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5),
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
    title = f"Cold start at {corner}, N = 24, behavioural loop with the logic\n{source_line(commit, 'model', MODEL)}"
    upper.set_title(title, fontsize=9)
    figure.tight_layout()
    save_figure(figure, output, title)


def jitter_points(folder, corner):
    """The jitter points that the model bench printed at one corner, one for each C of TARGETS,
    as dicts of corner, target, total_ps, band, n and c."""
    totals = printed(folder, "jitter_ps")
    if len(totals) != len(TARGETS):
        raise PlotError(f"{folder / 'command.log'}: {len(totals)} jitter_ps, wanted {len(TARGETS)}")
    points = []
    for target, total in zip(TARGETS, totals):
        label = f"jitter_c0{round(target * 10)}"
        point = {"corner": corner, "target": target, "total_ps": total}
        for name in ("band", "n", "c"):
            values = printed(folder, f"{label}_{name}")
            if len(values) != 1:
                raise PlotError(f"{folder / 'command.log'}: {label}_{name} printed {len(values)} times")
            point[name] = values[0]
        points.append(point)
    return points


def worst_point(points):
    """The point of the largest total jitter, the first of equals."""
    if not points:
        raise PlotError("no jitter points")
    return max(points, key=lambda point: point["total_ps"])


def budget_spectra(folder, point):
    """Spectra of one jitter point from the corner's noise.json, which must hold the point and
    total that the bench printed, so that a budget of another run is not drawn as this one."""
    path = folder / "noise" / "noise.json"
    data = read_json(path)
    where = f"{path}: point {point['target']}"
    result = field(field(data, "results", path), str(point["target"]), path)
    spectra = field(field(data, "spectra", path), str(point["target"]), path)
    budget = field(result, "point", where)
    total = finite(field(result, "total_s", where), where) * 1e12
    for name in ("band", "n"):
        if finite(field(budget, name, where), f"{where}: {name}") != point[name]:
            raise PlotError(f"{where}: {name} {budget[name]} where the bench printed {point[name]:g}")
    if abs(finite(field(budget, "c", where), f"{where}: c") - point["c"]) > C_DIGITS:
        raise PlotError(f"{where}: C {budget['c']} where the bench printed {point['c']:g}")
    if abs(total - point["total_ps"]) > TOTAL_DIGITS_PS:
        raise PlotError(f"{where}: total {total:.4f} ps where the bench printed {point['total_ps']:g}")

    frequency = np.array(field(spectra, "frequency_hz", where), dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise PlotError(f"{where}: frequency grid garbled")
    curves = {}
    for name in spectra:
        if name in ("frequency_hz", "carrier_hz"):
            continue
        curve = np.array(spectra[name], dtype=float)
        if curve.shape != frequency.shape or not np.all(np.isfinite(curve)) or np.any(curve <= 0):
            raise PlotError(f"{where}: spectrum of {name} garbled")
        share = finite(field(field(result, "jitter_s", where), name, f"{where}: jitter_s"), f"{where}: {name}")
        curves[name] = (curve, share * 1e12)
    if not curves:
        raise PlotError(f"{where}: no source spectra")
    return frequency, curves, total


def phase_noise(run, output, commit, corners):
    """Phase noise by source at the point of the largest total jitter that the model bench
    printed at any of the corners."""
    points = []
    for corner in corners:
        points += jitter_points(bench_folder(run, "model", corner), corner)
    point = worst_point(points)
    folder = bench_folder(run, "model", point["corner"])
    kind = netlist_kind(folder)
    frequency, curves, total = budget_spectra(folder, point)

    figure, axis = plt.subplots(figsize=(6, 5))
    for name in sorted(curves, key=lambda name: -np.trapezoid(curves[name][0], frequency)):
        curve, share = curves[name]
        axis.semilogx(frequency, 10 * np.log10(curve / 2), label=f"{name}, {share:.2f} ps")
    axis.semilogx(frequency, 10 * np.log10(np.sum([curve for curve, _ in curves.values()], axis=0) / 2),
                  color="k", linewidth=2, label=f"total, {total:.2f} ps")
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    title = (f"Phase noise by source at {point['corner']}, band {point['band']:.0f}, N = {point['n']:.0f}, "
             f"C = {point['c']:.3f}\nlargest total jitter of C = {listed(f'{target:g}' for target in TARGETS)} "
             f"at {listed(corners)}\n{source_line(commit, 'model', MODEL, point['corner'])}\n"
             f"noise sources on the {kind}\nestimate from .noise and the impulse sensitivity function")
    axis.set_title(title, fontsize=8)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    save_figure(figure, output, title)


def corner_vddl(corner, limits=ROOT / "signoff" / f"{CONFIGURATION}.limits.toml"):
    for entry in tomllib.loads(pathlib.Path(limits).read_text()).get("corner", []):
        if entry.get("name") == corner:
            return float(entry["params"]["vddl"])
    raise PlotError(f"no corner {corner} with a vddl in {limits}")


def pump_stop(run, corner, output, commit, span=STOP_SPAN):
    """Magnitude of the pump current after the detector bench's missing reference edge, with the
    stop measured as the bench measures it, which must equal the stop that the bench printed."""
    folder = bench_folder(run, "detector", corner)
    kind = netlist_kind(folder)
    printed_stop = printed(folder, "pump_stop_ns")
    level = corner_vddl(corner) / 2
    try:
        plot = spice.read_raw(folder / f"detector_n{STOP_RATIO}" / "detector_stop.raw")[0]
        time = spice.vector(plot, "time")
        divided, reference = spice.vector(plot, "v(div)"), spice.vector(plot, "v(ref)")
        current = spice.vector(plot, "i(vq)")
        edge = detector.missing_edge(time, divided, reference, level)
        tri = detector.rise_or_span(time, spice.vector(plot, "v(tri)"), level, edge)
        end = detector.stop_window(time, divided, reference, edge, level)
        stop, on, _ = detector.pump_stop(time, current, edge, end, tri)
    except BenchError as error:
        raise PlotError(f"{folder}: {error}") from None
    if len(printed_stop) != 1 or abs(stop * 1e9 - printed_stop[0]) > STOP_DIGITS_NS:
        raise PlotError(f"{folder}: pump stop {stop * 1e9:.4f} ns from the record where the bench printed "
                        f"{', '.join(f'{value:g}' for value in printed_stop)}")

    figure, axis = plt.subplots(figsize=(6, 4.2))
    shown = (time >= edge) & (time <= edge + span)
    axis.semilogy((time[shown] - edge) * 1e9, np.maximum(np.abs(current[shown]), 1e-9) * 1e6, color="C0",
                  linewidth=0.8, label=f"pump current, stop {stop * 1e9:.2f} ns")
    axis.axhline(detector.STOP_SHARE * on * 1e6, color="C0", linestyle="--", linewidth=0.8,
                 label=f"{detector.STOP_SHARE:.0%} of the on value, {on * 1e6:.1f} uA")
    axis.axvline(stop * 1e9, color="C0", linestyle=":", linewidth=1)
    falls = detector.edges(time, divided, level, rising=False)
    falls = falls[(falls > edge) & (falls < edge + span)]
    if falls.size:
        axis.axvline((falls[0] - edge) * 1e9, color="0.5", linewidth=3, alpha=0.2, label="div falls")
    axis.set_ylim(0.1, 200)
    axis.set_xlim(0, span * 1e9)
    axis.set_xlabel("time after the divided edge (ns)")
    axis.set_ylabel("|pump current into the filter| (uA)")
    title = (f"Missing reference edge at {corner}, N = {STOP_RATIO}\n"
             f"{source_line(commit, 'detector', kind, corner)}")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7, loc="upper right")
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    save_figure(figure, output, title)


def cell_layout(run, cell, output, commit):
    gds = need(run.parent / "layout" / f"{cell}.gds")
    with tempfile.TemporaryDirectory() as folder:
        raster = pathlib.Path(folder) / "cell.png"
        renderer(ROOT / "layout" / "render.py").render(gds, raster)
        framed(raster, f"Layout of {cell}, drawn by its Magic script\nbuild of the CI run of {commit}, {LAYOUT}",
               output)


def routed_logic(run, output, commit):
    """The flow's final GDS beside the run, checked against the cell count and core area that
    the run's flow bench printed, so that a later flow run is not drawn as this one."""
    flow = run.parent / "flow"
    bench = bench_folder(run, "flow", CORNER)
    metrics = read_json(flow / "logs" / FLOW_STAGE / "6_report.json")
    for name, key in (("cells", "finish__design__instance__count__stdcell"),
                      ("core_area_um2", "finish__design__core__area")):
        value = finite(field(metrics, key, flow / "logs" / FLOW_STAGE / "6_report.json"), key)
        if not any(abs(value - figure) <= 0.1 + 1e-6 * abs(value) for figure in printed(bench, name)):
            raise PlotError(f"{flow} is from another flow run: {key} {value} where the flow bench printed "
                            f"{name} = {printed(bench, name)[0]}")
    gds = need(flow / "results" / FLOW_STAGE / "6_final.gds")
    with tempfile.TemporaryDirectory() as folder:
        raster = pathlib.Path(folder) / "routed.png"
        renderer(ROOT / "flow" / "render.py").render(gds, raster)
        # the routed block's many wire edges take a smaller palette to stay well under the limit
        framed(raster, f"Routed logic, OpenROAD stock flow\nflow bench, CI run of {commit}, {LAYOUT}", output,
               ROUTED_COLOURS)


def jitter_corners(root=ROOT):
    """Corners at which the configuration judges the jitter row."""
    configuration = datasheet.load_configuration(root / "signoff" / f"{CONFIGURATION}.toml", root)
    for row in configuration["rows"]:
        if row["name"] == "jitter":
            return row.get("corners") or configuration["corners"]
    raise PlotError(f"configuration {CONFIGURATION} has no jitter row")


def plots(run, commit, corners=None):
    """Every plot as name: (file, drawing)."""
    found = {
        "tuning": ("tuning_tt.png", lambda output: tuning(run, CORNER, output, commit)),
        "lock": ("lock_tt.png", lambda output: lock(run, CORNER, output, commit)),
        "cold_start": ("cold_start_tt.png", lambda output: cold_start(run, CORNER, output, commit)),
        "phase_noise": ("phase_noise.png",
                        lambda output: phase_noise(run, output, commit, corners or jitter_corners())),
        "pump_stop": (f"pump_stop_{STOP_CORNER}.png", lambda output: pump_stop(run, STOP_CORNER, output, commit)),
        "flow_routed": ("flow_routed.png", lambda output: routed_logic(run, output, commit)),
    }
    for cell in LAYOUT_CELLS:
        found[f"layout_{cell}"] = (f"layout_{cell}.png",
                                   lambda output, cell=cell: cell_layout(run, cell, output, commit))
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", type=pathlib.Path, required=True,
                        help="signoff build folder of a CI run (build/signoff)")
    parser.add_argument("--commit", required=True, help="commit that the run built")
    parser.add_argument("--plots", nargs="+", help="names of the plots to draw, else every plot")
    parser.add_argument("--out", type=pathlib.Path, default=PLOTS)
    parser.add_argument("--corners", nargs="+",
                        help="corners of the phase-noise plot's worst point, else those of the jitter row")
    options = parser.parse_args(arguments)
    if not re.fullmatch(r"[0-9a-f]{7,40}", options.commit):
        print(f"plots: {options.commit!r} is not a commit", file=sys.stderr)
        return 1
    table = plots(options.run, options.commit, options.corners)
    chosen = options.plots or list(table)
    unknown = sorted(set(chosen) - set(table))
    if unknown:
        print(f"plots: no plot {', '.join(unknown)}; known: {', '.join(table)}", file=sys.stderr)
        return 1
    status = 0
    for name in chosen:
        file, draw = table[name]
        output = options.out / file
        try:
            draw(output)
        except (PlotError, OSError) as error:
            # a plot of an older run must not stand as if drawn from this one
            output.unlink(missing_ok=True)
            print(f"plots: {file} not drawn, removed: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{output} {os.path.getsize(output)} bytes")

    # every PNG in the folder is a plot of this table and within the limit
    if not options.plots:
        files = {file for file, _ in table.values()}
        for path in sorted(options.out.glob("*.png")):
            if path.name not in files:
                print(f"plots: {path} is drawn by no plot of this run", file=sys.stderr)
                status = 1
            elif path.stat().st_size >= LIMIT_BYTES:
                print(f"plots: {path} is {path.stat().st_size} bytes, over {LIMIT_BYTES}", file=sys.stderr)
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
