"""Behavioural loop: the Verilog-A oscillator, XSPICE divider, detector and pump, the corner's
filter cell and the logic by d_cosim, with the runs and measurements of start-up, loss of
reference, holdover and relock."""

import argparse
from concurrent import futures
import json
import pathlib
import sys

import numpy as np
from scipy import optimize

from . import loopgain, measure, netlist, spice
from .spice import BenchError

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "model" / "loop.sp"
PARTS = (ROOT / "model" / "divider.sp", ROOT / "model" / "detector.sp")
OSCILLATOR = ROOT / "build" / "model" / "oscillator.osdi"
LOGIC = ROOT / "build" / "model" / "logic_cosim.so"

REFERENCE = 125e6
PERIOD = 1.0 / REFERENCE
REF_DELAY = 2e-9
BANDS = 8
CONVERTER_ORDER = 5
DEVIATION_ORDER = 6
ACTIVE = (0.02, 0.98)

# lock points and measured band points weigh in the deviation fit above the band's scaled
# points, because those are the shape band's curve carried to the band; a heavier weight bends
# the deviation away from the scaled points at the band ends
LOCK_WEIGHT = 4.0
KV_STEP = 15e-3
KV_TOLERANCE = 0.05
RATIOS = (20, 22, 24, 26, 28)

# time step: the fastest band reaches about 6.8 GHz at ff during the search, and the divider's
# input bridge needs two points or more in each half cycle there
STEP = 25e-12

# stimulus timing
POWER_UP_RESET = 1e-6
SHORT_RESET = 50e-9
SPI_HALF = 40e-9
LOCK_ALLOWANCE = 5.2e-6
HOLDOVER = 2e-6
FLAG_ALLOWANCE = 0.3e-6
LONG_OUTAGE = 5.0e-6
RELOCK_ALLOWANCE = 3.4e-6
OUT_SWING = 0.2

# registers
CTRL, NDIV, ICP = 0x00, 0x01, 0x02
CTRL_START, CTRL_OUT_EN, CTRL_RESTART = 0x01, 0x02, 0x10

# least tri path: loop.sp's buffer runs pump_edge / 2 (10 ps) shorter than it, and 1 ps more
TRI_FLOOR = 11e-12

SAVED = ["time", "v(vctrl)", "v(band0)", "v(band1)", "v(band2)", "v(lock_a)", "v(lor_a)",
         "v(clk_p)", "v(clk_n)", "v(ref)", "v(div_a)", "v(gate_level)", "v(preset_level)"]


# fits

def fit_converter(points, vmid):
    """C = (1 - tanh(k0 + k1 u + ... + k5 u^5)) / 2 with u = vctrl - vmid, through one band's
    points, and the largest error in C."""
    if len(points["vctrl_v"]) != len(points["c"]):
        raise BenchError("converter: vctrl and C differ in length")
    voltages = np.asarray(points["vctrl_v"], dtype=float) - vmid
    weights = np.asarray(points["c"], dtype=float)
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(weights))):
        raise BenchError("a converter point is not finite")
    # points on the rails (C of 0 or 1 within the solver's error at ff) carry no slope, and
    # arctanh would weigh them without bound
    active = (weights > ACTIVE[0]) & (weights < ACTIVE[1])
    voltages, weights = voltages[active], weights[active]
    if weights.size < 4:
        raise BenchError(f"the converter fit needs four or more values of C inside {ACTIVE}")
    # two points more than coefficients at the least, so that a wrong point shows in the error
    argument = np.arctanh(1.0 - 2.0 * weights)
    coefficients = np.polyfit(voltages, argument, min(CONVERTER_ORDER, weights.size - 2))[::-1]
    coefficients = np.concatenate([coefficients, np.zeros(CONVERTER_ORDER + 1 - coefficients.size)])

    # C must fall as vctrl rises over the whole supply, or the loop's sign turns
    span = np.linspace(-vmid, 2.5 - vmid, 501)
    if np.any(np.polyval(np.polyder(coefficients[::-1]), span) <= 0):
        raise BenchError("converter fit is not monotonic between 0 V and 2.5 V")
    error = np.max(np.abs(converter_weight(coefficients, voltages + vmid, vmid) - weights))
    return coefficients, float(error)


def converter_weight(coefficients, vctrl, vmid):
    u = np.asarray(vctrl, dtype=float) - vmid
    return 0.5 * (1.0 - np.tanh(np.polyval(np.asarray(coefficients)[::-1], u)))


def converter_slope(coefficients, vctrl, vmid):
    """dC/dvctrl of the fitted converter."""
    u = np.asarray(vctrl, dtype=float) - vmid
    polynomial = np.asarray(coefficients)[::-1]
    return -0.5 * np.polyval(np.polyder(polynomial), u) / np.cosh(np.polyval(polynomial, u)) ** 2


