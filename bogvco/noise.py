"""Noise budget of the loop at one corner, from transistor runs at that corner: the ring's phase
sensitivity from charge kicks, device noise from .noise at bias points across the cycle, and
each source through the loop's transfer at C of exactly 0.1, 0.5 and 0.9.

The ring runs at its own frequency f_ring at each C, in the band nearest a settable N, and the
loop at that N is taken through Kvco/N, which does not depend on N: Kv and the tail line's
slope are scaled by N fref / f_ring, and the ring's open-loop phase noise by (N fref / f_ring)^2.

Every jitter figure here is an estimate from .noise and the impulse sensitivity function, because
ngspice's devices are silent in a transient."""

import argparse
import json
import math
import pathlib
import re
import sys

import numpy as np

from . import blocks, loopgain, spice
from .measure import crossings
from .spice import BenchError

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "noise"
REFERENCE = 125e6
TARGETS = (0.1, 0.5, 0.9)
SOURCES = ("ring", "combiner", "converter", "dac", "vmid", "pump", "filter", "reference", "detector",
           "divider")
BAND = (1e4, 2e7)
GRID_POINTS = 400

# kicks: each node's kicks step through its cycle in KICKS equal parts, the two nodes take turns
# SPACING periods apart, after SETTLE periods of free running
KICK_CHARGE = 0.25e-15
KICK_WIDTH = 4e-12
KICKS = 10
SPACING = 4
SETTLE = 8
STEPS_PER_CYCLE = 160
SKIP = 1.5
FIT_TOLERANCE = 0.2e-12

# the tail line's step for the ring's slope to it, with the frequency read over WINDOW periods
# either side
DVTAIL = 5e-3
WINDOW = 6

# the in-lock run: the divided edge at RIPPLE_START and every period after it, the ripple read
# in the last whole cycle of RIPPLE_CYCLES
RIPPLE_START = 4e-9
RIPPLE_CYCLES = 4

# edges: each path lists its nodes in the order that the edge passes them, with the source that
# the node's noise is counted in; a pair of nodes is differential
REFERENCE_PATH = (
    ("ref", "reference", ("ref",)),
    ("up_clock", "reference", ("xpfd.xup.clkneg",)),
    ("up_clock_inverted", "detector", ("xpfd.xup.clkpos",)),
    ("up_slave", "detector", ("xpfd.xup.net5",)),
    ("up_slave_inverted", "detector", ("xpfd.xup.net1",)),
    ("up_flop", "detector", ("xpfd.upq",)),
    ("up_buffer", "detector", ("xpfd.xbup.net1",)),
    ("up", "detector", ("up",)),
    ("up_inverted", "detector", ("xls.upb",)),
    ("up_inner", "detector", ("xls.upi",)),
    ("up_latch_n", "detector", ("xls.upn",)),
    ("up_latch_p", "detector", ("xls.upp",)),
    ("up_switch", "detector", ("up_h", "up_hb")),
)
DIVIDED_PATH = (
    ("dn_clock", "detector", ("xpfd.xdn.clkneg",)),
    ("dn_clock_inverted", "detector", ("xpfd.xdn.clkpos",)),
    ("dn_slave", "detector", ("xpfd.xdn.net5",)),
    ("dn_slave_inverted", "detector", ("xpfd.xdn.net1",)),
    ("dn_flop", "detector", ("xpfd.dnq",)),
    ("dn_buffer", "detector", ("xpfd.xbdn.net1",)),
    ("dn", "detector", ("dn",)),
    ("dn_inverted", "detector", ("xls.dnb",)),
    ("dn_inner", "detector", ("xls.dni",)),
    ("dn_latch_n", "detector", ("xls.dnn",)),
    ("dn_latch_p", "detector", ("xls.dnp",)),
    ("dn_switch", "detector", ("dn_h", "dn_hb")),
)
DETECTOR_STATES = (("ref_source", "refs"), ("div", "div"), ("up_master", "xpfd.xup.net4"),
                   ("dn_master", "xpfd.xdn.net4"), ("reset", "xpfd.rstb"))
DIVIDER_PATH = (
    ("div2_clock", "divider", ("xdut.xdiv2.ck_p", "xdut.xdiv2.ck_n")),
    ("div2_out", "divider", ("xdut.half_p", "xdut.half_n")),
    ("div23_clock", "divider", ("xdut.xdiv23.ck_p", "xdut.xdiv23.ck_n")),
    ("div23_out", "divider", ("xdut.pre_p", "xdut.pre_n")),
    ("converter_follower", "divider", ("xdut.xc2c.e_p", "xdut.xc2c.e_n")),
    ("converter_shift", "divider", ("xdut.xc2c.g_p", "xdut.xc2c.g_n")),
    ("converter_pair", "divider", ("xdut.xc2c.o",)),
    ("converter_inverter", "divider", ("xdut.xc2c.o1",)),
    ("pre", "divider", ("xdut.pre",)),
    ("out_clock", "divider", ("xdut.xswallow.xc1.clkneg",)),
    ("out_clock_inverted", "divider", ("xdut.xswallow.xc1.clkpos",)),
    ("out_slave", "divider", ("xdut.xswallow.xc1.net5",)),
    ("out_slave_inverted", "divider", ("xdut.xswallow.xc1.net1",)),
    ("div", "divider", ("div",)),
)
DIVIDER_STATES = (("tap_p", "clk_p"), ("tap_n", "clk_n"), ("div2_master_p", "xdut.xdiv2.m_p"),
                  ("div2_master_n", "xdut.xdiv2.m_n"), ("div23_master_p", "xdut.xdiv23.m1_p"),
                  ("div23_master_n", "xdut.xdiv23.m1_n"), ("div23_modulus_p", "xdut.xdiv23.m2_p"),
                  ("div23_modulus_n", "xdut.xdiv23.m2_n"), ("div23_held_p", "xdut.xdiv23.q2_p"),
                  ("div23_held_n", "xdut.xdiv23.q2_n"), ("out_master", "xdut.xswallow.xc1.net4"),
                  ("modulus", "xdut.mod"))
EDGE_SOURCES = ("reference", "detector", "divider")
EDGE_SWEEP = "dec 2 1e3 1e11 1"
WHITE_FREQUENCY = 1e9
STAGE_LIMIT = 2e-9
DIVIDER_STEP = 5e-12
DIVIDER_STOP = 10.5e-9

# device noise
BIAS_POINTS = 12
STAGES = 5
SWEEP = "dec 10 1e4 2e10 1"

# devices whose noise reaches the stage's output through the tail current, which changes sides
# with the stage's input, and devices that set the combiner's split (the lower pair and its
# translinear diodes with their resistor)
TAIL_DEVICES = ("xm1",)
SPLIT_DEVICES = ("xq5", "xq6", "xq7", "xq8", "xq9", "xr9")


