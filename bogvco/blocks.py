"""Block figures at one corner for the loop model, from short transistor runs."""

import pathlib
import sys

import numpy as np
from scipy import optimize

from . import kit, loopgain, netlist, osc, spice
from .measure import charge, crossings, fit_delay
from .spice import BenchError

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
CENTRE = 0.5
SHAPE_BAND = 4
SHAPE_WEIGHTS = (0.1, 0.3, 0.5, 0.7, 0.9)
PUMP_CODES = (0, 4, 7)
PUMP_CODE = 4
PUMP_STOPS = (40e-9, 50e-9)
OFFSET = 0.5e-9
FIT_BAND = (1e4, 3e8)
RAILS = osc.RAILS
MERGE_SPACING = 0.1

# band runs that place the lock points, and the pair of runs at each lock point
RANGE_STOP = 5e-9
RANGE_SETTLE = 1.5e-9
RANGE_CYCLES = 4
GAIN_STOP = 4.2e-9
GAIN_SETTLE = 1.2e-9
GAIN_CYCLES = 6
REPAIRS = 3

# jitter points: C exactly at each target, in the band nearest a settable N, with the pair's mean
# C within JITTER_TOLERANCE of the target after at most JITTER_RECENTRES new centres
JITTER_TARGETS = (0.1, 0.5, 0.9)
JITTER_TOLERANCE = 0.02
JITTER_RECENTRES = 2

# a band's curve ends at the C measured for 0.1 and 0.9, which can miss them by a few hundredths,
# so its end segments are extended by this much to choose the band
JITTER_REACH = 0.03

# pump windows of one cycle each, the reference ahead at 20 ns and behind at 36 ns, clear of the
# aligned cycles around them
AHEAD_WINDOW = (14e-9, 22e-9)
BEHIND_WINDOW = (30e-9, 38e-9)

# missing reference edge of the pump run, with the hold armed
MISSING_EDGE = 44e-9

# detector lag sweep: cycles of 8 ns from FIRST_EDGE, three aligned, the in-lock pulse taken in
# the third, and the lag growing by LAG_STEP a cycle after them
FIRST_EDGE = 4e-9
LAG_STEP = 100e-12
LAG_CYCLES = 36
ALIGNED_CYCLE = 2

# divider run, and the span of the preset follower's output resistance
TAP_FREQUENCY = 3.0e9
RESISTANCE_SPAN = 0.01

PFD_PORTS = ("vddl", "gnd", "ref", "div", "arm", "clr", "off", "up", "dn", "tri", "hold", "wide")
PFD_SHARED = ("vddl", "gnd", "arm", "clr", "off")
DIVIDER_PORTS = ("vcc", "vddl", "gnd", "clk_p", "clk_n", "s0", "s1", "s2", "align", "ref", "ib_div2",
                 "ib_div23", "ib_c2c", "div")
DIVIDER_OPTIONAL = ("align", "ref")
KIT_CELLS = ("sg13g2_buf_1", "sg13g2_inv_1", "sg13g2_dfrbp_1")


class Corner:
    """Run folder of the block runs, with the include that every deck of the model bench reads."""

    def __init__(self, corner):
        self.corner = corner
        self.folder = spice.prepare_folder(corner["dir"] / "blocks")
        self.cells = corner["netlist"].read_text()

    def write_includes(self, **parameters):
        lines = [f".include {self.corner['header']}", f".include {self.corner['netlist']}"]
        lines += [f".param {name}={value:.6g}" for name, value in parameters.items()]
        (self.folder / "corner.sp").write_text("\n".join(lines) + "\n")
        ports, _ = netlist.subckt(self.cells, "pfd")
        vddl = self.corner["vddl"]
        (self.folder / "pfd_instance.sp").write_text(
            pfd_instance(ports) + "\n" + kit.flop_clear_lines(self.cells, "pfd", "xpfd", vddl))
        (self.folder / "pfd_copies.sp").write_text(
            "".join(pfd_instance(ports, copy) + "\n" + kit.flop_clear_lines(self.cells, "pfd", f"xpfd_{copy}", vddl)
                    for copy in ("late", "early")))
        (self.folder / "kit_cells.sp").write_text(kit.stdcell_text(KIT_CELLS, self.cells))
        divider = (ROOT / "spice" / "divider.sp").read_text()
        ports, _ = netlist.subckt(divider, "divider")
        (self.folder / "divider_instance.sp").write_text(
            f".include {ROOT / 'spice' / 'divider.sp'}\n{divider_instance(ports)}\n")

    def run(self, name, before="", **parameters):
        self.write_includes(**parameters)
        text = (DECKS / f"{name}.sp").read_text()
        if before:
            text = text.replace("\n.control\n", f"\n{before}\n.control\n", 1)
        spice.run(text, self.folder, name)
        return spice.read_raw(self.folder / f"{name}.raw")[0]


