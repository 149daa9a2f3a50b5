"""Waveform and tuning-curve measurements."""

import numpy as np

from .spice import BenchError


def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise BenchError("crossings need two equal vectors of two points or more")
    if np.any(np.diff(time) <= 0):
        raise BenchError("time does not increase")
    before, after = value[:-1], value[1:]
    if rising:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    share = -before[index] / (after[index] - before[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, value, level, start, cycles_min=10):
    """Mean frequency from rising crossings after start, over whole cycles."""
    edges = crossings(time, value, level)
    edges = edges[edges >= start]
    if edges.size < cycles_min + 1:
        raise BenchError(f"{edges.size} edges after {start:.3g} s, {cycles_min + 1} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(reference_edges, divided_edges):
    """Divided-clock edge time less the nearest reference edge, one per reference edge.

    A positive error means that the divided clock lags the reference.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    divided_edges = np.asarray(divided_edges, dtype=float)
    if reference_edges.size < 2 or divided_edges.size < 1:
        raise BenchError("phase errors need two reference edges and one divided edge")
    period = np.median(np.diff(reference_edges))
    errors = []
    for edge in reference_edges:
        nearest = divided_edges[np.argmin(np.abs(divided_edges - edge))]
        if abs(nearest - edge) > period / 2:
            raise BenchError(f"no divided edge within half a period of {edge:.4g} s")
        errors.append(nearest - edge)
    return np.array(errors)


def cycle_counts(edges, reference_edges):
    """Oscillator cycles in each reference interval, interpolated between oscillator edges."""
    edges = np.asarray(edges, dtype=float)
    reference_edges = np.asarray(reference_edges, dtype=float)
    if reference_edges.size < 2:
        raise BenchError("counting needs two reference edges")
    if edges.size < 2 or reference_edges[0] < edges[0] or reference_edges[-1] > edges[-1]:
        raise BenchError("reference edges lie outside the oscillator record")
    phase = np.interp(reference_edges, edges, np.arange(edges.size, dtype=float))
    return np.diff(phase)


def divided_counts(edges, divided_edges):
    """Oscillator edges from each divided-clock edge up to the next, so that a wrong modulus
    shows; the divider's own delay is the same at both ends and drops out."""
    edges = np.asarray(edges, dtype=float)
    divided_edges = np.asarray(divided_edges, dtype=float)
    if divided_edges.size < 2:
        raise BenchError("counting needs two divided-clock edges")
    if np.any(np.diff(divided_edges) <= 0) or np.any(np.diff(edges) <= 0):
        raise BenchError("edges do not increase")
    if edges.size < 2 or divided_edges[0] < edges[0] or divided_edges[-1] > edges[-1]:
        raise BenchError("divided-clock edges lie outside the oscillator record")
    return np.diff(np.searchsorted(edges, divided_edges))


def count_error(edges, divided_edges, ratio):
    """Largest magnitude of the oscillator count between divided-clock edges less N."""
    counts = divided_counts(edges, divided_edges)
    return int(np.max(np.abs(counts - ratio)))


def correction_pct(errors, cycles=10):
    """Reduction of the first phase error after the given number of reference cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.size <= cycles:
        raise BenchError(f"{errors.size} phase errors, {cycles + 1} needed")
    if errors[0] == 0:
        raise BenchError("no initial phase error to correct")
    return 100.0 * (abs(errors[0]) - abs(errors[cycles])) / abs(errors[0])


def settled_error(errors, cycles=20):
    """Largest phase error magnitude over the last cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise BenchError(f"{errors.size} phase errors, {cycles} needed")
    return float(np.max(np.abs(errors[-cycles:])))


def law(weight, delay):
    """Walker's interpolating ring, f = 1/((6 + 4C) Td)."""
    return 1.0 / ((6.0 + 4.0 * np.asarray(weight, dtype=float)) * delay)


def fit_delay(weights, frequencies):
    """Td that minimises the largest relative error of the law, and that error in percent."""
    weights = np.asarray(weights, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if weights.size < 2 or weights.shape != frequencies.shape or np.any(frequencies <= 0):
        raise BenchError("a fit needs two or more positive frequencies")
    # each point asks for Td = 1/((6+4C) f), and its error is wanted/Td - 1, so the
    # minimax Td is the mean of the two extreme wishes
    wanted = 1.0 / ((6.0 + 4.0 * weights) * frequencies)
    delay = 0.5 * (wanted.min() + wanted.max())
    error = np.max(np.abs(law(weights, delay) - frequencies) / frequencies)
    return delay, 100.0 * error


def bands_from_curves(curves):
    """Frequency interval of each band from its tuning curve, as (low, high)."""
    bands = []
    for weights, frequencies in curves:
        frequencies = np.asarray(frequencies, dtype=float)
        if frequencies.size < 2:
            raise BenchError("a band needs two or more points")
        bands.append((float(frequencies.min()), float(frequencies.max())))
    return bands


def cover(bands, centre):
    """The contiguous union of band intervals that contains centre, as (low, high)."""
    if not bands:
        raise BenchError("no band")
    ordered = sorted(bands)
    merged = [list(ordered[0])]
    for low, high in ordered[1:]:
        if low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    for low, high in merged:
        if low <= centre <= high:
            return low, high
    raise BenchError(f"no band reaches {centre:.4g}")


def overlaps(bands):
    """Overlap of each pair of adjacent band codes, as a share of the narrower band."""
    if len(bands) < 2:
        raise BenchError("overlap needs two bands")
    shares = []
    for (low_a, high_a), (low_b, high_b) in zip(bands, bands[1:]):
        narrower = min(high_a - low_a, high_b - low_b)
        if narrower <= 0:
            raise BenchError("a band has no width")
        shares.append((min(high_a, high_b) - max(low_a, low_b)) / narrower)
    return shares


def response_difference_pct(model, transistors):
    """Largest difference of two phase-step responses, each per reference cycle as a share of
    its own first error, in percent of the step. Both must cover the same cycles."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.ndim != 1 or model.shape != transistors.shape or model.size < 2:
        raise BenchError("the two responses need the same number of cycles, two or more")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise BenchError("a response holds a value that is not finite")
    if model[0] == 0 or transistors[0] == 0 or np.sign(model[0]) != np.sign(transistors[0]):
        raise BenchError("the two responses do not start from a step of the same sign")
    return 100.0 * float(np.max(np.abs(model / model[0] - transistors / transistors[0])))


def charge(time, current, start, stop):
    """Charge of a current over a window, trapezoidal, with the window's ends interpolated."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise BenchError("charge needs a rising time vector and an equal current vector")
    if not (np.all(np.isfinite(current)) and time[0] <= start < stop <= time[-1]):
        raise BenchError(f"window {start:.3g} to {stop:.3g} s lies outside the record or the current is not finite")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def cycle_charges(time, current, reference_edges, errors, period, lead=1e-9):
    """Charge of a current in each reference cycle, over one period from lead before the
    earlier of the reference edge and its divided edge; a cycle that runs past the record is
    left out."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    reference_edges = np.asarray(reference_edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if time.shape != current.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise BenchError("charges need a rising time vector and an equal current vector")
    if reference_edges.shape != errors.shape or not np.all(np.isfinite(current)):
        raise BenchError("charges need one phase error per reference edge and a finite current")
    charges = []
    for edge, error in zip(reference_edges, errors):
        start = min(edge, edge + error) - lead
        if start < time[0] or start + period > time[-1]:
            continue
        charges.append(charge(time, current, start, start + period))
    return np.array(charges)


def static_offset(errors, charges):
    """Phase error at which the pump's charge per cycle is zero, from a straight line through
    the charge against the phase error of each cycle, and the slope of that line (A)."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.size < 3:
        raise BenchError("the static offset needs three or more cycles, each with its charge")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise BenchError("a phase error or charge is not finite")
    if np.ptp(errors) < 1e-12:
        raise BenchError("the phase errors span too little for a slope")
    slope, intercept = np.polyfit(errors, charges, 1)
    if slope <= 0:
        raise BenchError(f"charge gain {slope:.3g} A is not positive: a reference ahead must charge vctrl")
    return float(-intercept / slope), float(slope)
