import numpy as np
import pytest

from bogvco import detector
from bogvco.spice import BenchError

STEP = 1e-12
LEVEL = 0.6


def square(time, rises, width, high=1.2, edge=50e-12):
    """Trapezoid pulses of the given width starting at each rise."""
    value = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge, 0, 1)
        down = np.clip((time - rise - width) / edge, 0, 1)
        value = np.maximum(value, high * (up - down))
    return value


def step_at(time, when, high=1.2, edge=50e-12):
    return high * np.clip((time - when) / edge, 0, 1)


@pytest.fixture
def sweep():
    time = np.arange(0, 200e-9, STEP)
    divided = 10e-9 + 8e-9 * np.arange(22)
    lags = 0.1e-9 * np.arange(22) - 0.3e-9
    reference = divided + lags
    return time, divided, reference, lags


def test_divided_times_follow_ring_cycles():
    high, low = detector.divided_times(24)
    assert high == pytest.approx(8 / 3e9)
    assert low == pytest.approx(16 / 3e9)
    high, low = detector.divided_times(28)
    assert high == pytest.approx(12 / 3.5e9)
    assert high + low == pytest.approx(8e-9)
    with pytest.raises(BenchError):
        detector.divided_times(22)


def test_lag_at_set_reference_late(sweep):
    time, divided, reference, lags = sweep
    div = square(time, divided, 4e-9)
    ref = square(time, reference, 4e-9)
    flag = step_at(time, divided[15] + 1.7e-9)
    lag = detector.lag_at_set(time, div, ref, flag, LEVEL, 12e-9)
    assert lag == pytest.approx(lags[15], abs=2e-12)
    assert lag == pytest.approx(1.2e-9, abs=2e-12)


def test_lag_at_set_divided_late(sweep):
    time, divided, reference, lags = sweep
    div = square(time, reference, 4e-9)
    ref = square(time, divided, 4e-9)
    flag = step_at(time, divided[9] + 0.9e-9)
    lag = detector.lag_at_set(time, ref, div, flag, LEVEL, 12e-9)
    assert lag == pytest.approx(lags[9], abs=2e-12)
    assert lag == pytest.approx(0.6e-9, abs=2e-12)


def test_lag_at_set_without_a_rise_gives_the_largest_lag(sweep):
    time, divided, reference, lags = sweep
    div = square(time, divided, 4e-9)
    ref = square(time, reference, 4e-9)
    lag = detector.lag_at_set(time, div, ref, np.zeros_like(time), LEVEL, 12e-9)
    whole = divided[divided < time[-1] - 4e-9]
    assert lag == pytest.approx(lags[whole.size - 1], abs=2e-12)


def test_pulse_widths_near_zero_in_both_orders(sweep):
    time, divided, reference, lags = sweep
    zero = int(np.argmin(np.abs(lags)))
    div = square(time, divided, 4e-9)
    ref = square(time, reference, 4e-9)
    up = square(time, [reference[zero]], 0.55e-9)
    down = square(time, [divided[zero]], 0.65e-9)
    up_width, down_width = detector.pulse_widths_near_zero(time, div, ref, up, down, LEVEL, 12e-9)
    assert up_width == pytest.approx(0.55e-9, abs=2e-12)
    assert down_width == pytest.approx(0.65e-9, abs=2e-12)
    down_width, up_width = detector.pulse_widths_near_zero(time, div, ref, down, up, LEVEL, 12e-9)
    assert up_width == pytest.approx(0.55e-9, abs=2e-12)


def test_pulse_widths_need_a_cycle_at_zero(sweep):
    time, divided, _, _ = sweep
    div = square(time, divided, 4e-9)
    ref = square(time, divided + 0.3e-9, 4e-9)
    with pytest.raises(BenchError):
        detector.pulse_widths_near_zero(time, div, ref, div, ref, LEVEL, 12e-9)