def pfd_instance(ports, copy=None):
    """The detector's instance line, each port on the net of its own name, or for a named copy
    each signal port on net port_copy.

    A port beyond the known set is an error, so that a new output is never left floating
    without notice; the long-pulse output `wide` lands on net wide where the cell has it.
    """
    unknown = [port for port in ports if port not in PFD_PORTS]
    missing = [port for port in PFD_PORTS if port != "wide" and port not in ports]
    if unknown or missing:
        raise BenchError(f"pfd ports not as expected: unknown {unknown}, missing {missing}")
    nets = ["0" if port == "gnd" else port if copy is None or port in PFD_SHARED else f"{port}_{copy}"
            for port in ports]
    return f"xpfd{'' if copy is None else '_' + copy} {' '.join(nets)} pfd"


def divider_instance(ports):
    """The divider chain's instance line as xdut, each port on the net of its own name; align
    and ref are taken where the chain has them."""
    unknown = [port for port in ports if port not in DIVIDER_PORTS]
    missing = [port for port in DIVIDER_PORTS if port not in DIVIDER_OPTIONAL and port not in ports]
    if unknown or missing:
        raise BenchError(f"divider ports not as expected: unknown {unknown}, missing {missing}")
    return f"xdut {' '.join('0' if port == 'gnd' else port for port in ports)} divider"


# oscillator and converter

def converter_curve(bench, band, vmid):
    """C against vctrl over osc.SWEEP by the bench's dc sweeps, which leave its swept points
    ready for the band runs, with points on a wrong solution run again."""
    vctrl, weight = bench.converter(band, vmid)
    return vctrl, repair(bench, band, vctrl, weight.copy())


def repair(bench, band, vctrl, weight):
    """A swept curve with each point that landed on a wrong solution run again from a neighbour.

    At ff single operating points of the sweep, dc or point by point, settle with the ring off
    its balance point and C near 0 in the middle of the curve. Each such point is run again from
    the state of its neighbour nearer the curve's centre, at most REPAIRS times a band.
    """
    for _ in range(REPAIRS):
        try:
            active_part(vctrl, weight)
            return weight
        except BenchError as error:
            index = outlier(weight)
            print(f"note: band {band}: {error}; point at {vctrl[index]:.3f} V run again", file=sys.stderr)
        neighbours = [other for other in (index - 1, index + 1) if 0 <= other < weight.size]
        neighbour = min(neighbours, key=lambda other: abs(weight[other] - 0.5))
        name = f"repair{band}_{index}"
        guess = bench.folder / f"{name}.nodeset"
        guess.write_text(spice.nodesets(bench.points[neighbour], ["vctrl"]))
        spice.run(bench.deck(name, band, "point", vctrl=float(vctrl[index]), guess=guess), bench.folder, name)
        plot = spice.read_raw(bench.folder / f"{name}.raw")[0]
        weight[index] = float(spice.vector(plot, "weight")[0])
        bench.points[index] = {key: values[:1] for key, values in plot.items() if key.startswith("v(")}
    active_part(vctrl, weight)
    return weight


def outlier(weight):
    """Index of the point farthest from the mean of its two neighbours."""
    weight = np.asarray(weight, dtype=float)
    if weight.size < 3 or not np.all(np.isfinite(weight)):
        raise BenchError("an outlier needs three or more finite points")
    residual = np.abs(weight[1:-1] - 0.5 * (weight[:-2] + weight[2:]))
    return int(np.argmax(residual)) + 1


