"""Detector bench: the hold's trip, the long-pulse bounds and the pump stop on transistors."""

import argparse
import pathlib
import sys

import numpy as np

from . import kit, measure, spice
from .spice import BenchError

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "detector.sp"

# divided clock high and low times in ring cycles, from blk_divider's counter at each N
RING_CYCLES_HIGH = {20: 8, 24: 8, 28: 12}
REFERENCE = 125e6
STOP_SHARE = 0.1
NEAR_ZERO = 30e-12
SPAN = 6e-9
# on value over 0.2 ns that end 0.2 ns before tri rises; the fast path starts to cut about
# 0.1 ns before tri's mid-swing at ff, and DN settles only 1.4 ns after the edge at ss
ON_LENGTH = 0.2e-9
ON_LEAD = 0.2e-9
MIN_ON = 5e-6
# twice the row's 3 ns, so a stop that meets the row has 3 ns of quiet record after it
MIN_WINDOW = 6e-9
BENCH_CELLS = ["sg13g2_dfrbp_2", "sg13g2_buf_1"]

# clear run: the reference as in the stop run's aligned cycles, 1.5 ns late in cycles 2 to 4 after
# clr (the divided edge leads as in an acquisition), then aligned for nine cycles
CLEAR_START = 0.2e-9
CLEAR_LATE = 1.5e-9
CLEAR_LATE_CYCLES = (2, 3, 4)
CLEAR_CYCLES = 14
CLEAR_EDGE = 100e-12
CLEAR_HIGH = 3.9e-9
# a late cycle lags by more than LATE_LAG, an aligned one by less than ALIGNED_LAG either way
LATE_LAG = 1.0e-9
ALIGNED_LAG = 0.2e-9


def divided_times(ratio):
    """High and low times of the divided clock at N = ratio, locked at ratio times 125 MHz."""
    if ratio not in RING_CYCLES_HIGH:
        raise BenchError(f"no counter pattern for N = {ratio}")
    ring = 1 / (ratio * REFERENCE)
    high = RING_CYCLES_HIGH[ratio] * ring
    return high, ratio * ring - high


def clear_reference(period, vddl):
    """PWL points of the clear run's reference and the run's stop time."""
    points = [(0.0, 0.0)]
    for cycle in range(CLEAR_CYCLES):
        rise = CLEAR_START + cycle * period + (CLEAR_LATE if cycle in CLEAR_LATE_CYCLES else 0.0)
        points += [(rise, 0.0), (rise + CLEAR_EDGE, vddl), (rise + CLEAR_EDGE + CLEAR_HIGH, vddl),
                   (rise + 2 * CLEAR_EDGE + CLEAR_HIGH, 0.0)]
    stop = CLEAR_START + (CLEAR_CYCLES - 1) * period + 0.5 * period
    return " ".join(f"{time:.6e} {value:.4g}" for time, value in points), stop


def deck_text(corner, extra, ratio):
    high, low = divided_times(ratio)
    reference, stop = clear_reference(high + low, corner["vddl"])
    return spice.fill(DECK.read_text(), {"HEADER": corner["header"], "NETLIST": corner["netlist"], "CELLS": extra,
                                         "THIGH": f"{high:.6e}", "TLOW": f"{low:.6e}",
                                         "CLEAR_REFERENCE": reference, "CLEAR_STOP": f"{stop:.6e}"},
                      source=DECK.name)


def edges(time, value, level, rising=True):
    found = measure.crossings(time, value, level, rising)
    return np.asarray(found, dtype=float)


def nearest_lags(own, other):
    """Lag of the other clock's nearest edge behind each own edge."""
    return np.array([other[np.argmin(np.abs(other - edge))] - edge for edge in own])


def pair_lag(own, other, at):
    """Lag of the other clock's nearest edge behind the own edge at or before `at`."""
    before = own[own <= at]
    if before.size == 0:
        raise BenchError("no clock edge before the event")
    edge = before[-1]
    if other.size == 0:
        raise BenchError("no edge of the other clock")
    nearest = other[np.argmin(np.abs(other - edge))]
    return edge, nearest - edge


def lag_at_set(time, own_clock, other_clock, flag, level, start):
    """Lag (other edge after own edge) of the cycle in which flag first sets.

    A flag that never sets gives the largest lag of the sweep, a lower bound."""
    own = edges(time, own_clock, level)
    other = edges(time, other_clock, level)
    rises = edges(time, flag, level)
    rises = rises[rises > start]
    if rises.size:
        _, lag = pair_lag(own, other, rises[0])
        return lag
    own = own[(own > start) & (own < time[-1] - 4e-9)]
    if own.size == 0:
        raise BenchError("no whole cycle after the start")
    return float(np.max(nearest_lags(own, other)))