# options tried in turn when a noise deck's operating point fails: with the drawn ring and the
# converter at four times its current, the ring's kick run at ff and the divider's edge run at ss
# failed with the decks' own options and converged with each of these
RETRIES = ("gminfactor=3 noopiter", "rshunt=1e12", "rshunt=1e10")


class Runs(blocks.Corner):
    """Run folder of the noise decks, with the same includes as the model bench's block runs."""

    def __init__(self, corner):
        super().__init__(corner)
        self.folder = spice.prepare_folder(corner["dir"] / "noise")
        self.cpu = {}

    def run(self, name, control="", files=None, csparams=None, **parameters):
        """One noise deck, run again with each of RETRIES added to its options while its
        operating point fails."""
        for file_name, text in (files or {}).items():
            (self.folder / file_name).write_text(text)
        text = (DECKS / f"{name}.sp").read_text()
        if control:
            text = text.replace("* bias points\n", control + "\n", 1)
        for index, options in enumerate(("",) + RETRIES):
            self.write_includes(**parameters)
            with open(self.folder / "corner.sp", "a") as stream:
                for key, value in (csparams or {}).items():
                    stream.write(f".csparam {key}={value:.6g}\n")
                if options:
                    stream.write(f".options {options}\n")
            minutes = {}
            try:
                spice.run(text, self.folder, name, cpu=minutes)
            except BenchError as error:
                if "operating point" not in str(error) or index == len(RETRIES):
                    raise
                print(f"note: {error}; run again with {RETRIES[index]}", file=sys.stderr)
                continue
            finally:
                self.cpu[name] = self.cpu.get(name, 0.0) + minutes.get(name, 0.0)
            return self.folder


# jitter points

def jitter_points(figures, targets=TARGETS):
    """The block runs' jitter point at each target C, checked, as dicts."""
    try:
        found = figures["oscillator"]["jitter"]
        points = [{"target": float(point["target"]), "band": int(point["band"]), "n": int(point["n"]),
                   "c": float(point["c"]), "vctrl_v": float(point["vctrl_v"]),
                   "f_ring_hz": float(point["f_ring_hz"]), "kv_rad_per_vs": float(point["kv_rad_per_vs"]),
                   "offset": float(point["offset"])} for point in found]
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"jitter points missing or garbled: {error!r}") from None
    if [point["target"] for point in points] != list(targets):
        raise BenchError(f"jitter points at C = {[point['target'] for point in points]}, wanted {list(targets)}")
    for point in points:
        values = [point[key] for key in ("c", "vctrl_v", "f_ring_hz", "kv_rad_per_vs", "offset")]
        if not (all(math.isfinite(value) for value in values) and point["f_ring_hz"] > 0
                and point["kv_rad_per_vs"] > 0 and 0 <= point["band"] <= 7 and point["n"] in loopgain.PUMP_CODE):
            raise BenchError(f"jitter point not usable: {point}")
    return points


def output_scale(ratio, frequency, reference=REFERENCE, limit=0.1):
    """N fref / f_ring, the factor that takes the ring's Kv and frequency noise at its own
    frequency to the output at N fref; an offset beyond limit is an error."""
    if ratio not in loopgain.PUMP_CODE:
        raise BenchError(f"N = {ratio} cannot be set")
    if not (math.isfinite(frequency) and frequency > 0):
        raise BenchError(f"ring frequency {frequency} is not usable")
    factor = ratio * reference / frequency
    if abs(1 / factor - 1) > limit:
        raise BenchError(f"ring at {frequency / 1e9:.4f} GHz lies more than {limit:.0%} from N = {ratio}")
    return factor


# lock points

def choose_points(points, targets=TARGETS):
    """For each target C the lock point nearest to it in C, from the rows of loopgain.evaluate."""
    if not points:
        raise BenchError("no lock point to take the noise at")
    chosen = []
    for target in targets:
        chosen.append(min(points, key=lambda point: (abs(point[2] - target), point[0], point[1])))
    return chosen


def band_levels(band, vdd):
    """Band bits and the 2.5 V switch gates: a set bit pulls its gate low and switches its load
    segment in."""
    bits = {f"bit{bit}": (band >> bit) & 1 for bit in range(3)}
    gates = {f"hb{bit}": 0.0 if (band >> bit) & 1 else vdd for bit in range(3)}
    return bits, gates


# kicks