def active_part(vctrl, weight):
    """The converter's points with C inside (0.02, 0.98), ordered by vctrl.

    Outside that range C sits at its rails within the solver's tolerance, and inside it C must
    move one way with vctrl at every point (it falls as vctrl rises). At ff a sweep can land single points on a wrong solution
    (C near 0 in the middle of the curve), which this rejects.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    weight = np.asarray(weight, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != weight.shape or not (np.all(np.isfinite(vctrl))
                                                              and np.all(np.isfinite(weight))):
        raise BenchError("converter curve garbled: unequal vectors or a value that is not finite")
    order = np.argsort(vctrl)
    vctrl, weight = vctrl[order], weight[order]
    inside = np.nonzero((weight > RAILS[0]) & (weight < RAILS[1]))[0]
    if inside.size < 3 or np.any(np.diff(inside) != 1):
        raise BenchError("converter curve leaves its active range between points inside it")
    steps = np.diff(weight[inside])
    if not (np.all(steps < 0) or np.all(steps > 0)):
        raise BenchError("converter C does not move one way with vctrl at every point")
    return vctrl[inside], weight[inside]


def scaled_curve(shape_weights, shape_frequencies, weight, frequency):
    """A band's curve from one measured point and the shape band's curve.

    The shape band's deviation from the law is taken to hold in every band, so the band's
    frequencies are the shape band's scaled through the one measured point.
    """
    shape_weights = np.asarray(shape_weights, dtype=float)
    shape_frequencies = np.asarray(shape_frequencies, dtype=float)
    check_curve(shape_weights, shape_frequencies)
    if not (np.isfinite(weight) and np.isfinite(frequency) and frequency > 0):
        raise BenchError(f"measured point C = {weight}, f = {frequency} is not usable")
    if not shape_weights[0] <= weight <= shape_weights[-1]:
        raise BenchError(f"measured C = {weight:.3f} lies outside the shape band's points")
    return shape_frequencies * frequency / np.interp(weight, shape_weights, shape_frequencies)


def check_curve(x, y):
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise BenchError("a curve needs two or more points in two equal vectors")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise BenchError("a curve holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise BenchError("a curve's abscissa must rise")


def merge_curve(scaled, measured, spacing=MERGE_SPACING):
    """A band's points sorted by C: every measured one, and the scaled ones farther than spacing
    in C from all of them. Each point is (C, f, vctrl); returns the three lists and the indices of
    the measured points."""
    kept = []
    for point in sorted(measured):
        if not kept or point[0] - kept[-1][0] > 0.01:
            kept.append(point)
    for point in scaled:
        if all(abs(point[0] - other[0]) > spacing for other in measured):
            kept.append(point)
    kept.sort()
    weights = np.array([point[0] for point in kept])
    frequencies = np.array([point[1] for point in kept])
    check_curve(weights, frequencies)
    if np.any(np.diff(frequencies) >= 0):
        raise BenchError("a band's merged points do not fall in frequency as C rises")
    measured_set = set(measured)
    return (weights.tolist(), frequencies.tolist(), [point[2] for point in kept],
            [index for index, point in enumerate(kept) if point in measured_set])


def oscillator(corner):
    """vmid, the converter of every band, the ring's points of every band, and the oscillator
    gain measured at every lock point.

    Td is measured in every band at C = 0.5 and the shape over C only in the shape band, which
    places each band's lock points; the gain at each of them comes from its own pair of runs.
    """
    bench = osc.Bench(dict(corner, dir=corner["dir"] / "blocks"))
    spice.run(bench.deck("vmid", SHAPE_BAND, "vmid"), bench.folder, "vmid")
    vmid = float(spice.vector(spice.read_raw(bench.folder / "vmid.raw")[0], "v(vmid)")[0])
    bench.load_state()

    converter = {}
    points = {}
    for band in [SHAPE_BAND] + [band for band in osc.BANDS if band != SHAPE_BAND]:
        vctrl, weight = converter_curve(bench, band, vmid)
        order = np.argsort(vctrl)
        converter[str(band)] = {"vctrl_v": vctrl[order].tolist(), "c": weight[order].tolist()}
        targets = SHAPE_WEIGHTS if band == SHAPE_BAND else (CENTRE,)
        controls = [value for value, _ in osc.controls_for(vctrl, weight, targets)]
        runs = bench.band(band, controls, stop=RANGE_STOP, settle=RANGE_SETTLE, cycles=RANGE_CYCLES)
        points[band] = [(weight, frequency, value) for (weight, frequency), value in zip(runs, controls)]

    # scaled curves, which only place the lock points
    shape = sorted(points[SHAPE_BAND])
    shape_weights = np.array([point[0] for point in shape])
    shape_frequencies = np.array([point[1] for point in shape])
    scaled = {}
    for band in osc.BANDS:
        if band == SHAPE_BAND:
            frequencies = shape_frequencies
        else:
            weight, frequency, _ = points[band][0]
            frequencies = scaled_curve(shape_weights, shape_frequencies, weight, frequency)
        controls = [value for value, _ in osc.controls_for(
            np.array(converter[str(band)]["vctrl_v"]), np.array(converter[str(band)]["c"]), shape_weights)]
        scaled[str(band)] = {"c": shape_weights.tolist(), "f_hz": frequencies.tolist(), "vctrl_v": controls}

    def run(band, vctrl, name):
        (weight, frequency), = bench.band(band, [vctrl], prefix=name, stop=GAIN_STOP, settle=GAIN_SETTLE,
                                          cycles=GAIN_CYCLES)
        return vctrl, frequency, weight

    actives = {band: active_part(curve["vctrl_v"], curve["c"]) for band, curve in converter.items()}
    gain = [loopgain.measured_point(run, band, ratio, vctrl)
            for band, ratio, _, vctrl in loopgain.candidates(scaled, actives)]

    bands = {}
    delays = []
    for band in osc.BANDS:
        measured = list(points[band])
        for point in gain:
            if point["band"] == band:
                measured += [(side[2], side[1], side[0]) for side in (point["low"], point["high"])]
        curve = scaled[str(band)]
        weights, frequencies, controls, indices = merge_curve(
            list(zip(curve["c"], curve["f_hz"], curve["vctrl_v"])), measured)
        bands[str(band)] = {"c": weights, "vctrl_v": controls, "f_hz": frequencies, "measured": indices}
        delays.append(fit_delay(weights, frequencies)[0])

    jitter = []
    for target in JITTER_TARGETS:
        band, ratio, _ = jitter_band(bands, target)
        jitter.append(jitter_point(run, band, ratio, target, *actives[str(band)]))
    return vmid, {"td_s": delays, "bands": bands, "gain": gain, "jitter": jitter}, converter


# jitter points

def settable_ratio(frequency):
    """The settable N (even, 20 to 28) whose multiple of the reference lies nearest a frequency,
    the lower N on a tie."""
    if not (np.isfinite(frequency) and frequency > 0):
        raise BenchError(f"frequency {frequency} is not usable")
    return min(loopgain.RATIOS, key=lambda ratio: (abs(frequency - ratio * loopgain.REFERENCE), ratio))


def jitter_band(bands, target):
    """(band, N, f) of the band whose curve at C = target lies nearest a settable N times the
    reference, with that N and the curve's frequency there; the lower band on a tie.

    bands maps each band to its points (c rising, f_hz). Beyond the curve's ends its end segments
    are extended by at most JITTER_REACH, and a band that does not reach the target then is
    passed over.
    """
    if not (np.isfinite(target) and 0 < target < 1):
        raise BenchError(f"target C = {target} is not usable")
    found = []
    for band, curve in bands.items():
        try:
            weights = np.asarray(curve["c"], dtype=float)
            frequencies = np.asarray(curve["f_hz"], dtype=float)
        except (KeyError, TypeError, ValueError) as error:
            raise BenchError(f"band {band}: curve garbled: {error!r}") from None
        check_curve(weights, frequencies)
        if not weights[0] - JITTER_REACH <= target <= weights[-1] + JITTER_REACH:
            continue
        if target < weights[0]:
            ends = slice(0, 2)
        elif target > weights[-1]:
            ends = slice(-2, None)
        else:
            ends = None
        if ends is None:
            frequency = float(np.interp(target, weights, frequencies))
        else:
            frequency = float(np.polyval(np.polyfit(weights[ends], frequencies[ends], 1), target))
        ratio = settable_ratio(frequency)
        found.append((abs(frequency - ratio * loopgain.REFERENCE), int(band), ratio, frequency))
    if not found:
        raise BenchError(f"no band's curve reaches C = {target}")
    _, band, ratio, frequency = min(found)
    return band, ratio, frequency


def pair_centre(low, high):
    """vctrl, frequency, C, Kv (rad/s/V) and dC/dV at the middle of two runs, each (vctrl, f, C)."""
    loopgain.check_pair(low, high)
    (low_v, low_f, low_c), (high_v, high_f, high_c) = low, high
    span = high_v - low_v
    gain = (high_f - low_f) / span
    slope = (high_c - low_c) / span
    if not (gain > 0 and slope < 0):
        raise BenchError(f"between {low_v:.4f} and {high_v:.4f} V the frequency must rise and C fall with vctrl")
    return 0.5 * (low_v + high_v), 0.5 * (low_f + high_f), 0.5 * (low_c + high_c), 2 * np.pi * gain, slope


def jitter_point(run, band, ratio, target, vctrl_axis, weight_axis):
    """The ring at C = target in one band: vctrl from the converter's curve, and the mean C,
    frequency and Kv of two runs at vctrl -+ loopgain.OFFSET. When C lies more than
    JITTER_TOLERANCE from the target, vctrl moves by the pair's own dC/dV, at most
    JITTER_RECENTRES times.

    run(band, vctrl, name) returns (vctrl, frequency, C) of one run.
    """
    vctrl = loopgain.crossing(vctrl_axis, weight_axis, target)
    label = f"jitter_c0{round(target * 10)}_b{band}"
    for attempt in range(JITTER_RECENTRES + 1):
        low = run(band, vctrl - loopgain.OFFSET, f"{label}_{attempt}_low")
        high = run(band, vctrl + loopgain.OFFSET, f"{label}_{attempt}_high")
        centre, frequency, weight, kv, slope = pair_centre(low, high)
        if abs(weight - target) <= JITTER_TOLERANCE:
            reference = ratio * loopgain.REFERENCE
            return {"target": target, "band": band, "n": ratio, "c": weight, "vctrl_v": centre,
                    "f_ring_hz": frequency, "kv_rad_per_vs": kv, "offset": (frequency - reference) / reference,
                    "low": list(low), "high": list(high), "runs": 2 * (attempt + 1)}
        vctrl = centre + (target - weight) / slope
    raise BenchError(f"band {band}: C = {weight:.3f} still more than {JITTER_TOLERANCE} from {target} after "
                     f"{JITTER_RECENTRES} new centres")


# pump

def charge_gain(ahead_charge, behind_charge, offset):
    """Net charge per cycle over the phase offset; the static parts of the two cycles cancel."""
    if not (np.isfinite(ahead_charge) and np.isfinite(behind_charge)) or offset <= 0:
        raise BenchError("charge gain needs finite charges and a positive offset")
    gain = (ahead_charge - behind_charge) / (2 * offset)
    if gain <= 0:
        raise BenchError(f"charge gain {gain:.3g} A is not positive: a reference ahead must charge vctrl")
    return gain


def code_gains(codes, gains):
    """Gain of every code 0 to 7, linear between the measured codes."""
    codes = np.asarray(codes, dtype=float)
    gains = np.asarray(gains, dtype=float)
    check_curve(codes, gains)
    if codes[0] != 0 or codes[-1] != 7:
        raise BenchError("codes 0 and 7 must both be measured")
    return np.interp(np.arange(8), codes, gains).tolist()


def pump_stop(time, divided, tri, current, vddl, after=MISSING_EDGE - 1e-9, share=0.1, lead=0.2e-9, length=0.2e-9,
              quiet=2e-9, least=5e-6):
    """Divided edge of a missing reference edge to tri and to the end of the pump's DN current,
    as (tri after the edge, current stop after tri).

    The current stops at the last time its magnitude lies at or above share of its on value, the
    mean DN current over `length` that ends `lead` before tri rises, judged to the record's end,
    which must lie `quiet` or more after the stop."""
    half = 0.5 * vddl
    edges = crossings(time, divided, half)
    edges = edges[edges >= after]
    if edges.size == 0:
        raise BenchError(f"no divided edge after {after * 1e9:.1f} ns")
    edge = float(edges[0])
    raised = crossings(time, tri, half)
    raised = raised[raised >= edge]
    if raised.size == 0:
        raise BenchError("tri never rises after the missing reference edge")
    cut = float(raised[0])
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise BenchError("pump current record differs from its time in length or holds a value that is not finite")

    on_window = (time >= cut - lead - length) & (time <= cut - lead)
    if np.count_nonzero(on_window) < 2:
        raise BenchError("no current record before tri rises")
    on = -float(np.mean(current[on_window]))
    if on < least:
        raise BenchError(f"DN current of {on * 1e6:.2f} uA before tri rises, no DN current after the missing "
                         f"reference edge")

    window = time >= edge
    times = time[window]
    values = np.abs(current[window])
    level = share * on
    last = np.nonzero(values >= level)[0][-1]
    if last + 1 >= times.size or times[-1] - times[last] < quiet:
        raise BenchError(f"the pump's current is not below {share:.0%} of its on value for "
                         f"{quiet * 1e9:.1f} ns before the record ends")
    t0, t1 = times[last], times[last + 1]
    v0, v1 = values[last], values[last + 1]
    stop = t0 + (v0 - level) * (t1 - t0) / (v0 - v1)
    return cut - edge, float(stop - cut)


def pump(runs, vhold):
    """Charge gain of every code, and the tri path at PUMP_CODE, whose run alone goes on to the
    missing reference edge."""
    gains = []
    for code in PUMP_CODES:
        bits = {f"bit{bit}": (code >> bit) & 1 for bit in range(3)}
        length = PUMP_STOPS[code == PUMP_CODE]
        plot = runs.run("pump", before=f".csparam run_stop={length:.4g}", vhold=vhold, offset=OFFSET, **bits)
        time = spice.vector(plot, "time")
        current = spice.vector(plot, "i(vq)")
        ahead = charge(time, current, *AHEAD_WINDOW)
        behind = charge(time, current, *BEHIND_WINDOW)
        gains.append(charge_gain(ahead, behind, OFFSET))
        if code == PUMP_CODE:
            tri, stop = pump_stop(time, spice.vector(plot, "v(div)"), spice.vector(plot, "v(tri)"), current,
                                  runs.corner["vddl"])
    return code_gains(PUMP_CODES, gains), {"tri_s": tri, "off_s": stop, "stop_s": tri + stop}


# filter

def filter_admittance(frequency, resistance, c1, c2):
    """R in series with C1, both across C2."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return s * c2 + s * c1 / (1 + s * resistance * c1)