def test_missing_edge_found():
    time = np.arange(0, 60e-9, STEP)
    divided = 2e-9 + 8e-9 * np.arange(7)
    reference = np.delete(divided, 4) + 0.1e-9
    div = square(time, divided, 4e-9)
    ref = square(time, reference, 3.9e-9)
    assert detector.missing_edge(time, div, ref, LEVEL) == pytest.approx(divided[4], abs=30e-12)
    with pytest.raises(BenchError):
        detector.missing_edge(time, div, square(time, divided, 3.9e-9), LEVEL)


@pytest.fixture
def clear_run():
    time = np.arange(0, 110e-9, STEP)
    divided = 0.25e-9 + 8e-9 * np.arange(14)
    lags = np.where(np.isin(np.arange(14), (2, 3, 4)), 1.46e-9, -0.04e-9)
    return time, divided, divided + lags


def report(time, rises, falls):
    """A flag high from each rise to the fall that follows it."""
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        value = np.maximum(value, step_at(time, rise) - step_at(time, fall))
    return value


def test_clear_cycles_counts_aligned_cycles(clear_run):
    time, divided, reference = clear_run
    div = square(time, divided, 2.7e-9)
    ref = square(time, reference, 3.9e-9)
    for cycles in (1, 3):
        flag = report(time, [divided[2] + 2e-9], [divided[4 + cycles] + 0.9e-9])
        assert detector.clear_cycles(time, div, ref, flag, LEVEL, 12e-9) == cycles


def test_clear_cycles_flag_still_high_gives_a_bound(clear_run):
    time, divided, reference = clear_run
    div = square(time, divided, 2.7e-9)
    ref = square(time, reference, 3.9e-9)
    aligned = np.count_nonzero((divided > divided[4]) & (divided < time[-1] - 1e-9))
    flag = step_at(time, divided[2] + 2e-9)
    assert detector.clear_cycles(time, div, ref, flag, LEVEL, 12e-9) == aligned + 1
    # a fall followed by a late rise leaves the flag high as well
    flag = report(time, [divided[2] + 2e-9, divided[9] + 1e-9], [divided[6] + 1e-9, time[-1] + 1e-9])
    assert detector.clear_cycles(time, div, ref, flag, LEVEL, 12e-9) == aligned + 1


def test_clear_cycles_fall_before_the_first_aligned_edge(clear_run):
    time, divided, reference = clear_run
    div = square(time, divided, 2.7e-9)
    ref = square(time, reference, 3.9e-9)
    flag = report(time, [divided[2] + 2e-9], [divided[4] + 3e-9])
    assert detector.clear_cycles(time, div, ref, flag, LEVEL, 12e-9) == 0


def test_clear_cycles_fails_on_a_wrong_run(clear_run):
    time, divided, reference = clear_run
    div = square(time, divided, 2.7e-9)
    ref = square(time, reference, 3.9e-9)
    with pytest.raises(BenchError):
        detector.clear_cycles(time, div, ref, np.zeros_like(time), LEVEL, 12e-9)
    flag = step_at(time, divided[2] + 2e-9)
    with pytest.raises(BenchError):
        detector.clear_cycles(time, div, square(time, divided - 0.04e-9, 3.9e-9), flag, LEVEL, 12e-9)
    skewed = reference.copy()
    skewed[8] += 0.3e-9
    with pytest.raises(BenchError):
        detector.clear_cycles(time, div, square(time, skewed, 3.9e-9), flag, LEVEL, 12e-9)


def test_clear_reference_puts_three_cycles_late():
    text, stop = detector.clear_reference(8e-9, 1.2)
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    rises = values[1::4, 0]
    assert rises.size == detector.CLEAR_CYCLES
    assert np.all(np.diff(values[:, 0]) >= 0)
    offsets = rises - detector.CLEAR_START - 8e-9 * np.arange(rises.size)
    assert offsets == pytest.approx([1.5e-9 if cycle in (2, 3, 4) else 0.0 for cycle in range(rises.size)],
                                    abs=1e-15)
    assert values[:, 1].max() == pytest.approx(1.2)
    assert stop == pytest.approx(detector.CLEAR_START + 13.5 * 8e-9)