def fit_deviation(weights, frequencies, delay, locks=(), measured=None):
    """Relative deviation of measured frequencies from f = 1/((6 + 4C) Td), as polynomial
    coefficients in C - 0.5 (lowest first, DEVIATION_ORDER + 1 of them).

    Each lock point (C, f, df/dC) adds its frequency and its slope, both weighted by
    LOCK_WEIGHT and each as a relative error, so that the model's gain at the lock point
    follows the gain measured there. The band's points listed in measured weigh as much.
    """
    weights = np.asarray(weights, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if weights.size < 2 or weights.shape != frequencies.shape or np.any(frequencies <= 0):
        raise BenchError("a deviation fit needs two or more positive frequencies")
    order = min(DEVIATION_ORDER, weights.size + 2 * len(locks) - 1)
    powers = np.arange(order + 1)
    scale = np.ones(weights.size)
    if measured is not None and len(locks):
        scale[np.asarray(measured, dtype=int)] = LOCK_WEIGHT
    rows = [scale[:, None] * (weights - 0.5)[:, None] ** powers]
    wanted = [scale * (frequencies / measure.law(weights, delay) - 1.0)]
    for weight, frequency, slope in locks:
        if not (np.isfinite(weight) and np.isfinite(frequency) and np.isfinite(slope) and frequency > 0
                and slope < 0):
            raise BenchError(f"lock point C = {weight}, f = {frequency}, df/dC = {slope} is not usable")
        law = float(measure.law(weight, delay))
        law_slope = -4.0 * delay * law ** 2
        x = weight - 0.5
        # f = (1 + d) law, so df/dC = d' law + (1 + d) law' with 1 + d = f / law at the point
        rows.append(LOCK_WEIGHT * (x ** powers)[None, :])
        wanted.append([LOCK_WEIGHT * (frequency / law - 1.0)])
        derivative = np.where(powers > 0, powers * x ** np.maximum(powers - 1, 0), 0.0)
        scale = LOCK_WEIGHT * law / abs(slope)
        rows.append(scale * derivative[None, :])
        wanted.append([scale * (slope - frequency / law * law_slope) / law])
    coefficients, *_ = np.linalg.lstsq(np.vstack(rows), np.concatenate(wanted), rcond=None)
    return np.concatenate([coefficients, np.zeros(DEVIATION_ORDER + 1 - coefficients.size)])


def band_locks(lock_points, band, coefficients, vmid):
    """(C, f, df/dC) of each lock point in a band, C and dC/dV from the band's converter fit."""
    locks = []
    for point in lock_points:
        if int(point["band"]) != band:
            continue
        vctrl = float(point["vctrl_v"])
        weight = float(converter_weight(coefficients, vctrl, vmid))
        slope = float(point["kvco_hz_per_v"]) / float(converter_slope(coefficients, vctrl, vmid))
        locks.append((weight, float(point["n"]) * REFERENCE, slope))
    return locks


def check_lock_points(lock_points):
    """The lock points as the model bench reads them: band, N, vctrl and the oscillator gain
    measured there (Hz/V)."""
    if not lock_points:
        raise BenchError("no lock point with a measured oscillator gain")
    checked = []
    for point in lock_points:
        try:
            band, ratio = int(point["band"]), int(point["n"])
            vctrl, gain = float(point["vctrl_v"]), float(point["kvco_hz_per_v"])
        except (KeyError, TypeError, ValueError) as error:
            raise BenchError(f"lock point garbled: {point!r} ({error!r})") from None
        if not (0 <= band < BANDS and ratio in RATIOS and np.isfinite(vctrl) and np.isfinite(gain)
                and gain > 0):
            raise BenchError(f"lock point out of range: {point!r}")
        checked.append({"band": band, "n": ratio, "vctrl_v": vctrl, "kvco_hz_per_v": gain})
    return checked


def oscillator_parameters(blocks, lock_points=()):
    """Parameters of the oscillator model at the corner of the block figures."""
    vmid = float(blocks["vmid_v"])
    delays = blocks["oscillator"]["td_s"]
    if len(delays) != BANDS:
        raise BenchError(f"{len(delays)} band delays, {BANDS} needed")
    parameters = {"vmid": vmid}
    for band in range(BANDS):
        converter = blocks["converter"].get(str(band))
        if converter is None:
            raise BenchError(f"converter points of band {band} missing")
        coefficients, _ = fit_converter(converter, vmid)
        for index, value in enumerate(coefficients):
            parameters[f"k{band}_{index}"] = float(value)
        points = blocks["oscillator"]["bands"].get(str(band))
        if points is None:
            raise BenchError(f"oscillator points of band {band} missing")
        parameters[f"td{band}"] = float(delays[band])
        locks = band_locks(lock_points, band, coefficients, vmid)
        deviation = fit_deviation(points["c"], points["f_hz"], delays[band], locks, points.get("measured"))
        for index, value in enumerate(deviation):
            parameters[f"d{band}_{index}"] = float(value)
    return parameters


def model_frequency(parameters, vctrl, band):
    """Frequency of the oscillator model at a control voltage and band."""
    coefficients = [parameters[f"k{band}_{index}"] for index in range(CONVERTER_ORDER + 1)]
    weight = converter_weight(coefficients, vctrl, parameters["vmid"])
    deviation = np.polyval([parameters[f"d{band}_{index}"] for index in range(DEVIATION_ORDER, -1, -1)],
                           weight - 0.5)
    return (1.0 + deviation) * measure.law(weight, parameters[f"td{band}"])


def model_gain(parameters, band, ratio, span=(-0.6, 0.6)):
    """vctrl where the model's band meets N x 125 MHz, and its gain there (Hz/V) over
    +-KV_STEP, as the transistor runs take it."""
    target = ratio * REFERENCE
    vmid = parameters["vmid"]

    def error(vctrl):
        return float(model_frequency(parameters, vctrl, band)) - target

    grid = vmid + np.linspace(span[0], span[1], 121)
    values = np.array([error(value) for value in grid])
    signs = np.nonzero(np.sign(values[:-1]) != np.sign(values[1:]))[0]
    if signs.size == 0:
        raise BenchError(f"the model's band {band} does not reach {target / 1e9:.3f} GHz")
    # the crossing nearest vmid, where the loop locks
    index = signs[np.argmin(np.abs(grid[signs] - vmid))]
    vctrl = optimize.brentq(error, grid[index], grid[index + 1], xtol=1e-9)
    gain = (error(vctrl + KV_STEP) - error(vctrl - KV_STEP)) / (2 * KV_STEP)
    return vctrl, gain


def gain_check(parameters, lock_points, tolerance=KV_TOLERANCE):
    """The model's gain at every lock point against the measured one; the largest relative
    difference in percent. A difference above tolerance stops the bench."""
    worst_error = 0.0
    rows = []
    for point in lock_points:
        vctrl, gain = model_gain(parameters, point["band"], point["n"])
        error = gain / point["kvco_hz_per_v"] - 1.0
        rows.append((point["band"], point["n"], vctrl, gain, point["kvco_hz_per_v"], error))
        worst_error = max(worst_error, abs(error))
    if worst_error > tolerance:
        text = "; ".join(f"band {band} N = {ratio}: model {gain / 1e9:.3f}, measured {measured / 1e9:.3f} GHz/V"
                         for band, ratio, _, gain, measured, error in rows if abs(error) > tolerance)
        raise BenchError(f"behavioural oscillator gain differs from the measured one by more than "
                         f"{100 * tolerance:.0f} %: {text}")
    return 100.0 * worst_error, rows


# stimulus

def spi_frame(start, address, data):
    """Edges of one write frame in mode 0 as (time, sclk, csn, mosi), and the time of its last
    rising sclk edge."""
    word = ((address & 0x7F) << 8) | (data & 0xFF)
    events = [(start, 0, 0, (word >> 15) & 1)]
    for bit in range(16):
        level = (word >> (15 - bit)) & 1
        begin = start + 2 * SPI_HALF * bit
        if bit:
            events.append((begin, 0, 0, level))
        events.append((begin + SPI_HALF, 1, 0, level))
    last_rise = start + 2 * SPI_HALF * 15 + SPI_HALF
    events.append((start + 32 * SPI_HALF, 0, 0, 0))
    events.append((start + 33 * SPI_HALF, 0, 1, 0))
    return events, last_rise


def restart_frames(start, swallow):
    """NDIV, ICP (the pump code of that N) and then CTRL with restart, returning the events and the
    restart time."""
    events = []
    frame = 36 * SPI_HALF
    for index, (address, data) in enumerate(((NDIV, swallow), (ICP, loopgain.PUMP_CODE[2 * (10 + swallow)]),
                                             (CTRL, CTRL_START | CTRL_OUT_EN | CTRL_RESTART))):
        edges, last_rise = spi_frame(start + index * frame, address, data)
        events.extend(edges)
    return events, last_rise


def inputs_text(release, spi_events):
    """d_source lines for [rst_n sclk csn mosi]."""
    state = {"rst_n": 0, "sclk": 0, "csn": 1, "mosi": 0}
    changes = [(0.0, dict(state))]
    state["rst_n"] = 1
    changes.append((release, dict(state)))
    for time, sclk, csn, mosi in sorted(spi_events):
        state.update(sclk=sclk, csn=csn, mosi=mosi)
        changes.append((time, dict(state)))
    lines = []
    for time, values in changes:
        if lines and abs(time - lines[-1][0]) < 1e-15:
            lines[-1] = (time, values)
        else:
            lines.append((time, values))
    return "".join(f"{time:.6e} " + " ".join(f"{values[name]}s" for name in ("rst_n", "sclk", "csn", "mosi"))
                   + "\n" for time, values in lines)


def enable_source(outages):
    """PWL reference enable, each outage (stop, return) cut inside the low phase."""
    points = [(0.0, 1.0)]
    for stop, back in outages:
        points += [(stop, 1.0), (stop + 10e-12, 0.0), (back, 0.0), (back + 10e-12, 1.0)]
    return "venable ref_enable 0 pwl(" + " ".join(f"{time:.6e} {value:g}" for time, value in points) + ")\n"


def edge_time(index):
    return REF_DELAY + index * PERIOD


# deck

def preset_function(preset):
    """The preset follower's measured output current against vctrl as a .func of a pwl."""
    voltages = np.asarray(preset["vctrl_v"], dtype=float)
    currents = np.asarray(preset["current_a"], dtype=float)
    if voltages.size < 3 or voltages.shape != currents.shape or np.any(np.diff(voltages) <= 0):
        raise BenchError("preset curve needs three or more points at rising vctrl")
    if not np.all(np.isfinite(currents)):
        raise BenchError("preset curve holds a current that is not finite")
    pairs = ", ".join(f"{voltage:.5g}, {current:.6g}" for voltage, current in zip(voltages, currents))
    return f".func preset_current(x) {{pwl(x, {pairs})}}"


def tri_delay(measured):
    """The tri path's delay as the model's buffer takes it. The pump's own fast path can stop the
    current before tri reaches mid-swing (ff), and a buffer cannot run early, so such a path is
    taken at TRI_FLOOR, which turns the model's pump off later than the cell's."""
    if not (np.isfinite(measured) and -1e-9 < measured < 4e-9):
        raise BenchError(f"tri path of {measured} s is out of range")
    if measured < TRI_FLOOR:
        print(f"note: the pump stops {measured * 1e12:.0f} ps after tri's mid-swing; the model takes "
              f"{TRI_FLOOR * 1e12:.0f} ps", file=sys.stderr)
    return max(measured, TRI_FLOOR)


def corner_text(blocks, parameters):
    gains = blocks["pump"]["gain_a"]
    if len(gains) != 8:
        raise BenchError(f"{len(gains)} pump gains, 8 needed")
    detector = blocks["detector"]
    delays = blocks["delays"]
    names = {"pulse_width": detector["pulse_s"], "hold_lag": detector["hold_lag_s"],
             "hold_rise": detector["hold_rise_s"], "wide_dn_lag": detector["wide_dn_lag_s"],
             "wide_up_lag": detector["wide_up_lag_s"], "tri_delay": tri_delay(delays["tri_s"]),
             "divider_latency": delays["divider_s"], "logic_delay": delays["logic_s"]}
    for name, value in names.items():
        if not (np.isfinite(value) and 0 < value < 4e-9):
            raise BenchError(f"{name} of {value} s is out of range")
    if detector["hold_rise_s"] <= detector["hold_lag_s"]:
        raise BenchError("the hold rises before its sampling lag")
    lines = [f".param vmid={blocks['vmid_v']:.6g}"]
    lines += [f".param gain{code}={gain:.6g}" for code, gain in enumerate(gains)]
    lines += [f".param {name}={value:.6g}" for name, value in names.items()]
    lines.append(preset_function(blocks["preset"]))
    fields = " ".join(f"{name}={value:.10g}" for name, value in parameters.items())
    lines.append(f".model oscillator oscillator ({fields} vthreshold={{vddl / 2}} vcm={{vdd - 0.15}}"
                 " swing={swing})")
    return "\n".join(lines) + "\n"


def run_text(stop, outages, step=STEP):
    # 1.234 ps keeps the last time point off an oscillator or reference edge
    return (f".param ref_frequency={REFERENCE:.6g} ref_delay={REF_DELAY:.6g}\n" + enable_source(outages)
            + f".csparam tran_step={step:.6e}\n.csparam tran_stop={stop + 1.234e-12:.6e}\n")


def logic_outputs(deck_text):
    """Nodes of the logic's output list in the deck."""
    joined = deck_text.replace("\n+", " ")
    for line in joined.splitlines():
        fields = line.split("]")
        if line.lower().startswith("alogic ") and len(fields) >= 3:
            return fields[1].replace("[", "").split()
    raise BenchError("no alogic line with an output list in the deck")


def ties_text(deck_text):
    """Logic outputs that the logic does not drive yet, tied low: align_d until the logic has
    its align output."""
    if "align_d" in logic_outputs(deck_text):
        return "\n"
    return "atie_align align_d tie_low\n.model tie_low d_pulldown\n"


def filter_nodes(text):
    ports, lines = netlist.subckt(text, "lpf")
    nodes = set()
    for line in lines:
        for field in line.split()[1:3]:
            if "=" not in field and field.lower() not in ports and field != "0":
                nodes.add(field.lower())
    return sorted(nodes)


class Loop:
    def __init__(self, blocks, folder, corner, lock_points, step=STEP):
        self.blocks = blocks
        self.step = step
        self.folder = pathlib.Path(folder)
        self.corner = corner
        self.lock_points = check_lock_points(lock_points)
        self.parameters = oscillator_parameters(blocks, self.lock_points)
        self.cpu = {}
        for path in (OSCILLATOR, LOGIC):
            if not path.is_file():
                raise BenchError(f"{path} missing; run make model")
        self.netlist_text = pathlib.Path(corner["netlist"]).read_text()
        self.aligned = "align_d" in logic_outputs(DECK.read_text())

    def simulate(self, name, stop, vctrl_start, release, spi_events=(), outages=()):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for path in (OSCILLATOR, LOGIC) + PARTS:
            link = folder / path.name
            if link.is_symlink() or link.exists():
                link.unlink()
            link.symlink_to(path)
        deck = DECK.read_text()
        (folder / "kit.sp").write_text(f".include {self.corner['header']}\n.include {self.corner['netlist']}\n")
        (folder / "corner.sp").write_text(corner_text(self.blocks, self.parameters))
        (folder / "ties.sp").write_text(ties_text(deck))
        (folder / "run.sp").write_text(run_text(stop, outages, self.step))
        (folder / "inputs.txt").write_text(inputs_text(release, spi_events))
        nodes = ["vctrl"] + [f"xfilter.{node}" for node in filter_nodes(self.netlist_text)]
        (folder / "start.sp").write_text("".join(f".ic v({node})={vctrl_start:.6g}\n" for node in nodes))
        usage = {}
        spice.run(deck, folder, "loop", cpu=usage)
        self.cpu[name] = usage["loop"]
        plot = spice.read_raw(folder / "loop.raw")[0]
        return {name: spice.vector(plot, name) for name in SAVED}

    def ring_check(self, points=((4, 1.35), (4, 1.5), (4, 1.65), (0, 1.5), (7, 1.5)), stop=40e-9):
        """Largest relative error of the model's tap frequency against its own equations, at the
        run's time step."""
        folder = self.folder / "ring"
        folder.mkdir(parents=True, exist_ok=True)
        link = folder / OSCILLATOR.name
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(OSCILLATOR)
        lines = ["bogvco oscillator model check", ".param vddl=1.2 vdd=2.5 swing=0.3",
                 corner_text(self.blocks, self.parameters)]
        for index, (band, vctrl) in enumerate(points):
            lines.append(f"vctrl{index} vctrl{index} 0 {vctrl}")
            for bit in range(3):
                lines.append(f"vband{index}_{bit} band{index}_{bit} 0 {1.2 * ((band >> bit) & 1)}")
            lines.append(f"nring{index} vctrl{index} band{index}_0 band{index}_1 band{index}_2 "
                         f"tap{index}_p tap{index}_n oscillator")
        saves = " ".join(f"v(tap{index}_p) v(tap{index}_n)" for index in range(len(points)))
        lines += [".control", "pre_osdi ./oscillator.osdi",
                  f"tran {self.step:.6e} {stop:.6e} 0 {self.step:.6e} uic", f"write ring.raw {saves}",
                  ".endc", ".end"]
        spice.run("\n".join(lines) + "\n", folder, "ring", cpu=self.cpu)
        plot = spice.read_raw(folder / "ring.raw")[0]
        time = spice.vector(plot, "time")
        errors = []
        for index, (band, vctrl) in enumerate(points):
            tap = spice.vector(plot, f"v(tap{index}_p)") - spice.vector(plot, f"v(tap{index}_n)")
            measured = measure.frequency(time, tap, 0.0, 2e-9)
            wanted = float(model_frequency(self.parameters, vctrl, band))
            errors.append(abs(measured / wanted - 1.0))
        return 100.0 * max(errors)


# measurements

def rising(time, value, level=0.5):
    return measure.crossings(time, value, level)


def output_edges(time, value):
    """Rising zero crossings of a smooth clock, each refined by the cubic through the two
    points either side of it, because a straight line between coarse time points bends every
    edge by a share of the step."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    coarse = measure.crossings(time, value, 0.0)
    index = np.searchsorted(time, coarse) - 1
    edges = []
    for position, guess in zip(index, coarse):
        if position < 1 or position + 2 >= time.size:
            edges.append(guess)
            continue
        window = slice(position - 1, position + 3)
        origin = time[position]
        scale = time[position + 1] - origin
        cubic = np.polyfit((time[window] - origin) / scale, value[window], 3)
        roots = np.roots(cubic)
        roots = roots[(np.abs(roots.imag) < 1e-9) & (roots.real >= -1e-9) & (roots.real <= 1 + 1e-9)].real
        edges.append(origin + scale * roots[0] if roots.size == 1 else guess)
    return np.array(edges)


def lock_time(time, lock, start, end):
    """Time from start to the first rise of the lock flag before end; the flag must be low at
    start or fall after it first."""
    time = np.asarray(time, dtype=float)
    lock = np.asarray(lock, dtype=float)
    if time.size < 2 or lock.shape != time.shape:
        raise BenchError("lock time needs equal time and flag vectors")
    if not time[0] <= start < end:
        raise BenchError(f"start {start:.4g} s lies outside the record or after its end")
    low_from = start
    if np.interp(start, time, lock) > 0.5:
        falls = measure.crossings(time, lock, 0.5, rising=False)
        falls = falls[(falls > start) & (falls < end)]
        if falls.size == 0:
            raise BenchError(f"lock flag high at {start * 1e6:.3f} us and never cleared")
        low_from = falls[0]
    rises = measure.crossings(time, lock, 0.5)
    rises = rises[(rises > low_from) & (rises < end)]
    if rises.size == 0:
        raise BenchError(f"no lock between {start * 1e6:.3f} and {end * 1e6:.3f} us")
    return float(rises[0] - start)


def flag_periods(reference_edges, stop, flag_rises, period=PERIOD):
    """Last reference edge before stop to the first flag rise after it, in reference periods."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    flag_rises = np.asarray(flag_rises, dtype=float)
    before = reference_edges[reference_edges < stop]
    if before.size == 0:
        raise BenchError(f"no reference edge before the stop at {stop * 1e6:.3f} us")
    flags = flag_rises[flag_rises > before[-1]]
    if flags.size == 0:
        raise BenchError(f"no flag after the stop at {stop * 1e6:.3f} us")
    if np.any((reference_edges > before[-1]) & (reference_edges < flags[0])):
        raise BenchError(f"reference edges between the stop at {stop * 1e6:.3f} us and its flag")
    return float((flags[0] - before[-1]) / period)


def holdover_error_pct(edges, start, length, target, cycles=16):
    """Largest frequency error over groups of whole output cycles from start to start + length,
    relative to target, in percent. The output must run through the whole span."""
    edges = np.asarray(edges, dtype=float)
    if target <= 0 or length <= 0:
        raise BenchError("holdover needs a positive target frequency and length")
    inside = edges[(edges >= start) & (edges <= start + length)]
    if inside.size < cycles + 1:
        raise BenchError(f"{inside.size} output edges in the holdover span, {cycles + 1} needed")
    gaps = np.diff(np.concatenate([[start], inside, [start + length]]))
    if np.max(gaps) > 3.0 / target:
        raise BenchError(f"output stopped for {np.max(gaps) * 1e9:.2f} ns in the holdover span")
    errors = []
    for first in range(0, inside.size - cycles, cycles):
        frequency = cycles / (inside[first + cycles] - inside[first])
        errors.append(abs(frequency / target - 1.0))
    return 100.0 * max(errors)


def worst(values):
    values = [float(value) for value in values]
    if not values or not np.all(np.isfinite(values)):
        raise BenchError("no finite value to pick the worst from")
    return max(values)


# runs

RESTARTS = (20, 22, 26, 28)
SECOND_OUTAGE = 0.5e-6
RETURNS = (3, 4, 5, 6, 7, 8, 3, 6)
RETURN_RELOCK = 2.2e-6
SEARCH_STOP_CYCLES = 34
SEARCH_OUTAGE = 1e-6


def starts(loop):
    """Cold start at N = 24 from a discharged filter and a 1 us reset, then restarts at N = 20,
    22, 26 and 28 by SPI, each restart LOCK_ALLOWANCE after the one before; NDIV and ICP are
    shadow registers, so their frames go out while the loop still acquires. Returns the lock
    times and the record."""
    release = POWER_UP_RESET
    events = []
    begins = [(24, release)]
    for ratio in RESTARTS:
        restart_at = begins[-1][1] + LOCK_ALLOWANCE
        frames, restart = restart_frames(restart_at - 3 * 36 * SPI_HALF, ratio // 2 - 10)
        events += frames
        begins.append((ratio, restart))
    stop = begins[-1][1] + LOCK_ALLOWANCE
    record = loop.simulate("starts", stop, 0.0, release, events)
    time, lock = record["time"], record["v(lock_a)"]
    ends = [begin for _, begin in begins[1:]] + [stop]
    times = {ratio: lock_time(time, lock, begin, end) for (ratio, begin), end in zip(begins, ends)}
    return times, record, release


def pin_edges(time, value, vdd):
    """Rising crossings of one output pin through its own middle level."""
    return output_edges(time, np.asarray(value, dtype=float) - (vdd - 0.5 * OUT_SWING))


def outage_plan(release, aligned):
    """Outages as (kind, stop, return): four stops one delivered edge apart in the watchdog's
    cycle of four, the last of them long, and with the align hold a second outage 0.5 us into
    the relock after the first."""
    plan = []
    delivered = 0
    edge = int(np.ceil((release + LOCK_ALLOWANCE - REF_DELAY) / PERIOD))
    for phase in range(4):
        # the watchdog's divider counts delivered edges, so each stop falls one edge later in
        # its cycle of four than the one before
        while (delivered + edge + 1) % 4 != phase:
            edge += 1
        outage = LONG_OUTAGE if phase == 3 else FLAG_ALLOWANCE + HOLDOVER
        stop = edge_time(edge) + 0.75 * PERIOD
        back_edge = int(np.ceil((stop + outage - REF_DELAY) / PERIOD))
        plan.append(("long" if phase == 3 else "short", edge, back_edge))
        delivered -= back_edge - edge - 1
        edge = back_edge + int(np.ceil(RELOCK_ALLOWANCE / PERIOD))
        if phase == 0 and aligned:
            edge = back_edge + int(np.ceil(SECOND_OUTAGE / PERIOD))
            back_edge = int(np.ceil((edge_time(edge) + FLAG_ALLOWANCE + HOLDOVER - REF_DELAY) / PERIOD))
            plan.append(("second", edge, back_edge))
            delivered -= back_edge - edge - 1
            edge = back_edge + int(np.ceil(RELOCK_ALLOWANCE / PERIOD))
    return [(kind, edge_time(edge) + 0.75 * PERIOD, edge_time(back) - 0.25 * PERIOD)
            for kind, edge, back in plan], edge_time(edge)


def outages(loop):
    """Reference stopped after four successive edges, three short outages and one long one,
    each after a relock (with the align hold, a second outage 0.5 us into the first relock);
    returns flag latencies, holdover errors, relock times and, for the long outage, the time by
    which the gate closes ahead of the vmid preset."""
    release = SHORT_RESET
    plan, stop_time = outage_plan(release, loop.aligned)
    record = loop.simulate("outages", stop_time, float(loop.blocks["vmid_v"]), release,
                           outages=[(stop, back) for _, stop, back in plan])
    time = record["time"]
    vdd = loop.corner.get("vdd", 2.5)
    reference = rising(time, record["v(ref)"], 0.5 * loop.corner["vddl"])
    flags = rising(time, record["v(lor_a)"])
    output = output_edges(time, record["v(clk_p)"] - record["v(clk_n)"])
    lock = record["v(lock_a)"]
    results = []
    for index, (kind, stop, back) in enumerate(plan):
        if kind != "second" and np.interp(stop, time, lock) < 0.5:
            raise BenchError(f"loop not locked when the reference stops at {stop * 1e6:.3f} us")
        periods = flag_periods(reference, stop, flags)
        flag = flags[flags > stop][0]
        if flag + HOLDOVER > back:
            raise BenchError(f"reference returns at {back * 1e6:.3f} us, inside the holdover span")
        error = holdover_error_pct(output, flag, HOLDOVER, 24 * REFERENCE)
        if kind == "second":
            error = worst([error] + [holdover_error_pct(pin_edges(time, record[pin], vdd), flag, HOLDOVER,
                                                        24 * REFERENCE) for pin in ("v(clk_p)", "v(clk_n)")])
        returned = reference[reference > back]
        if returned.size == 0:
            raise BenchError(f"no reference edge after the return at {back * 1e6:.3f} us")
        end = plan[index + 1][1] if index + 1 < len(plan) else stop_time
        if kind == "short" and index + 1 < len(plan) and plan[index + 1][0] == "second":
            relock = None
        else:
            relock = lock_time(time, lock, returned[0], end) * 1e6
        result = {"kind": kind, "stop_us": stop * 1e6, "flag_periods": periods,
                  "holdover_error_pct": error, "relock_us": relock}
        if kind == "long" and loop.aligned:
            result["gate_lead_ns"] = gate_lead(time, record["v(gate_level)"], record["v(preset_level)"],
                                               flag, back) * 1e9
        results.append(result)
    return results, record


def gate_lead(time, gate, preset, start, end):
    """Time from the output gate's close to the preset's rise, both between start and end; the
    gate must close first."""
    closes = measure.crossings(time, gate, 0.5, rising=False)
    closes = closes[(closes > start) & (closes < end)]
    rises = measure.crossings(time, preset, 0.5)
    rises = rises[(rises > start) & (rises < end)]
    if rises.size == 0:
        raise BenchError(f"no vmid preset between {start * 1e6:.3f} and {end * 1e6:.3f} us")
    if closes.size == 0:
        raise BenchError(f"the gate never closes before the preset at {rises[0] * 1e6:.3f} us")
    return float(rises[0] - closes[0])


def flag_level_periods(time, lor, last_edge, period=PERIOD):
    """Last reference edge to the first time that lor is high, counting a flag already high."""
    time = np.asarray(time, dtype=float)
    lor = np.asarray(lor, dtype=float)
    after = (time >= last_edge) & (lor > 0.5)
    if not np.any(after):
        raise BenchError(f"lor never high after the edge at {last_edge * 1e6:.3f} us")
    return float((time[np.argmax(after)] - last_edge) / period)


def returns(loop):
    """Lock, an outage to the flag, the reference back for a few periods and stopped again, at
    eight phases; the flag after each second stop in reference periods."""
    release = SHORT_RESET
    edge = int(np.ceil((release + LOCK_ALLOWANCE - REF_DELAY) / PERIOD))
    missing = 0
    plan = []
    for phase, count in enumerate(RETURNS):
        # the second stop falls after a count of delivered edges that takes each value modulo
        # eight once: the watchdog's Gray count of four at both phases of its own clock
        while True:
            back = int(np.ceil((edge_time(edge) + FLAG_ALLOWANCE - REF_DELAY) / PERIOD))
            second = back + count - 1
            if (second + 1 + missing - (back - edge - 1)) % 8 == phase:
                break
            edge += 1
        again = int(np.ceil((edge_time(second) + FLAG_ALLOWANCE - REF_DELAY) / PERIOD))
        plan.append((edge, back, second, again))
        missing -= (back - edge - 1) + (again - second - 1)
        edge = again + int(np.ceil(RETURN_RELOCK / PERIOD))
    stop_time = edge_time(edge)
    cuts = []
    for first, back, second, again in plan:
        cuts += [(edge_time(first) + 0.75 * PERIOD, edge_time(back) - 0.25 * PERIOD),
                 (edge_time(second) + 0.75 * PERIOD, edge_time(again) - 0.25 * PERIOD)]
    record = loop.simulate("returns", stop_time, float(loop.blocks["vmid_v"]), release, outages=cuts)
    time = record["time"]
    lock = record["v(lock_a)"]
    divided = rising(time, record["v(div_a)"])
    results = []
    for first, back, second, again in plan:
        if np.interp(edge_time(first) + 0.5 * PERIOD, time, lock) < 0.5:
            raise BenchError(f"loop not locked when the reference stops at {edge_time(first) * 1e6:.3f} us")
        # the divided clock, and with it the watchdog, must keep running after the second stop
        quiet = (edge_time(second) + 3 * PERIOD, edge_time(again) - PERIOD)
        if not np.any((divided > quiet[0]) & (divided < quiet[1])):
            raise BenchError(f"the divided clock stops after the second stop at {edge_time(second) * 1e6:.3f} us")
        results.append(flag_level_periods(time, record["v(lor_a)"], edge_time(second)))
    return results, record


def search_outage(loop):
    """Cold start from vmid with the reference stopped SEARCH_STOP_CYCLES cycles after reset
    release, inside the first search window, and back SEARCH_OUTAGE later; the flag in
    reference periods and the lock time from the return."""
    release = SHORT_RESET
    edge = int(np.ceil((release - REF_DELAY) / PERIOD)) + SEARCH_STOP_CYCLES
    stop = edge_time(edge) + 0.75 * PERIOD
    back = edge_time(int(np.ceil((stop + SEARCH_OUTAGE - REF_DELAY) / PERIOD))) - 0.25 * PERIOD
    end = back + LOCK_ALLOWANCE
    record = loop.simulate("search_outage", end, float(loop.blocks["vmid_v"]), release, outages=[(stop, back)])
    time = record["time"]
    reference = rising(time, record["v(ref)"], 0.5 * loop.corner["vddl"])
    periods = flag_periods(reference, stop, rising(time, record["v(lor_a)"]))
    returned = reference[reference > back]
    if returned.size == 0:
        raise BenchError(f"no reference edge after the return at {back * 1e6:.3f} us")
    return periods, lock_time(time, record["v(lock_a)"], returned[0], end) * 1e6


def measured_lock_points(points):
    """Lock points with the oscillator gain measured there on transistors, from the loop gain's
    points (band, N, C, vctrl, Kv in rad/s/V, bandwidth, margin)."""
    return check_lock_points([{"band": band, "n": ratio, "vctrl_v": vctrl, "kvco_hz_per_v": gain / (2 * np.pi)}
                              for band, ratio, _, vctrl, gain, _, _ in points])


def figures(blocks, folder, lock_points, corner=None, step=STEP, aligned_cases=None):
    """Behavioural-loop figures at the corner of the block figures."""
    corner = corner or spice.corner_from_env()
    loop = Loop(blocks, folder, corner, lock_points, step)
    aligned = loop.aligned if aligned_cases is None else aligned_cases
    loop.aligned = aligned
    result = {}
    result["kv_error_pct"], _ = gain_check(loop.parameters, loop.lock_points)
    result["ring_error_pct"] = loop.ring_check()

    # the runs share nothing, so two go side by side
    with futures.ThreadPoolExecutor(max_workers=2) as pool:
        started = pool.submit(starts, loop)
        stopped = pool.submit(outages, loop)
        if aligned:
            returned = pool.submit(returns, loop)
            searched = pool.submit(search_outage, loop)
        times, record, release = started.result()
        stops, _ = stopped.result()
        if aligned:
            return_flags, _ = returned.result()
            search_flag, search_lock = searched.result()

    result.update({f"start_n{ratio}_us": value * 1e6 for ratio, value in times.items()})
    result["cold_start_us"] = worst(value * 1e6 for value in times.values())
    save_cold_start(record, release, release + LOCK_ALLOWANCE, loop.folder / "cold_start.csv")
    flags = [stop["flag_periods"] for stop in stops]
    for index, stop in enumerate(stops):
        for key in ("flag_periods", "holdover_error_pct", "relock_us", "gate_lead_ns"):
            if stop.get(key) is not None:
                result[f"stop{index}_{key}"] = stop[key]
    if aligned:
        for index, value in enumerate(return_flags):
            result[f"return{index}_flag_periods"] = value
        result["search_flag_periods"] = search_flag
        result["search_relock_us"] = search_lock
        flags += return_flags + [search_flag]
    else:
        print("note: the logic has no align output, so the second outage, the returns, the long "
              "outage's gate order and the outage during a search were not run", file=sys.stderr)
    result["lor_flag_periods"] = worst(flags)
    result["holdover_error_pct"] = worst(stop["holdover_error_pct"] for stop in stops)
    result["relock_us"] = worst(stop["relock_us"] for stop in stops if stop["relock_us"] is not None)
    for name, value in loop.cpu.items():
        result[f"cpu_{name}_min"] = value
    return result


def save_cold_start(record, release, end, path):
    """vctrl, band and lock against time from reset release, thinned to 2 ns."""
    time = record["time"]
    grid = np.arange(0.0, min(end, time[-1]), 2e-9)
    band = sum((np.interp(grid, time, record[f"v(band{bit})"]) > 0.6) * (1 << bit) for bit in range(3))
    columns = [grid - release, np.interp(grid, time, record["v(vctrl)"]), band,
               np.interp(grid, time, record["v(lock_a)"])]
    np.savetxt(path, np.column_stack(columns), delimiter=",", header="time_s,vctrl_v,band,lock",
               comments="")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks", type=pathlib.Path, default=ROOT / "tests" / "cases" / "blocks_tt.json",
                        help="block figures (JSON)")
    parser.add_argument("--header", type=pathlib.Path, help="corner header, else $SIGNOFF_HEADER")
    parser.add_argument("--netlist", type=pathlib.Path, help="corner netlist, else $SIGNOFF_NETLIST")
    parser.add_argument("--folder", type=pathlib.Path, default=ROOT / "build" / "behaviour")
    parser.add_argument("--vddl", type=float, default=1.2, help="1.2 V domain with --header (V)")
    parser.add_argument("--step", type=float, default=STEP, help="fixed time step (s)")
    parser.add_argument("--aligned-cases", choices=("auto", "yes", "no"), default="auto",
                        help="run the cases of the align hold: auto when the logic drives align_d")
    options = parser.parse_args(arguments)
    try:
        blocks = json.loads(options.blocks.read_text())
        if options.header and options.netlist:
            corner = {"name": blocks["corner"], "header": options.header.resolve(),
                      "netlist": options.netlist.resolve(),
                      "vddl": options.vddl}
        else:
            corner = spice.corner_from_env()
        points = measured_lock_points(loopgain.evaluate(blocks))
        aligned = {"auto": None, "yes": True, "no": False}[options.aligned_cases]
        result = figures(blocks, options.folder / corner["name"], points, corner, options.step, aligned)
    except (BenchError, OSError, KeyError) as error:
        print(f"behavioural loop failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_min = {spice.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