def fit_filter(frequency, admittance):
    """R, C1 and C2 that fit a measured admittance, by least squares on the relative error."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.size < 6 or frequency.shape != admittance.shape:
        raise BenchError("a filter fit needs six or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))):
        raise BenchError("filter response holds a value that is not finite")
    total = admittance[0].imag / (2 * np.pi * frequency[0])
    small = admittance[-1].imag / (2 * np.pi * frequency[-1])
    if not 0 < small < total:
        raise BenchError("filter response is not that of a capacitive type-2 filter")
    # the admittance's real part peaks at the pole 1/(2 pi R C1 C2/(C1 + C2))
    pole = frequency[np.argmax(admittance.real)]
    resistance = 1 / (2 * np.pi * pole * small * (1 - small / total) * total / (total - small))

    def residual(logs):
        model = filter_admittance(frequency, *np.exp(logs))
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate((error.real, error.imag))

    guess = np.log([resistance, total - small, small])
    result = optimize.least_squares(residual, guess, x_scale=1.0, xtol=1e-12, ftol=1e-12)
    if not result.success or np.max(np.abs(result.fun)) > 0.02:
        raise BenchError(f"filter fit misses the response by {np.max(np.abs(result.fun)):.3g}")
    resistance, c1, c2 = np.exp(result.x)
    return float(resistance), float(c1), float(c2)


def loop_filter(runs, vhold):
    plot = runs.run("filter", vhold=vhold)
    frequency = spice.vector(plot, "frequency").real
    admittance = -spice.vector(plot, "i(vin)")
    keep = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    resistance, c1, c2 = fit_filter(frequency[keep], admittance[keep])
    return {"r_ohm": resistance, "c1_f": c1, "c2_f": c2}


# detector

def sweep_lags(cycles=LAG_CYCLES, step=LAG_STEP):
    """Lag of the later clock in each cycle."""
    return np.maximum(np.arange(cycles) - ALIGNED_CYCLE, 0) * step


def divided_sources(lags, vddl, first=FIRST_EDGE, period=1 / 125e6, edge=100e-12):
    """pwl sources of the divided clock: in copy late it comes lags[k] ahead of the reference's
    edge k, in copy early lags[k] behind it; with the run length as a .csparam."""
    lines = []
    for copy, sign in (("late", -1.0), ("early", 1.0)):
        points = [(0.0, 0.0)]
        for index, lag in enumerate(lags):
            rise = first + index * period + sign * lag
            points += [(rise - edge / 2, 0.0), (rise + edge / 2, vddl),
                       (rise + period / 2 - edge / 2, vddl), (rise + period / 2 + edge / 2, 0.0)]
        text = " ".join(f"{time:.6e} {value:.4g}" for time, value in points)
        lines.append(f"vdiv_{copy} div_{copy}_source 0 pwl({text})")
    stop = first + len(lags) * period
    return "\n".join(lines) + f"\n.csparam stop_time={stop:.6e}\n.csparam stop_level={vddl / 2:.4g}\n"


def lag_bound(cycle_edges, lags, rises):
    """Lag at which an output first sets in a sweep: midway between the lag of the cycle of its
    first rise (the cycle of the last edge before it) and the cycle before."""
    cycle_edges = np.asarray(cycle_edges, dtype=float)
    lags = np.asarray(lags, dtype=float)
    rises = np.asarray(rises, dtype=float)
    if cycle_edges.size != lags.size or cycle_edges.size < 2 or np.any(np.diff(cycle_edges) <= 0):
        raise BenchError("lag bound needs one rising edge for each lag")
    if np.any(np.diff(lags) < 0) or lags[-1] <= lags[0]:
        raise BenchError("the lags of a sweep must grow")
    rises = rises[rises > cycle_edges[0]]
    if rises.size == 0:
        raise BenchError(f"the output never sets over lags up to {lags[-1] * 1e9:.2f} ns")
    cycle = int(np.searchsorted(cycle_edges, rises[0]) - 1)
    if cycle < 1:
        raise BenchError("the output sets in the first cycle of the sweep")
    return float(0.5 * (lags[cycle] + lags[cycle - 1])), cycle


def pulse_width(time, up, down, level, start, stop):
    """The longer of the UP and DN pulses that rise between start and stop."""
    widths = []
    for pulse in (up, down):
        rises = crossings(time, pulse, level)
        rises = rises[(rises >= start) & (rises < stop)]
        if rises.size == 0:
            raise BenchError(f"no pulse between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
        falls = crossings(time, pulse, level, rising=False)
        falls = falls[falls > rises[0]]
        if falls.size == 0:
            raise BenchError("a pulse never ends")
        widths.append(float(falls[0] - rises[0]))
    return max(widths)


def detector_figures(plot, lags, vddl):
    """In-lock pulse at the aligned cycle, the hold's and each long-pulse sampler's lag bound,
    and the hold's rise after the divided edge of its cycle."""
    time = spice.vector(plot, "time")
    half = 0.5 * vddl

    def rising(name):
        return crossings(time, spice.vector(plot, name), half)

    reference = rising("v(ref_late)")
    divided_late = rising("v(div_late)")
    # the run stops at the hold's rise, so it holds the cycles up to that one
    cycles = min(reference.size, divided_late.size, lags.size)
    if cycles < ALIGNED_CYCLE + 2:
        raise BenchError(f"detector run holds {cycles} cycles of the sweep")
    reference, divided_late, lags = reference[:cycles], divided_late[:cycles], lags[:cycles]
    if np.max(np.abs(reference - divided_late - lags)) > 20e-12:
        raise BenchError("the edges of the detector run do not follow the sweep's lags")
    aligned = max(reference[ALIGNED_CYCLE], divided_late[ALIGNED_CYCLE])
    pulse = pulse_width(time, spice.vector(plot, "v(up_late)"), spice.vector(plot, "v(dn_late)"), half,
                        aligned - 0.3e-9, aligned + 2e-9)
    hold_lag, cycle = lag_bound(divided_late, lags, rising("v(hold_late)"))
    hold_rise = float(rising("v(hold_late)")[0] - divided_late[cycle])
    wide_dn_lag, _ = lag_bound(divided_late, lags, rising("v(wide_late)"))
    wide_up_lag, _ = lag_bound(reference, lags, rising("v(wide_early)"))
    figures = {"pulse_s": pulse, "hold_lag_s": hold_lag, "hold_rise_s": hold_rise,
               "wide_dn_lag_s": wide_dn_lag, "wide_up_lag_s": wide_up_lag}
    if not all(0 < value < 4e-9 for value in figures.values()):
        raise BenchError(f"detector figures out of range: {figures}")
    return figures


