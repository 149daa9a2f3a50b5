"""Loop bandwidth and phase margin at every band and N that can lock, from the oscillator gain
measured at each lock point and block runs at one corner."""

import math
import sys

import control
import numpy as np
from scipy import optimize

from .spice import BenchError

REFERENCE = 125e6
RATIOS = (20, 22, 24, 26, 28)
WEIGHTS = (0.1, 0.9)
OFFSET = 0.015
MARGIN = 0.06
RECENTRES = 2

# pump code for each N, as the bring-up code writes it; N = 22 and 26 lock in bands at low C at ff,
# where Kv is highest, so their pump runs one code lower
PUMP_CODE = {20: 4, 22: 3, 24: 4, 26: 3, 28: 4}


def monotonic(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise BenchError("a curve needs two or more points in two equal vectors")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise BenchError("a curve holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise BenchError("a curve's abscissa must rise")
    steps = np.diff(y)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise BenchError("a curve must rise or fall throughout")
    return x, y


def crossing(x, y, target):
    """x where the piecewise-linear curve y(x) meets target, on a rising or a falling curve."""
    x, y = monotonic(x, y)
    if not np.isfinite(target) or not y.min() <= target <= y.max():
        raise BenchError(f"{target:.6g} lies outside the curve's {y.min():.6g} to {y.max():.6g}")
    order = np.argsort(y)
    return float(np.interp(target, y[order], x[order]))


def estimate(curve, vctrl_axis, weight_axis, target):
    """C and vctrl where a band's curve meets the target, continued straight past the curve's
    ends, from the band's points and its converter's active part."""
    weight, frequency = monotonic(curve["c"], curve["f_hz"])
    if not np.isfinite(target):
        raise BenchError(f"target {target} is not finite")
    if frequency.min() <= target <= frequency.max():
        weight = crossing(weight, frequency, target)
    else:
        end = 0 if abs(target - frequency[0]) < abs(target - frequency[-1]) else -2
        slope = (frequency[end + 1] - frequency[end]) / (weight[end + 1] - weight[end])
        weight = float(weight[end] + (target - frequency[end]) / slope)
    controls, weights = monotonic(vctrl_axis, weight_axis)
    if not weights.min() <= weight <= weights.max():
        raise BenchError(f"C = {weight:.3f} lies outside the converter's active range")
    return weight, crossing(controls, weights, weight)


def candidates(bands, converters):
    """(band, N, C, vctrl) estimated for every band and N whose lock point may lie within C of
    0.1 to 0.9, with MARGIN either side for the error of the estimate."""
    found = []
    for band in sorted(bands, key=int):
        if band not in converters:
            raise BenchError(f"band {band} has no converter curve")
        vctrl_axis, weight_axis = converters[band]
        for ratio in RATIOS:
            try:
                weight, vctrl = estimate(bands[band], vctrl_axis, weight_axis, ratio * REFERENCE)
            except BenchError:
                continue
            if WEIGHTS[0] - MARGIN <= weight <= WEIGHTS[1] + MARGIN:
                found.append((int(band), ratio, weight, vctrl))
    return found


def check_pair(low, high):
    """Fails unless two runs, each (vctrl, f, C), are finite, in order and in range."""
    values = [float(value) for value in (*low, *high)]
    if not all(np.isfinite(value) for value in values):
        raise BenchError(f"pair figures must be finite: {values}")
    (low_v, low_f, low_c), (high_v, high_f, high_c) = low, high
    if not high_v > low_v:
        raise BenchError(f"the upper run's vctrl {high_v:.4f} V is not above the lower's {low_v:.4f} V")
    if not (low_f > 0 and high_f > 0 and 0 <= low_c <= 1 and 0 <= high_c <= 1):
        raise BenchError(f"pair figures out of range: f {low_f:.4g}, {high_f:.4g} Hz, C {low_c:.3f}, {high_c:.3f}")


def pair_point(low, high, target):
    """Lock vctrl, C and Kv (rad/s/V) from the runs at the two sides of a lock point.

    low and high are (vctrl, frequency, C) of the runs below and above it. The lock point is
    interpolated between them, or continued straight past them, and the returned distance is how
    far (V) it lies outside them, 0 inside.
    """
    if not np.isfinite(float(target)):
        raise BenchError(f"pair figures must be finite: {[*low, *high, target]}")
    check_pair(low, high)
    (low_v, low_f, low_c), (high_v, high_f, high_c) = low, high
    slope = (high_f - low_f) / (high_v - low_v)
    if not slope > 0:
        raise BenchError(f"frequency falls with vctrl between {low_v:.4f} and {high_v:.4f} V")
    vctrl = low_v + (target - low_f) / slope
    weight = low_c + (vctrl - low_v) * (high_c - low_c) / (high_v - low_v)
    outside = max(low_v - vctrl, vctrl - high_v, 0.0)
    return vctrl, weight, 2 * math.pi * slope, outside


def measured_point(run, band, ratio, vctrl):
    """A lock point from two runs at vctrl -+ OFFSET, centred again on the lock point when it lies
    outside them, at most RECENTRES times.

    run(band, vctrl, name) returns (vctrl, frequency, C) of one run. The point is returned as a
    dict, with inside False when its C lies outside 0.1 to 0.9. A point whose C lies more than
    MARGIN / 2 outside is not centred again, because it cannot lock in that band.
    """
    target = ratio * REFERENCE
    for attempt in range(RECENTRES + 1):
        name = f"gain_b{band}_n{ratio}_{attempt}"
        low = run(band, vctrl - OFFSET, f"{name}_low")
        high = run(band, vctrl + OFFSET, f"{name}_high")
        lock, weight, kv, outside = pair_point(low, high, target)
        if not WEIGHTS[0] - MARGIN / 2 <= weight <= WEIGHTS[1] + MARGIN / 2:
            outside = 0.0
        if outside == 0.0:
            return {"band": band, "n": ratio, "c": weight, "vctrl_v": lock, "kv_rad_per_vs": kv,
                    "low": list(low), "high": list(high), "runs": 2 * (attempt + 1),
                    "inside": bool(WEIGHTS[0] <= weight <= WEIGHTS[1])}
        vctrl = lock
    raise BenchError(f"band {band}, N = {ratio}: lock point still {outside * 1e3:.1f} mV outside its runs "
                     f"after {RECENTRES} new centres")


def open_loop(charge_gain, loop_filter, kv, ratio):
    """L(s) without the detector's sampling delay: Kd Z(s) Kv / (N s)."""
    values = [charge_gain, loop_filter["r_ohm"], loop_filter["c1_f"], loop_filter["c2_f"], kv, ratio]
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise BenchError(f"loop figures must be positive and finite: {values}")
    resistance, c1, c2 = loop_filter["r_ohm"], loop_filter["c1_f"], loop_filter["c2_f"]
    impedance = control.tf([resistance * c1, 1], [resistance * c1 * c2, c1 + c2, 0])
    return charge_gain / (2 * math.pi) * impedance * control.tf([kv], [ratio, 0])


def crossover(charge_gain, loop_filter, kv, ratio, reference=REFERENCE):
    """Unity-gain crossover (Hz) and phase margin (degrees), with the delay exp(-s T/2)."""
    loop = open_loop(charge_gain, loop_filter, kv, ratio)
    delay = 0.5 / reference

    def response(omega):
        return complex(loop(1j * omega)) * np.exp(-1j * omega * delay)

    def excess(log_omega):
        return math.log(abs(response(math.exp(log_omega))))

    low, high = math.log(2 * math.pi * 1e3), math.log(2 * math.pi * 1e10)
    if not excess(low) > 0 > excess(high):
        raise BenchError("the loop gain does not cross unity between 1 kHz and 10 GHz")
    omega = math.exp(optimize.brentq(excess, low, high, xtol=1e-12))
    phase = np.angle(complex(loop(1j * omega)), deg=True) - math.degrees(omega * delay)
    return omega / (2 * math.pi), 180.0 + phase


def evaluate(figures, codes=None):
    """(band, N, C, vctrl, Kv, bw_hz, pm_deg) for every band and N that can lock, with Kv measured
    at each lock point."""
    codes = PUMP_CODE if codes is None else codes
    try:
        gains = [float(value) for value in figures["pump"]["gain_a"]]
        loop_filter = figures["filter"]
        measured = [point for point in figures["oscillator"]["gain"] if point["inside"]]
        rows = [(int(point["band"]), int(point["n"]), float(point["c"]), float(point["vctrl_v"]),
                 float(point["kv_rad_per_vs"])) for point in measured]
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"block figures incomplete: {error!r}") from None
    if len(gains) != 8:
        raise BenchError(f"{len(gains)} pump gains, 8 wanted")
    points = []
    for ratio in RATIOS:
        locking = sorted(row for row in rows if row[1] == ratio)
        if not locking:
            raise BenchError(f"no band covers N = {ratio} ({ratio * REFERENCE / 1e9:.3f} GHz)")
        for band, _, weight, vctrl, kv in locking:
            bandwidth, margin = crossover(gains[codes[ratio]], loop_filter, kv, ratio)
            points.append((band, ratio, weight, vctrl, kv, bandwidth, margin))
    return points


def worst(points):
    """The points of lowest and highest bandwidth and of lowest margin."""
    if not points:
        raise BenchError("no lock point")
    return {"bw_low": min(points, key=lambda point: point[5]),
            "bw_high": max(points, key=lambda point: point[5]),
            "pm_low": min(points, key=lambda point: point[6])}


def report(points, figures, folder):
    """Bandwidth and margin of every lock point, their extremes, and loopgain.csv in the run folder."""
    with open(folder / "loopgain.csv", "w") as stream:
        stream.write("band,n,c,vctrl_v,kv_ghz_per_v,bw_mhz,pm_deg\n")
        for band, ratio, weight, vctrl, kv, bandwidth, margin in points:
            stream.write(f"{band},{ratio},{weight:.4f},{vctrl:.4f},{kv / 2 / math.pi / 1e9:.4f},"
                         f"{bandwidth / 1e6:.4f},{margin:.3f}\n")
    for _, _, _, _, _, bandwidth, margin in points:
        print(f"bw_mhz = {bandwidth / 1e6:.4f}")
        print(f"pm_deg = {margin:.3f}")
    extremes = worst(points)
    print(f"bw_min_mhz = {extremes['bw_low'][5] / 1e6:.4f}")
    print(f"bw_max_mhz = {extremes['bw_high'][5] / 1e6:.4f}")
    print(f"pm_min_deg = {extremes['pm_low'][6]:.3f}")
    print(f"lock_points = {len(points)}")
    for name, (band, ratio, *_rest, bandwidth, margin) in extremes.items():
        print(f"{name}: band {band}, N = {ratio}, {bandwidth / 1e6:.3f} MHz, {margin:.2f} deg", file=sys.stderr)
    print(f"pump_gain_code4_ua = {figures['pump']['gain_a'][4] * 1e6:.3f}")
    for name, minutes in figures["cpu_min"].items():
        if name != "total":
            print(f"cpu_{name}_min = {minutes:.2f}")