def pump_wave(time, edge, on=50e-6, fall_at=2.5e-9):
    """DN on from 0.4 ns after the edge, falling to zero over 0.5 ns from fall_at."""
    current = np.where(time < edge + 0.4e-9, 0.0, -on)
    ramp = (time >= edge + fall_at) & (time <= edge + fall_at + 0.5e-9)
    current[ramp] = -on * (1 - (time[ramp] - edge - fall_at) / 0.5e-9)
    current[time > edge + fall_at + 0.5e-9] = 0.0
    return current


def test_pump_stop_known_ramp():
    time = np.arange(0, 12e-9, STEP)
    edge = 1e-9
    current = pump_wave(time, edge)
    stop, on, window = detector.pump_stop(time, current, edge, edge + 8e-9, 2.6e-9)
    assert on == pytest.approx(50e-6)
    assert stop == pytest.approx(2.95e-9, abs=2e-12)
    assert window == pytest.approx(8e-9)
    stop, _, _ = detector.pump_stop(time, -current, edge, edge + 8e-9, 2.6e-9)
    assert stop == pytest.approx(2.95e-9, abs=2e-12)


def test_pump_stop_counts_a_late_kick():
    time = np.arange(0, 12e-9, STEP)
    edge = 1e-9
    current = pump_wave(time, edge, fall_at=1.0e-9)
    stop, _, _ = detector.pump_stop(time, current, edge, edge + 8e-9, 1.1e-9)
    assert stop == pytest.approx(1.45e-9, abs=2e-12)

    # below 10 % after the fall, then a kick of 20 % that ends 3.0 ns after the edge
    kick = (time > edge + 2.5e-9) & (time < edge + 3.0e-9)
    current[kick] = -0.2 * 50e-6
    stop, _, _ = detector.pump_stop(time, current, edge, edge + 8e-9, 1.1e-9)
    assert stop == pytest.approx(3.0e-9, abs=2e-12)

    # the kick's sign does not matter
    current[kick] = 0.2 * 50e-6
    stop, _, _ = detector.pump_stop(time, current, edge, edge + 8e-9, 1.1e-9)
    assert stop == pytest.approx(3.0e-9, abs=2e-12)

    # a kick of 8 % stays below the share
    current[kick] = 0.08 * 50e-6
    stop, _, _ = detector.pump_stop(time, current, edge, edge + 8e-9, 1.1e-9)
    assert stop == pytest.approx(1.45e-9, abs=2e-12)


def test_pump_stop_takes_the_last_of_two_kicks_in_either_order():
    time = np.arange(0, 12e-9, STEP)
    edge = 1e-9
    early = (time > edge + 2.0e-9) & (time < edge + 2.2e-9)
    late = (time > edge + 2.6e-9) & (time < edge + 2.8e-9)
    for first, second, expected in ((0.2, 0.15, 2.8e-9), (0.15, 0.2, 2.8e-9), (0.2, 0.08, 2.2e-9),
                                    (0.08, 0.2, 2.8e-9)):
        current = pump_wave(time, edge, fall_at=1.0e-9)
        current[early] = -first * 50e-6
        current[late] = second * 50e-6
        stop, _, _ = detector.pump_stop(time, current, edge, edge + 8e-9, 1.1e-9)
        assert stop == pytest.approx(expected, abs=2e-12)


def test_pump_stop_on_value_before_tri():
    time = np.arange(0, 12e-9, STEP)
    edge = 1e-9
    current = pump_wave(time, edge, fall_at=1.0e-9)
    # a spike of twice the on current as the cut begins stays out of the on value
    current[(time > edge + 0.95e-9) & (time < edge + 1.05e-9)] = -100e-6
    stop, on, _ = detector.pump_stop(time, current, edge, edge + 8e-9, 1.1e-9)
    assert on == pytest.approx(50e-6)
    assert stop == pytest.approx(1.45e-9, abs=2e-12)