def detector(runs):
    lags = sweep_lags()
    (runs.folder / "divided.sp").write_text(divided_sources(lags, runs.corner["vddl"]))
    plot = runs.run("detector", first_edge=FIRST_EDGE)
    return detector_figures(plot, lags, runs.corner["vddl"])


# preset follower

def preset_figures(vctrl, current, vmid, span=RESISTANCE_SPAN):
    """Output resistance at vmid (from the current's slope over vmid +- span) and the largest
    current that the follower sources below vmid and sinks above it."""
    vctrl = np.asarray(vctrl, dtype=float)
    current = np.asarray(current, dtype=float)
    if vctrl.size < 5 or vctrl.shape != current.shape or np.any(np.diff(vctrl) <= 0):
        raise BenchError("preset curve needs five or more points at rising vctrl")
    if not np.all(np.isfinite(current)):
        raise BenchError("preset curve holds a current that is not finite")
    if not vctrl[0] < vmid - span and vmid + span < vctrl[-1]:
        raise BenchError("preset curve does not span vmid")
    slope = (np.interp(vmid + span, vctrl, current) - np.interp(vmid - span, vctrl, current)) / (2 * span)
    if not slope < 0:
        raise BenchError("the preset follower does not draw vctrl towards vmid")
    source = float(np.max(current[vctrl < vmid]))
    sink = float(-np.min(current[vctrl > vmid]))
    if not (source > 0 and sink > 0):
        raise BenchError("the preset follower does not both source and sink")
    return {"resistance_ohm": float(-1 / slope), "source_a": source, "sink_a": sink}


