"""Pump bench: the static phase error from the net charge per reference cycle, on transistors."""

import argparse
import sys

import numpy as np

from . import detector, kit, loopgain, measure, spice
from .spice import BenchError

DECK = detector.ROOT / "benches" / "pump.sp"
RATIO = 24
BENCH_CELLS = ["sg13g2_dfrbp_2", "sg13g2_buf_1"]

# lock vctrl of each corner, from the lock bench's open-loop runs (schematic) in the CI run of be90338
LOCK_VCTRL = {"tt": 1.461, "ss": 1.516, "ff": 1.393}

# divided edge after the counter flop's clock edge, from this bench's first runs at each corner
ALIGN = {"tt": 0.234e-9, "ss": 0.321e-9, "ff": 0.170e-9}

# cycle k of the deck starts at k periods, and each offset holds two cycles
CYCLES = 10
FIRST = 0
HELD = 2
WINDOW_BEFORE = 2e-9
NEAREST = 2e-9
MIN_SLOPE = 20e-15 / 1e-9
SAME = 5e-12
END_SLACK = 1e-12


def deck_text(corner, extra, vctrl, code, align):
    high, low = detector.divided_times(RATIO)
    values = {"HEADER": corner["header"], "NETLIST": corner["netlist"], "CELLS": extra, "THIGH": f"{high:.6e}",
              "TLOW": f"{low:.6e}", "VLOCK": f"{vctrl:.4f}", "ALIGN": f"{align:.4e}"}
    for bit in range(3):
        values[f"BIT{bit}"] = str((code >> bit) & 1)
    return spice.fill(DECK.read_text(), values, source=DECK.name)


def cycle_figures(time, reference, divided, current, level, period, cycles=CYCLES, first=FIRST):
    """Offset (divided edge after the reference edge) and net charge into the filter of each cycle.

    Cycle k runs from WINDOW_BEFORE ahead of k periods to the same point one period later, so the
    windows tile the run and no charge falls between them; the first starts with the run."""
    reference_edges = measure.crossings(time, reference, level)
    divided_edges = measure.crossings(time, divided, level)
    end = cycles * period - WINDOW_BEFORE
    if time[-1] < end - END_SLACK:
        raise BenchError(f"run ends at {time[-1] * 1e9:.2f} ns, before its last cycle")
    offsets, charges = [], []
    for cycle in range(first, cycles):
        start = max(cycle * period - WINDOW_BEFORE, time[0])
        stop = min(cycle * period - WINDOW_BEFORE + period, time[-1])
        own = reference_edges[(reference_edges > start) & (reference_edges < stop)]
        other = divided_edges[(divided_edges > start) & (divided_edges < stop)]
        if own.size != 1 or other.size != 1:
            raise BenchError(f"cycle {cycle}: {own.size} reference and {other.size} divided edges")
        offset = other[0] - own[0]
        if abs(offset) > NEAREST:
            raise BenchError(f"cycle {cycle}: offset {offset * 1e12:.0f} ps")
        offsets.append(offset)
        charges.append(measure.charge(time, current, start, stop))
    return np.array(offsets), np.array(charges)


def held_offsets(offsets, charges, held=HELD):
    """The last cycle of each held offset, and the largest change of charge within one offset.

    The first cycle after a step carries part of the previous cycle's charge, so only the last is
    kept; in lock every cycle follows one of the same offset."""
    if offsets.size == 0 or offsets.size % held:
        raise BenchError(f"{offsets.size} cycles do not make groups of {held}")
    offsets = offsets.reshape(-1, held)
    charges = charges.reshape(-1, held)
    if np.any(np.ptp(offsets, axis=1) > SAME):
        raise BenchError("the offset moves within a held group")
    change = float(np.max(np.abs(charges[:, -1] - charges[:, 0])))
    return offsets[:, -1], charges[:, -1], change


def zero_crossing(offsets, charges, min_slope=MIN_SLOPE):
    """Offset at which the net charge per cycle is zero, by linear interpolation between the two
    points that bracket it, and the slope there.

    The charge must rise with the offset (a later divided edge gives more UP charge), so a falling
    slope or a zero outside the measured points fails."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size < 2 or offsets.shape != charges.shape:
        raise BenchError("a zero crossing needs two equal lists of two points or more")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise BenchError("offsets or charges hold a value that is not finite")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise BenchError("two cycles have the same offset")
    slopes = np.diff(charges) / np.diff(offsets)
    if np.any(slopes < min_slope):
        worst = np.min(slopes)
        raise BenchError(f"charge does not rise with the offset (slope {worst * 1e6:.1f} uA)")
    if charges[0] > 0 or charges[-1] < 0:
        raise BenchError(f"no zero of the charge between {offsets[0] * 1e12:.0f} and "
                         f"{offsets[-1] * 1e12:.0f} ps")
    index = int(np.searchsorted(charges, 0.0))
    index = min(max(index, 1), charges.size - 1)
    low, high = index - 1, index
    slope = slopes[low]
    zero = offsets[low] - charges[low] / slope
    return float(zero), float(slope)


def analyse(folder, vddl):
    plot = spice.read_raw(folder / "pump.raw")[0]
    time = spice.vector(plot, "time")
    period = sum(detector.divided_times(RATIO))
    offsets, charges = cycle_figures(time, spice.vector(plot, "v(ref)"), spice.vector(plot, "v(div)"),
                                     spice.vector(plot, "i(vq)"), vddl / 2, period)
    hold = spice.vector(plot, "v(hold)")
    tri = spice.vector(plot, "v(tri)")
    if np.max(hold) > vddl / 2 or np.max(tri[time > 3e-9]) > vddl / 2:
        raise BenchError("the hold or tri set during the run, so the pump was not enabled throughout")
    offsets, charges, change = held_offsets(offsets, charges)
    zero, slope = zero_crossing(offsets, charges)
    return {
        "static_phase_error_ps": zero * 1e12,
        "charge_gain_ua": slope * 1e6,
        "pair_change_fc": change * 1e15,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        corner = spice.corner_from_env()
        if corner["name"] not in LOCK_VCTRL or corner["name"] not in ALIGN:
            raise BenchError(f"no lock vctrl or divided-edge delay for corner {corner['name']}")
        folder = corner["dir"] / "pump"
        folder.mkdir(parents=True, exist_ok=True)
        extra = folder / "bench_cells.sp"
        extra.write_text(kit.stdcell_text(BENCH_CELLS, corner["netlist"].read_text()))
        text = deck_text(corner, extra, LOCK_VCTRL[corner["name"]], loopgain.PUMP_CODE[RATIO],
                         ALIGN[corner["name"]])
        spice.run(text, folder, "pump")
        figures = analyse(folder, corner["vddl"])
    except BenchError as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"cpu_min = {spice.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