def pulse_widths_near_zero(time, divided, reference, up, down, level, start):
    """UP and DN widths in the cycle whose lag is nearest zero."""
    own = edges(time, divided, level)
    other = edges(time, reference, level)
    own = own[own > start]
    if own.size == 0 or other.size == 0:
        raise BenchError("no cycles after the start")
    lags = nearest_lags(own, other)
    index = int(np.argmin(np.abs(lags)))
    if abs(lags[index]) > NEAR_ZERO:
        raise BenchError(f"no cycle within {NEAR_ZERO * 1e12:.0f} ps of zero lag")
    edge = own[index]
    widths = []
    for signal in (up, down):
        rise = edges(time, signal, level)
        fall = edges(time, signal, level, rising=False)
        rise = rise[(rise > edge - 1e-9) & (rise < edge + 1e-9)]
        if rise.size == 0:
            raise BenchError("no detector pulse in the zero-lag cycle")
        fall = fall[fall > rise[0]]
        if fall.size == 0:
            raise BenchError("detector pulse does not end")
        widths.append(fall[0] - rise[0])
    return widths


def clear_cycles(time, divided, reference, flag, level, start):
    """Aligned cycles, counted by their divided edges, until the flag falls for good after the
    late cycles that set it.

    The cycles after start that lag by more than LATE_LAG must come first and set the flag, and
    every later cycle must lie within ALIGNED_LAG. A flag that falls before the first aligned
    divided edge gives 0, and one still high at the record's end gives the aligned cycles of the
    record plus one, a lower bound."""
    own = edges(time, divided, level)
    other = edges(time, reference, level)
    own = own[(own > start) & (own < time[-1] - 1e-9)]
    if own.size == 0 or other.size == 0:
        raise BenchError("no cycles in the clear run")
    lags = nearest_lags(own, other)
    late = np.nonzero(lags > LATE_LAG)[0]
    if late.size == 0:
        raise BenchError("the clear run has no late cycle")
    if np.any(np.diff(late) != 1):
        raise BenchError("the late cycles of the clear run are not consecutive")
    aligned = own[late[-1] + 1:]
    if aligned.size == 0 or np.any(np.abs(lags[late[-1] + 1:]) > ALIGNED_LAG):
        raise BenchError(f"the clear run's cycles after the late ones do not lie within "
                         f"{ALIGNED_LAG * 1e12:.0f} ps")
    high = np.asarray(flag) > level
    set_window = (time > own[late[0]]) & (time < aligned[0])
    if not np.any(high[set_window]):
        raise BenchError("the late cycles of the clear run never set the flag")
    if high[-1]:
        return aligned.size + 1
    falls = edges(time, flag, level, rising=False)
    falls = falls[falls > own[late[0]]]
    return int(np.count_nonzero(aligned <= falls[-1]))


def missing_edge(time, divided, reference, level):
    """The first divided edge with no reference edge within 3 ns before or 4 ns after it."""
    own = edges(time, divided, level)
    other = edges(time, reference, level)
    for edge in own[1:]:
        if not np.any((other > edge - 3e-9) & (other < edge + 4e-9)):
            return edge
    raise BenchError("no missing reference edge")


def stop_window(time, divided, reference, edge, level):
    """End of the pump stop's window: the next divided or reference edge after the missing one,
    which starts the next cycle's pulses, or the record's end."""
    later = [found[found > edge + 1e-9] for found in (edges(time, divided, level), edges(time, reference, level))]
    return min([float(time[-1])] + [float(found[0]) for found in later if found.size])