def preset(runs, vmid):
    plot = runs.run("preset", vhold=vmid, before=f".csparam sweep_stop={runs.corner['vdd']:.4g}")
    vctrl = spice.vector(plot, "v(vctrl)")
    current = spice.vector(plot, "i(vforce)")
    figures = preset_figures(vctrl, current, vmid)
    figures.update({"vctrl_v": vctrl.tolist(), "current_a": current.tolist()})
    return figures


# divider and logic delays

def chain_latency(output_edges, stages):
    """Time from each output edge back to the input edge that caused it, stage by stage: each
    stage's edge is the last edge of the stage before it, because every stage's delay is shorter
    than half of its input's period."""
    latencies = []
    for edge in np.asarray(output_edges, dtype=float):
        moment = edge
        for stage in reversed(stages):
            stage = np.asarray(stage, dtype=float)
            earlier = stage[stage < moment]
            if earlier.size == 0:
                raise BenchError(f"no stage edge before {moment * 1e9:.3f} ns")
            moment = float(earlier[-1])
        latencies.append(edge - moment)
    if not latencies:
        raise BenchError("no divided edge to trace")
    return np.array(latencies)


def both_edges(time, value, level):
    return np.sort(np.concatenate([crossings(time, value, level), crossings(time, value, level, rising=False)]))