def test_pump_stop_kick_at_the_window_end_gives_the_window():
    time = np.arange(0, 12e-9, STEP)
    edge = 1e-9
    current = pump_wave(time, edge, fall_at=1.0e-9)
    current[(time > edge + 7.5e-9) & (time < edge + 8.5e-9)] = -20e-6
    stop, _, window = detector.pump_stop(time, current, edge, edge + 8e-9, 1.1e-9)
    assert stop == window == pytest.approx(8e-9)
    assert stop > 3e-9


def test_pump_stop_still_on_gives_the_window():
    time = np.arange(0, 10e-9, STEP)
    current = np.where(time > 1.3e-9, 50e-6, 0.0)
    stop, _, _ = detector.pump_stop(time, current, 1e-9, 9e-9, detector.SPAN)
    assert stop == pytest.approx(8e-9)
    with pytest.raises(BenchError):
        detector.pump_stop(time, np.zeros_like(time), 1e-9, 9e-9, detector.SPAN)


def test_pump_stop_fails_on_a_short_record_or_window():
    time = np.arange(0, 10e-9, STEP)
    edge = 1e-9
    current = pump_wave(time, edge, fall_at=1.0e-9)
    with pytest.raises(BenchError):
        detector.pump_stop(time, current, edge, edge + 10e-9, 1.1e-9)
    short = time < edge + 4e-9
    with pytest.raises(BenchError):
        detector.pump_stop(time[short], current[short], edge, time[short][-1], 1.1e-9)
    with pytest.raises(BenchError):
        detector.pump_stop(time, current, edge, edge + 5e-9, 1.1e-9)


def test_pump_stop_fails_on_a_garbled_record():
    time = np.arange(0, 12e-9, STEP)
    edge = 1e-9
    current = pump_wave(time, edge, fall_at=1.0e-9)
    garbled = current.copy()
    garbled[(time > edge + 3e-9) & (time < edge + 3.1e-9)] = np.nan
    with pytest.raises(BenchError):
        detector.pump_stop(time, garbled, edge, edge + 8e-9, 1.1e-9)
    with pytest.raises(BenchError):
        detector.pump_stop(time, current[:-10], edge, edge + 8e-9, 1.1e-9)
    with pytest.raises(BenchError):
        detector.pump_stop(time[::-1], current, edge, edge + 8e-9, 1.1e-9)


def test_stop_window_ends_at_the_next_edge():
    time = np.arange(0, 40e-9, 10e-12)
    divided = [2e-9, 10e-9, 18e-9, 26e-9]
    div = square(time, divided, 2.6e-9)
    ref = square(time, [2.1e-9, 17.9e-9, 25.9e-9], 3.9e-9)
    end = detector.stop_window(time, div, ref, 10e-9, LEVEL)
    assert end == pytest.approx(17.9e-9 + 25e-12, abs=2e-12)
    end = detector.stop_window(time, div, square(time, [2.1e-9, 18.1e-9, 26.1e-9], 3.9e-9), 10e-9, LEVEL)
    assert end == pytest.approx(18e-9 + 25e-12, abs=2e-12)
    end = detector.stop_window(time, div, square(time, [2.1e-9], 3.9e-9), 10e-9, LEVEL)
    assert end == pytest.approx(18e-9 + 25e-12, abs=2e-12)
    end = detector.stop_window(time, div, ref, 26e-9, LEVEL)
    assert end == pytest.approx(time[-1])


def test_rise_or_span():
    time = np.arange(0, 10e-9, STEP)
    assert detector.rise_or_span(time, step_at(time, 3e-9), LEVEL, 1e-9) == pytest.approx(2.025e-9, abs=2e-12)
    assert detector.rise_or_span(time, np.zeros_like(time), LEVEL, 1e-9) == detector.SPAN


def test_missing_raw_fails(tmp_path):
    with pytest.raises(BenchError):
        detector.analyse(tmp_path, 1.2)


def test_deck_needs_its_tokens(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include %HEADER%\n")
    monkeypatch.setattr(detector, "DECK", deck)
    corner = {"header": "h", "netlist": "n", "vddl": 1.2}
    with pytest.raises(BenchError):
        detector.deck_text(corner, "e", 24)