def kick_schedule(period, kicks=KICKS, spacing=SPACING, settle=SETTLE):
    """(time, node) of every kick, inverter 1's output ("inverter") and the combiner's output
    ("combiner") in turn."""
    schedule = []
    for index in range(2 * kicks):
        node = ("inverter", "combiner")[index % 2]
        phase = (index // 2) / kicks
        schedule.append(((settle + index * spacing + phase) * period, node))
    return schedule


def kick_sources(schedule, charge=KICK_CHARGE, width=KICK_WIDTH):
    """pwl current sources of triangular pulses, each carrying charge into the node's positive
    side and out of its negative side."""
    peak = 2 * charge / width
    pins = {"inverter": ("b_n", "b_p"), "combiner": ("z_n", "z_p")}
    lines = []
    for node, (negative, positive) in pins.items():
        points = ["0 0"]
        for time, kind in schedule:
            if kind == node:
                points += [f"{time:.6e} 0", f"{time + width / 2:.6e} {peak:.6g}", f"{time + width:.6e} 0"]
        lines.append(f"ikick_{node} {negative} {positive} pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


def phase_steps(edges, kicks, period, end, skip=SKIP):
    """Time step of the tap's rising crossings at each kick (positive when they come later).

    The crossings from skip periods after the kick before to the kick, and from skip periods
    after the kick to the next one, are fitted with one line and a step at the kick.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if edges.ndim != 1 or edges.size < 4 or np.any(np.diff(edges) <= 0):
        raise BenchError("phase steps need four or more rising crossings")
    if kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise BenchError("kick times must rise")
    indices = np.arange(edges.size)
    steps = []
    for index, kick in enumerate(kicks):
        start = kicks[index - 1] + skip * period if index else kick - (SPACING - skip) * period
        stop = kicks[index + 1] if index + 1 < kicks.size else end
        before = (edges > start) & (edges < kick)
        after = (edges > kick + skip * period) & (edges < stop)
        if before.sum() < 1 or after.sum() < 1 or before.sum() + after.sum() < 3:
            raise BenchError(f"kick at {kick * 1e9:.3f} ns has too few tap crossings around it")
        chosen = before | after
        design = np.column_stack((np.ones(chosen.sum()), indices[chosen], after[chosen].astype(float)))
        solution, *_ = np.linalg.lstsq(design, edges[chosen], rcond=None)
        residual = np.max(np.abs(design @ solution - edges[chosen]))
        if residual > FIT_TOLERANCE:
            raise BenchError(f"tap crossings around the kick at {kick * 1e9:.3f} ns leave the fit by "
                             f"{residual * 1e12:.3f} ps; the ring has not settled")
        slope = solution[1]
        if abs(slope - period) > 0.02 * period:
            raise BenchError(f"tap period {slope * 1e12:.2f} ps near the kick at {kick * 1e9:.3f} ns "
                             f"is far from {period * 1e12:.2f} ps")
        steps.append(solution[2])
    return np.array(steps)


def kick_phases(node_edges, kicks, period, width=KICK_WIDTH):
    """Phase (0 to 1) of each kick's centre after the kicked node's last rising crossing."""
    node_edges = np.asarray(node_edges, dtype=float)
    phases = []
    for kick in kicks:
        earlier = node_edges[node_edges <= kick + width / 2]
        if earlier.size == 0:
            raise BenchError(f"no crossing of the kicked node before {kick * 1e9:.3f} ns")
        phases.append(((kick + width / 2 - earlier[-1]) / period) % 1.0)
    return np.array(phases)


def periodic(phases, values, grid):
    """Values at the grid's phases, interpolated linearly around the cycle."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if phases.size < 2 or not np.all(np.isfinite(values)):
        raise BenchError("a periodic curve needs two or more finite points")
    wrapped = np.concatenate((phases - 1, phases, phases + 1))
    return np.interp(grid, wrapped, np.tile(values, 3))


def frequency_step(edges, moment, period, window=WINDOW, skip=2):
    """Frequencies before and after a step at moment, each from the crossings of window periods."""
    edges = np.asarray(edges, dtype=float)
    before = edges[(edges > moment - window * period) & (edges < moment)]
    after = edges[(edges > moment + skip * period) & (edges < moment + (skip + window) * period)]
    if before.size < 3 or after.size < 3:
        raise BenchError("too few crossings around the tail line's step")
    return ((before.size - 1) / (before[-1] - before[0]), (after.size - 1) / (after[-1] - after[0]))


def ring_run(runs, band, vctrl, frequency, vdd, kick_scale=1.0, steps=STEPS_PER_CYCLE, kicks=KICKS):
    """Phase sensitivity of inverter 1's and the combiner's outputs (rad/C against phase), the
    ring's slope to the tail line (Hz/V), and the stages' inputs over one cycle, with the kicks
    spaced by the period of the ring's own frequency."""
    period = 1.0 / frequency
    schedule = kick_schedule(period, kicks)
    charge = KICK_CHARGE * kick_scale
    kicked_end = schedule[-1][0] + SPACING * period
    step_time = kicked_end + WINDOW * period
    stop = step_time + (WINDOW + 3) * period
    bits, _ = band_levels(band, vdd)
    runs.run("ring", files={"kicks.sp": kick_sources(schedule, charge)},
             csparams={"run_step": period / steps, "run_stop": stop}, vlock=vctrl, step_time=step_time,
             dvtail=DVTAIL, **bits)
    plot = spice.read_raw(runs.folder / "ring.raw")[0]
    return ring_figures(plot, schedule, period, charge, kicked_end, step_time)


def ring_figures(plot, schedule, period, charge, kicked_end, step_time):
    time = spice.vector(plot, "time")

    def difference(node):
        return spice.vector(plot, f"v({node}_p)") - spice.vector(plot, f"v({node}_n)")

    tap = crossings(time, difference("tap"), 0.0)
    figures = {"period_s": period}
    for node, pin in (("inverter", "b"), ("combiner", "z")):
        kicks = np.array([moment for moment, kind in schedule if kind == node])
        every = np.array([moment for moment, _ in schedule])
        steps = phase_steps(tap, every, period, kicked_end)[[kind == node for _, kind in schedule]]
        phases = kick_phases(crossings(time, difference(pin), 0.0), kicks, period)
        figures[node] = {"phase": phases.tolist(), "isf_rad_per_c": (-2 * math.pi * steps / period / charge).tolist()}

    # one free-running cycle before the first kick, from a rising crossing of each kicked node
    first = schedule[0][0]
    grid = np.arange(BIAS_POINTS) / BIAS_POINTS
    inputs = {"inverter": ("b", ("a_p", "a_n")), "combiner": ("z", ("x_p", "x_n", "y_p", "y_n"))}
    for node, (pin, names) in inputs.items():
        edges = crossings(time, difference(pin), 0.0)
        edges = edges[edges < first - period]
        if edges.size == 0:
            raise BenchError(f"no free-running cycle of {node} before the first kick")
        moments = edges[-1] + grid * period
        figures[node]["bias"] = {name: np.interp(moments, time, spice.vector(plot, f"v({name})")).tolist()
                                 for name in names}
    swing = spice.vector(plot, "v(a_p)")[(time > first - 2 * period) & (time < first)]
    figures["levels_v"] = [float(swing.min()), float(swing.max())]
    figures["cx_v"] = float(np.interp(first, time, spice.vector(plot, "v(cx)")))
    figures["cy_v"] = float(np.interp(first, time, spice.vector(plot, "v(cy)")))
    figures["vtail_v"] = float(np.interp(first, time, spice.vector(plot, "v(vtail)")))
    before, after = frequency_step(tap, step_time, period)
    figures["dfdvtail_hz_per_v"] = (after - before) / DVTAIL
    figures["frequency_hz"] = before
    return figures


# device noise

def device_spectra(plot):
    """Frequency and each device's output noise PSD (V^2/Hz) of one .noise run.

    A device is an onoise vector that no other extends by a suffix of its own. The devices must
    add up to the total, or the run is taken as garbled.
    """
    try:
        frequency = np.asarray(plot["frequency"], dtype=float).real
        total = np.asarray(plot["onoise_spectrum"], dtype=float)
    except KeyError as error:
        raise BenchError(f"noise output lacks {error}") from None
    names = [key[len("onoise_"):] for key in plot if key.startswith("onoise_") and key != "onoise_spectrum"]
    devices = [name for name in names if not any(name.startswith(other + "_") for other in names if other != name)]
    if not devices:
        raise BenchError("noise output holds no device's contribution")
    spectra = {name: np.asarray(plot["onoise_" + name], dtype=float) ** 2 for name in devices}
    if frequency.size < 2 or any(values.shape != frequency.shape for values in spectra.values()):
        raise BenchError("noise output garbled: vectors of unequal length")
    if not (np.all(np.isfinite(total)) and all(np.all(np.isfinite(values)) for values in spectra.values())):
        raise BenchError("noise output holds a value that is not finite")
    summed = np.sum(list(spectra.values()), axis=0)
    if np.max(np.abs(summed / np.maximum(total ** 2, 1e-300) - 1)) > 0.01:
        raise BenchError("the devices' noise does not add up to the total")
    return frequency, spectra


def instance(device):
    """The instance path of a device's noise vector, without the kind letter or the model name
    (q.xdut.xq1.qnpn13g2 gives xdut.xq1).

    The extraction of a drawn cell ties each floating net to ground by a plain resistor of
    1e15 ohm (Rfloat0, ...), whose vector has no model name (r.xdut.rfloat0 gives xdut.rfloat0).
    """
    parts = device.split(".")
    if len(parts) < 3:
        raise BenchError(f"device name {device} has no instance path")
    if parts[0] == "r" and parts[-1].startswith("rfloat"):
        return ".".join(parts[1:])
    return ".".join(parts[1:-1])


def group(spectra, rules):
    """PSDs summed by source, each device going to the first source whose prefix its instance
    path starts with; a device that no rule names is an error."""
    grouped = {}
    for device, values in spectra.items():
        path = instance(device)
        source = next((name for prefix, name in rules if path.startswith(prefix)), None)
        if source is None:
            raise BenchError(f"device {path} belongs to no noise source")
        if source != "none":
            grouped[source] = grouped.get(source, 0) + values
    return grouped


def split_white(frequency, values, white):
    """A PSD's floor at a harmonic of the ring, where its noise folds down from, and the excess
    of the PSD over that floor at each frequency."""
    floor = float(np.interp(math.log(white), np.log(frequency), values))
    return floor, np.maximum(values - floor, 0.0)


def cyclostationary(isf, white, flicker, signs):
    """PSD of dphi/dt (rad^2/s^2/Hz against frequency) of one device.

    isf holds the sensitivity (rad/C) at each bias point, white its white PSD (A^2/Hz) there,
    flicker its low-frequency excess at each bias point (rows) and frequency, and signs the
    sign with which its current reaches the output there. The white part folds from every
    harmonic, so the mean of isf^2 times the PSD counts; the slow part sees the mean of the
    signed sensitivity only.
    """
    isf = np.asarray(isf, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    signs = np.asarray(signs, dtype=float)
    if flicker.ndim != 2 or not (isf.shape == white.shape == signs.shape == flicker.shape[:1]):
        raise BenchError("cyclostationary noise needs one value a bias point")
    slow = np.mean(isf[:, None] * signs[:, None] * np.sqrt(flicker), axis=0) ** 2
    return np.mean(isf ** 2 * white) + slow


def point_lines(index, settings, gain, source, plot_number):
    lines = [f"alter {name} dc = {value:.6f}" for name, value in settings.items()]
    lines += ["op"]
    if gain:
        lines += [f"let g = {gain}", f"write op{index}.raw g"]
    lines += [f"noise v(sense) {source} {SWEEP}", f"setplot noise{plot_number}", f"write point{index}.raw all"]
    return lines


def collector(device):
    return f"@q.xdut.{device}.qnpn13g2[ic]"


def stage_noise(runs, deck, isf, carrier, parameters, sources, gain, rules, input_source, extra=()):
    """Per source, the PSD of dphi/dt of one stage from .noise at each bias point.

    bias maps each input source of the deck to its values over the cycle, gain is the
    expression of the stage's steering (tail current to the outputs, -1 to 1) at a point."""
    count = len(isf)
    lines = []
    for index in range(count):
        settings = {source: values[index] for source, values in sources.items()}
        lines += point_lines(index, settings, gain, input_source, 2 * index + 1)
    runs.run(deck, control="\n".join(lines + list(extra)), **parameters)
    per_point = []
    signs = []
    frequency = None
    for index in range(count):
        plot = spice.read_raw(runs.folder / f"point{index}.raw")[0]
        frequency, spectra = device_spectra(plot)
        per_point.append(spectra)
        steering = float(spice.vector(spice.read_raw(runs.folder / f"op{index}.raw")[0], "g")[0])
        signs.append(1.0 if steering >= 0 else -1.0)
    results = {}
    for device in per_point[0]:
        path = instance(device)
        source = next((name for prefix, name in rules if path.startswith(prefix)), None)
        if source is None:
            raise BenchError(f"device {path} belongs to no noise source")
        if source == "none":
            continue
        # the tail's current reaches the outputs with the sign of the steering, so its noise
        # folds down from even harmonics, the others' from odd ones
        tail = path.split(".")[-1] in TAIL_DEVICES
        harmonic = (2 if tail else 1) * carrier
        whites, flickers = [], []
        for spectra in per_point:
            if device not in spectra:
                raise BenchError(f"device {path} missing from a bias point's noise")
            floor, excess = split_white(frequency, spectra[device], harmonic)
            whites.append(floor)
            flickers.append(excess)
        steer = signs if tail else np.ones(count)
        rate = cyclostationary(isf, whites, np.array(flickers), steer)
        results[source] = results.get(source, 0) + rate
    return frequency, results


def inverter_noise(runs, ring, vdd, band):
    _, gates = band_levels(band, vdd)
    figure = ring["inverter"]
    grid = np.arange(BIAS_POINTS) / BIAS_POINTS
    isf = periodic(figure["phase"], figure["isf_rad_per_c"], grid)
    low, high = ring["levels_v"]
    parameters = dict(vtail=ring["vtail_v"], vhigh=high, vlow=low, **gates)
    sources = {"vin_p": figure["bias"]["a_p"], "vin_n": figure["bias"]["a_n"]}
    gain = (f"({collector('xq1')} - {collector('xq2')}) / ({collector('xq1')} + {collector('xq2')})")
    return stage_noise(runs, "inverter", isf, 1 / ring["period_s"], parameters, sources, gain, [("xdut.", "ring")], "vin_p")


def combiner_rules():
    return [(f"xdut.{device}", "none") for device in SPLIT_DEVICES] + [
        ("xdut.", "combiner"), ("xconv.", "none"), ("xbias.", "none"), ("xload_", "none")]


def combiner_noise(runs, ring, vdd, band, vctrl):
    _, gates = band_levels(band, vdd)
    figure = ring["combiner"]
    grid = np.arange(BIAS_POINTS) / BIAS_POINTS
    isf = periodic(figure["phase"], figure["isf_rad_per_c"], grid)
    low, high = ring["levels_v"]
    parameters = dict(vtail=ring["vtail_v"], vhigh=high, vlow=low, vlock=vctrl, **gates)
    sources = {f"v{name}": figure["bias"][name] for name in ("x_p", "x_n", "y_p", "y_n")}
    left = f"{collector('xq1')} + {collector('xq3')}"
    right = f"{collector('xq2')} + {collector('xq4')}"
    gain = f"({left} - {right}) / ({left} + {right})"
    # the split's own noise, referred to vctrl with the quad held so that the outputs carry
    # the two halves of the tail
    static = point_lines("_static", {"vx_p": high, "vx_n": low, "vy_p": low, "vy_n": high}, None, "vctl",
                         2 * BIAS_POINTS + 1)
    frequency, results = stage_noise(runs, "combiner", isf, 1 / ring["period_s"], parameters, sources, gain, combiner_rules(), "vctl",
                                     static)
    plot = spice.read_raw(runs.folder / "point_static.raw")[0]
    split = referred(plot, [(f"xdut.{device}", "combiner") for device in SPLIT_DEVICES]
                     + [("xdut.", "none"), ("xconv.", "converter"), ("xbias.", "vmid"), ("xload_", "none")])
    return frequency, results, split


def referred(plot, rules):
    """PSD of each source referred to the noise analysis' input (V^2/Hz)."""
    frequency, spectra = device_spectra(plot)
    gain = spice.vector(plot, "onoise_spectrum") / spice.vector(plot, "inoise_spectrum")
    if np.any(gain <= 0):
        raise BenchError("noise run has no gain from its input")
    return frequency, {source: values / gain ** 2 for source, values in group(spectra, rules).items()}


def dac_noise(runs, band, vtails):
    bits, _ = band_levels(band, 0.0)
    runs.run("dac", vtails=vtails, **bits)
    frequency, spectra = device_spectra(spice.read_raw(runs.folder / "dac.raw")[0])
    return frequency, group(spectra, [("xdac.", "dac"), ("xbias.", "vmid"), ("xload_", "none"), ("xt", "none")])


def pump_noise(runs, code, vctrl, pulse):
    """Pump's noise current PSD (A^2/Hz) into the filter node, on for the in-lock pulse's share
    of each reference period and off for the rest."""
    bits = {f"bit{bit}": (code >> bit) & 1 for bit in range(3)}
    runs.run("pump", vlock=vctrl, **bits)
    duty = pulse * REFERENCE
    if not 0 < duty < 1:
        raise BenchError(f"in-lock pulse {pulse * 1e12:.0f} ps is not a share of the reference period")
    rules = [("xcp.", "pump"), ("xls.", "pump"), ("xbias.", "pump"), ("xload_", "none")]
    frequency, off = device_spectra(spice.read_raw(runs.folder / "pump_off.raw")[0])
    _, on = device_spectra(spice.read_raw(runs.folder / "pump_on.raw")[0])
    off, on = group(off, rules), group(on, rules)
    return frequency, {"pump": duty * on["pump"] + (1 - duty) * off["pump"]}


def filter_noise(runs, vctrl):
    runs.run("filter", vlock=vctrl)
    frequency, spectra = device_spectra(spice.read_raw(runs.folder / "filter.raw")[0])
    return frequency, group(spectra, [("xlpf.", "filter"), ("hold", "none")])


# loop

def loop_response(frequency, charge_gain, loop_filter, kv, ratio, reference=REFERENCE):
    """Open loop L and the filter's impedance Z at each frequency, with the detector's sampling
    delay exp(-s T/2)."""
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * math.pi * frequency
    resistance, c1, c2 = loop_filter["r_ohm"], loop_filter["c1_f"], loop_filter["c2_f"]
    values = [charge_gain, resistance, c1, c2, kv, ratio]
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise BenchError(f"loop figures must be positive and finite: {values}")
    impedance = (1 + s * resistance * c1) / (s * (c1 + c2) * (1 + s * resistance * c1 * c2 / (c1 + c2)))
    loop = charge_gain / (2 * math.pi) * impedance * kv / (ratio * s) * np.exp(-s * 0.5 / reference)
    return loop, impedance


def output_psd(kind, frequency, psd, loop, impedance, kv, ratio, slope=None):
    """Output phase PSD (rad^2/Hz) of a source of one kind:

    vco: open-loop phase PSD of the oscillator; control: voltage PSD at vctrl; line: voltage PSD
    of a line whose slope (Hz/V) moves the ring; pump: current PSD into the filter node;
    reference: phase PSD at the detector's input (rad^2/Hz at the reference)."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    error = 1 / (1 + loop)
    if kind == "vco":
        transfer = error
    elif kind == "control":
        transfer = kv / s * error
    elif kind == "line":
        transfer = 2 * math.pi * slope / s * error
    elif kind == "pump":
        transfer = impedance * kv / s * error
    elif kind == "reference":
        transfer = ratio * loop * error
    else:
        raise BenchError(f"unknown kind of noise source {kind}")
    return np.abs(transfer) ** 2 * np.asarray(psd, dtype=float)


def jitter(frequency, psd, carrier, band=BAND):
    """rms jitter (s) of a one-sided phase PSD integrated over the band."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.shape != psd.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise BenchError("jitter needs a rising frequency grid and one PSD value at each point")
    if not (frequency[0] <= band[0] and band[1] <= frequency[-1]) or np.any(psd < 0):
        raise BenchError("the PSD does not cover the band or is negative")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    return math.sqrt(np.trapezoid(psd[inside], frequency[inside])) / (2 * math.pi * carrier)


def on_grid(frequency, values, grid):
    """A PSD on another frequency grid, interpolated in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.maximum(np.asarray(values, dtype=float), 1e-300)
    if grid[0] < frequency[0] or grid[-1] > frequency[-1]:
        raise BenchError("a noise sweep does not cover the band")
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(values)))


def worst(by_target):
    """The largest figure of a mapping from C to figure, with its C."""
    if not by_target:
        raise BenchError("no figure to take the worst of")
    target = max(by_target, key=lambda key: (by_target[key], -key))
    return target, by_target[target]


# reference spur

def cycle_window(cycle, start=RIPPLE_START, reference=REFERENCE):
    """A reference period that begins a quarter period before the divided edge of a cycle."""
    period = 1 / reference
    begin = start + cycle * period - period / 4
    return begin, begin + period


def fundamental(time, current, window, reference=REFERENCE):
    """Charge of a current over a window and the amplitude of its component at the reference."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 4 or np.any(np.diff(time) <= 0):
        raise BenchError("ripple needs a rising time vector and an equal current vector")
    begin, end = window
    if not (time[0] <= begin < end <= time[-1]):
        raise BenchError("the ripple window lies outside the record")
    inside = (time > begin) & (time < end)
    grid = np.concatenate(([begin], time[inside], [end]))
    values = np.interp(grid, time, current)
    charge = float(np.trapezoid(values, grid))
    phasor = np.trapezoid(values * np.exp(-2j * math.pi * reference * grid), grid)
    return charge, float(2 * abs(phasor) * reference)


def ripple_current(runs, code, vctrl, charge_gain):
    """Amplitude (A) of the pump current's component at the reference in lock, at the offset
    where a cycle's charge is zero, from one run at zero offset and one at that offset, with the
    plot of that second run."""
    bits = {f"bit{bit}": (code >> bit) & 1 for bit in range(3)}
    offset = 0.0
    window = cycle_window(RIPPLE_CYCLES - 2)
    stop = window[1] + 1e-9
    for run in range(2):
        runs.run("ripple", csparams={"run_stop": stop}, vlock=vctrl, offset=offset, fref=REFERENCE, **bits)
        plot = spice.read_raw(runs.folder / "ripple.raw")[0]
        charge, amplitude = fundamental(spice.vector(plot, "time"), spice.vector(plot, "i(vq)"), window)
        if run == 0:
            offset -= charge / charge_gain
            if abs(offset) > 1e-9:
                raise BenchError(f"static offset {offset * 1e12:.0f} ps is out of range")
    return amplitude, offset, charge, plot


def spur_dbc(amplitude, impedance, kv, reference=REFERENCE):
    """Sideband of the ripple's frequency modulation, narrow-band: 20 log10(beta / 2)."""
    beta = kv / (2 * math.pi) * amplitude * abs(impedance) / reference
    if not beta > 0:
        raise BenchError("the ripple gives no modulation")
    return 20 * math.log10(beta / 2)


def reference_spur(runs, figures, points):
    """The worst spur over every lock point, from the ripple at the centre point's code,
    scaled by each point's pump gain, with the in-lock run's plot."""
    gains = figures["pump"]["gain_a"]
    centre = choose_points(points, (0.5,))[0]
    code = loopgain.PUMP_CODE[centre[1]]
    amplitude, offset, residual, plot = ripple_current(runs, code, centre[3], gains[code])
    spurs = []
    for band, ratio, weight, vctrl, kv, *_ in points:
        scale = gains[loopgain.PUMP_CODE[ratio]] / gains[code]
        _, impedance = loop_response([REFERENCE], gains[loopgain.PUMP_CODE[ratio]], figures["filter"], kv, ratio)
        spurs.append(spur_dbc(amplitude * scale, impedance[0], kv))
    return max(spurs), {"amplitude_a": amplitude, "offset_s": offset, "residual_c": residual,
                        "code": code, "spurs_dbc": spurs}, plot


# edges

def hold_names(name, nodes):
    """The hold sources of an edge node: one, or _p and _n for a pair."""
    return [f"vh_{name}"] if len(nodes) == 1 else [f"vh_{name}_p", f"vh_{name}_n"]


def node_wave(plot, nodes):
    values = spice.vector(plot, f"v({nodes[0]})")
    if len(nodes) == 2:
        values = values - spice.vector(plot, f"v({nodes[1]})")
    return values


def edge_crossings(time, values, level):
    """Times and slopes (V/s) of every crossing of level, either way, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float) - level
    if time.shape != values.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise BenchError("edge crossings need a rising time vector and an equal value vector")
    before, after = values[:-1], values[1:]
    index = np.nonzero(((before < 0) & (after >= 0)) | ((before > 0) & (after <= 0)))[0]
    slopes = (after[index] - before[index]) / (time[index + 1] - time[index])
    return time[index] - before[index] / slopes, slopes


def edge_points(plot, path, anchor, forward=True, limit=STAGE_LIMIT):
    """Crossing time, slope and half swing of each node of a path on one edge.

    Forward, each node crosses first after the node before it (the first node after the anchor);
    backward, each node crosses last before the node after it (the last node at the anchor or
    before it). A node's threshold is the middle of its swing over the record.
    """
    time = spice.vector(plot, "time")
    found = {}
    bound = anchor
    for name, source, nodes in (path if forward else path[::-1]):
        values = node_wave(plot, nodes)
        low, high = float(values.min()), float(values.max())
        if not high > low:
            raise BenchError(f"edge node {name} does not move")
        moments, slopes = edge_crossings(time, values, 0.5 * (low + high))
        if forward:
            chosen = np.nonzero((moments >= bound) & (moments <= bound + limit))[0]
        else:
            chosen = np.nonzero((moments <= bound + 1e-15) & (moments >= bound - limit))[0]
        if chosen.size == 0:
            side = "after" if forward else "before"
            raise BenchError(f"edge node {name} does not cross within {limit * 1e9:.1f} ns {side} "
                             f"{bound * 1e9:.3f} ns")
        pick = chosen[0] if forward else chosen[-1]
        bound = float(moments[pick])
        found[name] = {"name": name, "source": source, "nodes": nodes, "time_s": bound,
                       "slope_v_per_s": float(slopes[pick]), "half_swing_v": 0.5 * (high - low)}
    return [found[name] for name, _, _ in path]


def hold_values(plot, moment, path, states):
    """Every hold source of a deck and the voltage of its node at a moment."""
    time = spice.vector(plot, "time")
    pairs = [(source, node) for name, _, nodes in path for source, node in zip(hold_names(name, nodes), nodes)]
    pairs += [(f"vh_{name}", node) for name, node in states]
    return {source: float(np.interp(moment, time, spice.vector(plot, f"v({node})"))) for source, node in pairs}


def edge_control(deck, points, plot, path, states):
    """Control lines that hold every node at each point's moment and run .noise on the point's
    own node, with the node's own source as the input, so that the run's gain is the node's
    admittance."""
    lines = []
    for index, point in enumerate(points):
        values = hold_values(plot, point["time_s"], path, states)
        lines += [f"alter {source} dc = {value:.6f}" for source, value in values.items()]
        sources = hold_names(point["name"], point["nodes"])
        lines += [f"alter @{sources[0]}[acmag] = 1", f"noise v(s_{point['name']}) {sources[0]} {EDGE_SWEEP}",
                  "setplot previous", f"write {deck}_edge{index}.raw onoise_spectrum inoise_spectrum",
                  f"alter @{sources[0]}[acmag] = 0"]
    return lines


def admittance(frequency, gain):
    """A node's conductance (S) and capacitance (F) from the magnitude of its admittance, the
    gain of its noise run: the conductance at the bottom of the sweep and the capacitance from
    the rest of the magnitude at the top. Of a pair, the p side's."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if frequency.shape != gain.shape or frequency.size < 2 or not np.all(np.isfinite(gain)):
        raise BenchError("admittance needs a finite gain at each frequency")
    conductance = float(gain[0])
    reactive = gain[-1] ** 2 - conductance ** 2
    if not (conductance > 0 and reactive > 0):
        raise BenchError(f"node admittance not usable: {gain[0]:.3g} S at {frequency[0]:.3g} Hz, "
                         f"{gain[-1]:.3g} S at {frequency[-1]:.3g} Hz")
    return conductance, math.sqrt(reactive) / (2 * math.pi * frequency[-1])


def relaxed(x):
    """(1 - exp(-x)) / x, 1 at x = 0."""
    return 1.0 if abs(x) < 1e-12 else -math.expm1(-x) / x


def edge_timing(frequency, psd, conductance, capacitance, slope, half_swing):
    """Timing noise of one node on its edge: the variance (s^2) of its white part on one edge,
    and the PSD (s^2/Hz) of its slow part.

    The node's noise current charges its capacitance for as long as the slope takes for half the
    swing, and its own conductance lets that charge leak away (or, negative in a latch, grow).
    The voltage that it leaves at the threshold, over the slope, is the edge's timing error. The
    white floor is the PSD at WHITE_FREQUENCY.
    """
    if not (capacitance > 0 and abs(slope) > 0 and half_swing > 0):
        raise BenchError(f"edge figures not usable: C = {capacitance:.3g} F, slope = {slope:.3g} V/s, "
                         f"half swing = {half_swing:.3g} V")
    duration = half_swing / abs(slope)
    rate = conductance / capacitance
    floor, excess = split_white(frequency, psd, WHITE_FREQUENCY)
    variance = floor * duration / (2 * capacitance ** 2) * relaxed(2 * rate * duration)
    slow = excess * (duration * relaxed(rate * duration) / capacitance) ** 2
    return variance / slope ** 2, slow / slope ** 2


def sampled(white, slow, reference=REFERENCE):
    """One-sided PSD (s^2/Hz) of an edge's timing taken once a reference period: the white
    variance folds wholly into 0 to half the reference, and the slow part passes unfolded."""
    return 2 * white / reference + np.asarray(slow, dtype=float)


def edge_noise(runs, deck, plot, points, path, states, parameters, files=None):
    """Per source, the white timing variance of one edge (s^2) and its slow timing PSD (s^2/Hz),
    from .noise and the admittance at the bias point of each node's crossing."""
    runs.run(deck, control="\n".join(edge_control(deck, points, plot, path, states)), files=files, **parameters)
    white = {}
    slow = {}
    frequency = None
    for index, point in enumerate(points):
        noise_plot = spice.read_raw(runs.folder / f"{deck}_edge{index}.raw")[0]
        frequency = np.asarray(spice.vector(noise_plot, "frequency"), dtype=float).real
        output = np.asarray(spice.vector(noise_plot, "onoise_spectrum"), dtype=float).real
        conductance, capacitance = admittance(frequency, output / spice.vector(noise_plot, "inoise_spectrum").real)
        variance, slow_psd = edge_timing(frequency, output ** 2, conductance, capacitance, point["slope_v_per_s"],
                                         point["half_swing_v"])
        point.update({"conductance_s": conductance, "capacitance_f": capacitance,
                      "white_jitter_s": math.sqrt(variance)})
        white[point["source"]] = white.get(point["source"], 0.0) + variance
        slow[point["source"]] = slow.get(point["source"], 0.0) + slow_psd
    return frequency, white, slow


def first_rising(plot, node, window):
    time = spice.vector(plot, "time")
    values = spice.vector(plot, f"v({node})")
    edges = crossings(time, values, 0.5 * (values.min() + values.max()))
    edges = edges[(edges >= window[0]) & (edges < window[1])]
    if edges.size == 0:
        raise BenchError(f"no rising edge of {node} in {window[0] * 1e9:.2f} to {window[1] * 1e9:.2f} ns")
    return float(edges[0])


def edge_budget(runs, points, ripple_plot):
    """Timing noise of the reference path, the detector and the dividers on their edges at the
    lock point nearest C = 0.5, with the code and N of that point."""
    _, ratio, _, vctrl, *_ = choose_points(points, (0.5,))[0]
    code = loopgain.PUMP_CODE[ratio]
    window = cycle_window(RIPPLE_CYCLES - 2)
    up = edge_points(ripple_plot, REFERENCE_PATH, first_rising(ripple_plot, "ref", window))
    down = edge_points(ripple_plot, DIVIDED_PATH, first_rising(ripple_plot, "div", window))
    pump_bits = {f"bit{bit}": (code >> bit) & 1 for bit in range(3)}
    frequency, white, slow = edge_noise(runs, "detector", ripple_plot, up + down, REFERENCE_PATH + DIVIDED_PATH,
                                        DETECTOR_STATES, dict(vlock=vctrl, **pump_bits))

    swallow = ratio // 2 - 10
    swallow_bits = {f"bit{bit}": (swallow >> bit) & 1 for bit in range(3)}
    runs.run("divider_edge", csparams={"run_step": DIVIDER_STEP, "run_stop": DIVIDER_STOP},
             fin=ratio * REFERENCE, **swallow_bits)
    plot = spice.read_raw(runs.folder / "divider_edge.raw")[0]
    time = spice.vector(plot, "time")
    divided = spice.vector(plot, "v(div)")
    edges = crossings(time, divided, 0.5 * (divided.min() + divided.max()))
    if edges.size == 0:
        raise BenchError("the divider run gives no divided edge")
    divider = edge_points(plot, DIVIDER_PATH, float(edges[-1]), forward=False)
    held = [node for _, _, nodes in DIVIDER_PATH for node in nodes] + [node for _, node in DIVIDER_STATES]
    start = spice.read_raw(runs.folder / "divider_start.raw")[0]
    guess = {"divider_nodeset.sp": spice.nodesets(start, held)}
    divider_frequency, divider_white, divider_slow = edge_noise(runs, "divider", plot, divider, DIVIDER_PATH,
                                                                DIVIDER_STATES, swallow_bits, guess)
    if not np.array_equal(frequency, divider_frequency):
        raise BenchError("the edge decks' noise sweeps differ")
    white.update(divider_white)
    slow.update(divider_slow)
    missing = [source for source in EDGE_SOURCES if source not in white]
    if missing:
        raise BenchError(f"no edge node counted in {', '.join(missing)}")
    return {"frequency_hz": frequency, "white_s2": white, "slow_s2_per_hz": slow,
            "n": ratio, "code": code, "points": up + down + divider}


# budget

def budget(corner, figures, points, options=None):
    """Jitter by source and in total at each target C, and the reference spur, as printed lines."""
    options = options or {}
    runs = Runs(corner)
    before = spice.cpu_minutes()
    vdd = corner["vdd"]
    grid = np.geomspace(BAND[0], BAND[1], GRID_POINTS)
    gains = figures["pump"]["gain_a"]
    results = {}
    spectra = {}
    spur, ripple, ripple_plot = reference_spur(runs, figures, points)
    edges = edge_budget(runs, points, ripple_plot)
    for target, point in zip(TARGETS, jitter_points(figures)):
        band, ratio, vctrl = point["band"], point["n"], point["vctrl_v"]
        factor = output_scale(ratio, point["f_ring_hz"])
        kv = point["kv_rad_per_vs"] * factor
        ring = ring_run(runs, band, vctrl, point["f_ring_hz"], vdd, options.get("kick_scale", 1.0),
                        options.get("steps", STEPS_PER_CYCLE), options.get("kicks", KICKS))
        slope = ring["dfdvtail_hz_per_v"] * factor
        charge_gain = gains[loopgain.PUMP_CODE[ratio]]
        loop, impedance = loop_response(grid, charge_gain, figures["filter"], kv, ratio)
        carrier = ratio * REFERENCE
        parts = {}

        # the ring's phase noise at its own frequency, taken to the output's
        frequency, rates = inverter_noise(runs, ring, vdd, band)
        parts["ring"] = ("vco", factor ** 2 * STAGES * on_grid(frequency, rates["ring"], grid) / (2 * math.pi * grid) ** 2)
        frequency, rates, (split_frequency, split) = combiner_noise(runs, ring, vdd, band, vctrl)
        vco_combiner = factor ** 2 * on_grid(frequency, rates["combiner"], grid) / (2 * math.pi * grid) ** 2
        parts["combiner"] = ("vco", vco_combiner)
        parts["combiner_split"] = ("control", on_grid(split_frequency, split["combiner"], grid))
        parts["converter"] = ("control", on_grid(split_frequency, split["converter"], grid))
        vmid_split = on_grid(split_frequency, split["vmid"], grid)
        frequency, lines = dac_noise(runs, band, ring["levels_v"][1] - 0.9)
        parts["dac"] = ("line", on_grid(frequency, lines["dac"], grid))
        parts["vmid_dac"] = ("line", on_grid(frequency, lines["vmid"], grid))
        parts["vmid"] = ("control", vmid_split)
        frequency, pumped = pump_noise(runs, loopgain.PUMP_CODE[ratio], vctrl, figures["detector"]["pulse_s"])
        parts["pump"] = ("pump", on_grid(frequency, pumped["pump"], grid))
        frequency, filtered = filter_noise(runs, vctrl)
        parts["filter"] = ("control", on_grid(frequency, filtered["filter"], grid))
        for source in EDGE_SOURCES:
            timing = sampled(edges["white_s2"][source], edges["slow_s2_per_hz"][source])
            parts[source] = ("reference", on_grid(edges["frequency_hz"], (2 * math.pi * REFERENCE) ** 2 * timing, grid))

        outputs = {}
        shares = {}
        for name, (kind, psd) in parts.items():
            source = name.split("_")[0]
            out = output_psd(kind, grid, psd, loop, impedance, kv, ratio, slope)
            outputs[source] = outputs.get(source, 0) + out
            shares[name] = jitter(grid, out, carrier)
        total = np.sum(list(outputs.values()), axis=0)
        results[target] = {"point": {"band": band, "n": ratio, "c": point["c"], "vctrl_v": vctrl,
                                     "f_ring_hz": point["f_ring_hz"], "offset": point["offset"],
                                     "scale": factor, "kv_rad_per_vs": kv,
                                     "kv_ring_rad_per_vs": point["kv_rad_per_vs"]},
                           "jitter_s": {source: jitter(grid, psd, carrier) for source, psd in outputs.items()},
                           "total_s": jitter(grid, total, carrier),
                           "parts_s": shares,
                           "dfdvtail_hz_per_v": ring["dfdvtail_hz_per_v"],
                           "ring_frequency_hz": ring["frequency_hz"],
                           "isf": {node: ring[node] for node in ("inverter", "combiner")}}
        spectra[target] = {"frequency_hz": grid.tolist(), "carrier_hz": carrier,
                           **{source: psd.tolist() for source, psd in outputs.items()}}
    edge_figures = {"n": edges["n"], "code": edges["code"], "points": edges["points"],
                    "white_jitter_s": {source: math.sqrt(value) for source, value in edges["white_s2"].items()}}
    (runs.folder / "noise.json").write_text(json.dumps({"results": results, "spectra": spectra, "ripple": ripple,
                                                        "edges": edge_figures, "cpu_min": runs.cpu}, indent=1))
    return {"results": results, "spur_dbc": spur, "ripple": ripple, "cpu": dict(runs.cpu),
            "minutes": spice.cpu_minutes() - before}


def report(budget_figures):
    """Printed figures: the total once for each C, the spur, and each source at each C, all of
    them estimates from .noise and the impulse sensitivity function."""
    results = budget_figures["results"]
    for target in TARGETS:
        print(f"jitter_ps = {results[target]['total_s'] * 1e12:.4f}")
    for target in TARGETS:
        label = f"jitter_c0{round(target * 10)}"
        point = results[target]["point"]
        print(f"{label}_band = {point['band']}")
        print(f"{label}_n = {point['n']}")
        print(f"{label}_c = {point['c']:.3f}")
        print(f"{label}_offset_pct = {point['offset'] * 100:.3f}")
    print(f"ref_spur_dbc = {budget_figures['spur_dbc']:.2f}")
    for target in TARGETS:
        label = f"c0{round(target * 10)}"
        for source in SOURCES:
            value = results[target]["jitter_s"].get(source)
            if value is not None:
                print(f"jitter_{source}_{label}_ps = {value * 1e12:.4f}")
    for target in TARGETS:
        point = results[target]["point"]
        print(f"jitter at C = {target}: band {point['band']}, N = {point['n']}, C = {point['c']:.3f}, "
              f"f_ring {point['f_ring_hz'] / 1e9:.4f} GHz ({point['offset'] * 100:+.2f} % from N fref); estimate from .noise and the impulse sensitivity function", file=sys.stderr)
    for name, minutes in budget_figures["cpu"].items():
        print(f"noise runs {name}: {minutes:.2f} CPU-min", file=sys.stderr)
    print(f"cpu_noise_min = {budget_figures['minutes']:.2f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks", type=pathlib.Path, required=True, help="blocks.json of a model bench run")
    parser.add_argument("--kick-scale", type=float, default=1.0)
    parser.add_argument("--steps", type=int, default=STEPS_PER_CYCLE)
    parser.add_argument("--kicks", type=int, default=KICKS)
    options = parser.parse_args(arguments)
    try:
        corner = spice.corner_from_env()
        figures = json.loads(options.blocks.read_text())
        points = loopgain.evaluate(figures)
        figures = budget(corner, figures, points, {"kick_scale": options.kick_scale, "steps": options.steps,
                                                   "kicks": options.kicks})
    except BenchError as error:
        print(f"noise budget failed: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