def divider_latency(runs):
    plot = runs.run("divider", fin=TAP_FREQUENCY)
    time = spice.vector(plot, "time")
    half = 0.5 * runs.corner["vddl"]

    def difference(positive, negative):
        return both_edges(time, spice.vector(plot, positive) - spice.vector(plot, negative), 0.0)

    stages = [difference("v(clk_p)", "v(clk_n)"), difference("v(xdut.half_p)", "v(xdut.half_n)"),
              difference("v(xdut.pre_p)", "v(xdut.pre_n)"), both_edges(time, spice.vector(plot, "v(xdut.pre)"), half)]
    divided = crossings(time, spice.vector(plot, "v(div)"), half)
    divided = divided[divided > 2e-9]
    return float(np.max(chain_latency(divided, stages)))


def clock_to_output(time, clock, output, level, start=1.5e-9):
    """The larger of the rising and falling clock-to-output delays from the clock's rising
    edges after start."""
    edges = crossings(time, clock, level)
    edges = edges[edges >= start]
    if edges.size < 2:
        raise BenchError("clock-to-output needs two clock edges")
    delays = {}
    for rising in (True, False):
        changes = crossings(time, output, level, rising)
        found = []
        for edge in edges:
            after = changes[(changes > edge) & (changes < edge + 4e-9)]
            if after.size:
                found.append(after[0] - edge)
        if not found:
            raise BenchError(f"the output never {'rises' if rising else 'falls'} after a clock edge")
        delays[rising] = max(found)
    return float(max(delays.values()))


