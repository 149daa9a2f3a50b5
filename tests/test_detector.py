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


def test_pump_stop_known_ramp():
    time = np.arange(0, 10e-9, STEP)
    edge = 1e-9
    on = 50e-6
    current = np.where(time < edge + 0.4e-9, 0.0, -on)
    ramp = (time >= edge + 2.5e-9) & (time <= edge + 3.0e-9)
    current[ramp] = -on * (1 - (time[ramp] - edge - 2.5e-9) / 0.5e-9)
    current[time > edge + 3.0e-9] = 0.0
    stop, measured_on = detector.pump_stop(time, current, edge)
    assert measured_on == pytest.approx(on)
    assert stop == pytest.approx(2.95e-9, abs=2e-12)
    stop, _ = detector.pump_stop(time, -current, edge)
    assert stop == pytest.approx(2.95e-9, abs=2e-12)
    current[(time > edge + 3.5e-9) & (time < edge + 3.7e-9)] = -0.2 * on
    stop, _ = detector.pump_stop(time, current, edge)
    assert stop == pytest.approx(3.7e-9, abs=2e-12)


def test_pump_stop_still_on_gives_the_span():
    time = np.arange(0, 10e-9, STEP)
    current = np.where(time > 1.3e-9, 50e-6, 0.0)
    stop, _ = detector.pump_stop(time, current, 1e-9)
    assert stop == pytest.approx(detector.SPAN)
    with pytest.raises(BenchError):
        detector.pump_stop(time, np.zeros_like(time), 1e-9)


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
    corner = {"header": "h", "netlist": "n"}
    with pytest.raises(BenchError):
        detector.deck_text(corner, "e", 24)