def pump_stop(time, current, edge, end, cut, share=STOP_SHARE):
    """Time from the divided edge to the last time the pump current's magnitude lies at or above
    share of its on value, judged up to `end`, with the on value and the window's length.

    The on value is the mean magnitude over ON_LENGTH that end ON_LEAD before tri rises (`cut`,
    after the edge), while DN is fully on. A current still at or above the share at the window's
    end gives the window's length, a lower bound."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise BenchError("pump current and time records differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))) or np.any(np.diff(time) < 0):
        raise BenchError("pump current record holds a value that is not finite or a time step back")
    if end > time[-1]:
        raise BenchError(f"the record ends {(end - time[-1]) * 1e9:.2f} ns before the stop window")
    if end - edge < MIN_WINDOW:
        raise BenchError(f"stop window of {(end - edge) * 1e9:.2f} ns, {MIN_WINDOW * 1e9:.0f} ns needed "
                         f"to show the current settled")
    on_window = (time >= edge + cut - ON_LEAD - ON_LENGTH) & (time <= edge + cut - ON_LEAD)
    if np.count_nonzero(on_window) < 2:
        raise BenchError("no samples in the on window")
    on = float(np.mean(np.abs(current[on_window])))
    if on < MIN_ON:
        raise BenchError(f"pump current {on * 1e6:.2f} uA in the on window, DN never reached the pump")

    window = (time >= edge) & (time <= end)
    times = time[window]
    values = np.abs(current[window])
    level = share * on
    above = np.nonzero(values >= level)[0]
    last = above[-1]
    if last + 1 >= times.size:
        return end - edge, on, end - edge
    t0, t1 = times[last], times[last + 1]
    v0, v1 = values[last], values[last + 1]
    stop = t0 + (v0 - level) * (t1 - t0) / (v0 - v1)
    return stop - edge, on, end - edge


def rise_or_span(time, value, level, edge, span=SPAN):
    """First rise after the edge, as a delay, or the span when it does not rise within it."""
    rises = edges(time, value, level)
    rises = rises[(rises > edge) & (rises < edge + span)]
    return rises[0] - edge if rises.size else span


def analyse(folder, vddl):
    level = vddl / 2
    figures = {}

    plot = spice.read_raw(folder / "detector_dn.raw")[0]
    time = spice.vector(plot, "time")
    ref, div = spice.vector(plot, "v(ref)"), spice.vector(plot, "v(div)")
    start = 12e-9
    up_width, dn_width = pulse_widths_near_zero(time, div, ref, spice.vector(plot, "v(up)"),
                                                spice.vector(plot, "v(dn)"), level, start)
    hold_lag = lag_at_set(time, div, ref, spice.vector(plot, "v(hold)"), level, start)
    wide_dn = lag_at_set(time, div, ref, spice.vector(plot, "v(wide)"), level, start)

    plot = spice.read_raw(folder / "detector_up.raw")[0]
    time = spice.vector(plot, "time")
    wide_up = lag_at_set(time, spice.vector(plot, "v(ref)"), spice.vector(plot, "v(div)"),
                         spice.vector(plot, "v(wide)"), level, start)

    plot = spice.read_raw(folder / "detector_clear.raw")[0]
    time = spice.vector(plot, "time")
    wide_clear = clear_cycles(time, spice.vector(plot, "v(div)"), spice.vector(plot, "v(ref)"),
                              spice.vector(plot, "v(wide)"), level, start)

    plot = spice.read_raw(folder / "detector_stop.raw")[0]
    time = spice.vector(plot, "time")
    div = spice.vector(plot, "v(div)")
    edge = missing_edge(time, div, spice.vector(plot, "v(ref)"), level)
    hold_delay = rise_or_span(time, spice.vector(plot, "v(hold)"), level, edge)
    tri_delay = rise_or_span(time, spice.vector(plot, "v(tri)"), level, edge)
    end = stop_window(time, div, spice.vector(plot, "v(ref)"), edge, level)
    stop, on, window = pump_stop(time, spice.vector(plot, "i(vq)"), edge, end, tri_delay)

    figures["pulse_up_ns"] = up_width * 1e9
    figures["pulse_dn_ns"] = dn_width * 1e9
    figures["pulse_ns"] = max(up_width, dn_width) * 1e9
    figures["hold_trip_ns"] = hold_lag * 1e9
    figures["wide_dn_lag_ns"] = wide_dn * 1e9
    figures["wide_up_lag_ns"] = wide_up * 1e9
    figures["wide_margin_ns"] = (hold_lag - max(wide_dn, wide_up)) * 1e9
    figures["wide_clear_cycles"] = wide_clear
    figures["hold_set_ns"] = hold_delay * 1e9
    figures["tri_set_ns"] = tri_delay * 1e9
    figures["pump_stop_ns"] = stop * 1e9
    figures["pump_on_ua"] = on * 1e6
    figures["pump_window_ns"] = window * 1e9
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ratio", type=int, default=24, help="division ratio N")
    args = parser.parse_args(argv)
    try:
        corner = spice.corner_from_env()
        folder = corner["dir"] / f"detector_n{args.ratio}"
        folder.mkdir(parents=True, exist_ok=True)
        extra = folder / "bench_cells.sp"
        extra.write_text(kit.stdcell_text(BENCH_CELLS, corner["netlist"].read_text()))
        spice.run(deck_text(corner, extra, args.ratio), folder, "detector")
        figures = analyse(folder, corner["vddl"])
    except BenchError as error:
        print(f"detector bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"cpu_min = {spice.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