def logic_delay(runs):
    plot = runs.run("flop")
    return clock_to_output(spice.vector(plot, "time"), spice.vector(plot, "v(clk)"), spice.vector(plot, "v(q)"),
                           0.5 * runs.corner["vddl"])


def measure(corner):
    """Block figures in the interface format, with the CPU minutes of each group of runs."""
    runs = Corner(corner)
    cpu = {}

    def timed(name, function, *arguments):
        before = spice.cpu_minutes()
        result = function(*arguments)
        cpu[name] = spice.cpu_minutes() - before
        return result

    vmid, oscillator_figures, converter = timed("oscillator", oscillator, corner)
    gains, tri_path = timed("pump", pump, runs, vmid)
    delays = timed("delays", lambda: {"tri_s": tri_path["off_s"], "pump_stop_s": tri_path["stop_s"],
                                      "divider_s": divider_latency(runs), "logic_s": logic_delay(runs)})
    return {
        "corner": corner["name"],
        "vmid_v": vmid,
        "oscillator": oscillator_figures,
        "converter": converter,
        "pump": {"gain_a": gains, "measured_codes": list(PUMP_CODES), "vhold_v": vmid},
        "filter": timed("filter", loop_filter, runs, vmid),
        "detector": timed("detector", detector, runs),
        "preset": timed("preset", preset, runs, vmid),
        "delays": delays,
        "cpu_min": dict(cpu, total=spice.cpu_minutes()),
    }
