import numpy as np
import pytest

from bogvco import measure
from bogvco.spice import BenchError


def sine(frequency, stop, steps_per_cycle=50, phase=0.0):
    time = np.arange(0.0, stop, 1.0 / (frequency * steps_per_cycle))
    return time, np.sin(2 * np.pi * frequency * time + phase)


def test_crossings_of_a_known_sine():
    time, value = sine(1e9, 10.5e-9)
    rising = measure.crossings(time, value, 0.0)
    falling = measure.crossings(time, value, 0.0, rising=False)
    assert rising[0] == pytest.approx(1e-9, abs=1e-13)
    assert np.diff(rising) == pytest.approx(1e-9, abs=1e-13)
    assert falling[0] == pytest.approx(0.5e-9, abs=1e-13)


def test_crossings_reject_garbled_input():
    with pytest.raises(BenchError):
        measure.crossings([0.0, 1.0], [0.0], 0.0)
    with pytest.raises(BenchError):
        measure.crossings([0.0, 0.0, 1.0], [0.0, 1.0, 2.0], 0.5)


def test_frequency_catches_a_factor_of_two():
    time, value = sine(3e9, 20e-9)
    assert measure.frequency(time, value, 0.0, 2e-9) == pytest.approx(3e9, rel=1e-4)


def test_frequency_needs_enough_cycles():
    time, value = sine(1e9, 5e-9)
    with pytest.raises(BenchError):
        measure.frequency(time, value, 0.0, 0.0)


def test_phase_error_sign_follows_the_lagging_clock():
    reference = np.arange(10) * 8e-9
    lagging = reference + 1e-9
    ahead = reference - 0.3e-9
    assert np.allclose(measure.phase_errors(reference, lagging), 1e-9)
    assert np.allclose(measure.phase_errors(reference, ahead), -0.3e-9)


def test_phase_error_missing_edge_fails():
    reference = np.arange(10) * 8e-9
    with pytest.raises(BenchError):
        measure.phase_errors(reference, reference[:3])


def test_settled_error_picks_the_largest_magnitude_in_either_order():
    errors = np.zeros(30)
    errors[-5] = -120e-12
    errors[-3] = 80e-12
    assert measure.settled_error(errors) == pytest.approx(120e-12)
    assert measure.settled_error(-errors) == pytest.approx(120e-12)
    errors[2] = 1e-9
    assert measure.settled_error(errors) == pytest.approx(120e-12)


def test_correction_of_a_shrinking_and_a_growing_error():
    shrinking = 1e-9 * 0.9 ** np.arange(20)
    assert measure.correction_pct(shrinking) == pytest.approx(100 * (1 - 0.9 ** 10))
    growing = 1e-9 * 1.05 ** np.arange(20)
    assert measure.correction_pct(growing) < 0
    with pytest.raises(BenchError):
        measure.correction_pct(shrinking[:5])


def test_count_of_24_cycles_and_of_a_wrong_ratio():
    reference = np.arange(12) * 8e-9 + 0.1e-9
    edges = np.arange(0, 300) / 3e9
    assert np.allclose(measure.cycle_counts(edges, reference), 24.0)


def test_count_between_divided_edges_shows_the_modulus():
    edges = np.arange(0, 400) / 3e9
    latency = 0.37e-9
    by_24 = edges[5:300:24] + latency
    by_23 = edges[5:300:23] + latency
    assert list(measure.divided_counts(edges, by_24)) == [24] * (by_24.size - 1)
    assert measure.count_error(edges, by_24, 24) == 0
    assert measure.count_error(edges, by_23, 24) == 1
    assert measure.count_error(edges, by_23, 23) == 0
    assert measure.count_error(edges, by_24, 25) == 1
    # one swallowed cycle in the middle of the record
    mixed = edges[[5, 29, 53, 77, 100, 124, 148]] + latency
    assert measure.count_error(edges, mixed, 24) == 1


def test_count_without_divided_edges_fails():
    edges = np.arange(0, 100) / 3e9
    with pytest.raises(BenchError):
        measure.divided_counts(edges, edges[10:11])
    with pytest.raises(BenchError):
        measure.divided_counts(edges, np.array([1e-9, 40e-9]))
    with pytest.raises(BenchError):
        measure.divided_counts(edges, np.array([8e-9, 2e-9]))


def test_count_outside_the_record_fails():
    edges = np.arange(0, 30) / 3e9
    with pytest.raises(BenchError):
        measure.cycle_counts(edges, np.array([0.0, 8e-9, 16e-9]))


def test_fit_recovers_the_law_and_its_error():
    weights = np.array([0.1, 0.3, 0.5, 0.7, 0.9])
    delay = 40e-12
    frequencies = measure.law(weights, delay)
    fitted, error = measure.fit_delay(weights, frequencies)
    assert fitted == pytest.approx(delay, rel=1e-12)
    assert error == pytest.approx(0.0, abs=1e-9)
    bent = frequencies * np.array([1.0, 1.0, 1.2, 1.0, 1.0])
    _, error = measure.fit_delay(weights, bent)
    assert 5.0 < error < 20.0
    assert measure.fit_delay(weights, bent)[1] == pytest.approx(measure.fit_delay(weights[::-1], bent[::-1])[1])


def test_fit_error_is_the_largest_relative_error():
    weights = np.array([0.1, 0.9])
    frequencies = measure.law(weights, 40e-12) * np.array([1.1, 1.0])
    delay, error = measure.fit_delay(weights, frequencies)
    worst = np.max(np.abs(measure.law(weights, delay) - frequencies) / frequencies) * 100
    assert error == pytest.approx(worst)
    assert 4.0 < error < 5.0


def test_cover_and_overlap_of_known_bands():
    bands = [(2.0, 2.6), (2.4, 3.0), (2.9, 3.5), (3.3, 4.0)]
    assert measure.cover(bands, 3.0) == (2.0, 4.0)
    assert measure.cover(list(reversed(bands)), 3.0) == (2.0, 4.0)
    shares = measure.overlaps(bands)
    assert shares == pytest.approx([0.2 / 0.6, 0.1 / 0.6, 0.2 / 0.6])


def test_cover_stops_at_a_gap():
    bands = [(2.0, 2.5), (2.6, 3.2), (3.1, 3.8)]
    assert measure.cover(bands, 3.0) == (2.6, 3.8)
    assert measure.overlaps(bands)[0] < 0
    with pytest.raises(BenchError):
        measure.cover(bands, 2.55)


COMBINER = """.subckt combiner vcc gnd x_p x_n y_p y_n cx cy vtail out_p out_n
XQ1 out_n x_p ex gnd npn13G2 Nx=1
XQ5 ex cx t gnd npn13G2 Nx=1
XQ6 ey cy t gnd npn13G2 Nx=1
XQ7 cx cx k gnd npn13G2 Nx=1
XQ9 cy cy k gnd npn13G2 Nx=1
.ends
"""


def test_weight_pair_is_found_by_its_bases():
    from bogvco import netlist
    assert netlist.weight_pair(COMBINER) == ("xq5", "xq6")
    swapped = COMBINER.replace("XQ5 ex cx", "XQ5 ex cy").replace("XQ6 ey cy", "XQ6 ey cx")
    assert netlist.weight_pair(swapped) == ("xq6", "xq5")


def test_weight_pair_missing_fails():
    from bogvco import netlist
    with pytest.raises(BenchError):
        netlist.weight_pair(COMBINER.replace("XQ6 ey cy t", "XQ6 ey q t"))
    with pytest.raises(BenchError):
        netlist.weight_pair("* nothing\n")


def test_response_difference_of_a_known_step_response():
    cycles = np.arange(11)
    transistors = 1e-9 * np.exp(-cycles / 4.0)
    # the model's response runs 10 % of the step above, from a step of its own size
    model = 0.9e-9 * (np.exp(-cycles / 4.0) + 0.1 * (cycles == 6))
    assert measure.response_difference_pct(model, transistors) == pytest.approx(10.0, abs=1e-9)
    assert measure.response_difference_pct(transistors, model) == pytest.approx(10.0, abs=1e-9)
    # a model that turns the wrong way is far off, not a few percent
    assert measure.response_difference_pct(1e-9 * (2 - np.exp(-cycles / 4.0)), transistors) > 100
    assert measure.response_difference_pct(transistors, transistors) == 0.0


def test_response_difference_picks_the_worst_cycle_in_both_orders():
    transistors = np.array([1.0, 0.5, 0.2, 0.0])
    early = np.array([1.0, 0.65, 0.25, 0.05])
    late = np.array([1.0, 0.55, 0.25, 0.15])
    assert measure.response_difference_pct(early, transistors) == pytest.approx(15.0)
    assert measure.response_difference_pct(late, transistors) == pytest.approx(15.0)
    assert measure.response_difference_pct(transistors, early) == pytest.approx(15.0)
    assert measure.response_difference_pct(transistors, late) == pytest.approx(15.0)


def test_response_difference_rejects_garbled_input():
    good = np.array([1e-9, 0.5e-9, 0.2e-9])
    with pytest.raises(BenchError):
        measure.response_difference_pct(good, good[:2])
    with pytest.raises(BenchError):
        measure.response_difference_pct(good, np.array([1e-9, np.nan, 0.0]))
    with pytest.raises(BenchError):
        measure.response_difference_pct(good, np.array([0.0, 0.5e-9, 0.2e-9]))
    with pytest.raises(BenchError):
        measure.response_difference_pct(-good, good)
    with pytest.raises(BenchError):
        measure.response_difference_pct(good[:1], good[:1])


def pump_record(errors, gain, offset, period=8e-9, width=0.5e-9):
    """Pump current of rectangular pulses, one a cycle: the net charge gain * (error - offset)
    carried as a pulse of 50 uA, reference edges every period from 10 ns."""
    time = np.arange(0.0, 10e-9 + (len(errors) + 1) * period, 1e-12)
    current = np.zeros_like(time)
    edges = 10e-9 + period * np.arange(len(errors))
    for edge, error in zip(edges, errors):
        charge = gain * (error - offset)
        begin = edge + max(error, 0.0)
        current[(time >= begin) & (time < begin + abs(charge) / 50e-6)] = 50e-6 * np.sign(charge)
    return time, current, edges


def test_static_offset_of_a_known_pump():
    errors = np.array([900e-12, 700e-12, 500e-12, 300e-12, 150e-12, 40e-12, -20e-12])
    time, current, edges = pump_record(errors, 46e-6, -25e-12)
    charges = measure.cycle_charges(time, current, edges, errors, 8e-9)
    assert charges == pytest.approx(46e-6 * (errors + 25e-12), abs=6e-17)
    offset, gain = measure.static_offset(errors, charges)
    assert offset == pytest.approx(-25e-12, abs=0.5e-12)
    assert gain == pytest.approx(46e-6, rel=0.01)
    # the sign of the offset follows the pump, and the order of the cycles does not matter
    _, current, _ = pump_record(errors, 46e-6, 25e-12)
    flipped = measure.cycle_charges(time, current, edges, errors, 8e-9)
    assert measure.static_offset(errors, flipped)[0] == pytest.approx(25e-12, abs=0.5e-12)
    assert measure.static_offset(errors[::-1], flipped[::-1])[0] == pytest.approx(25e-12, abs=0.5e-12)


def test_cycle_charges_leave_out_a_cycle_past_the_record():
    errors = np.array([100e-12, 50e-12])
    time, current, edges = pump_record(errors, 46e-6, 0.0)
    assert measure.cycle_charges(time[time < 20e-9], current[time < 20e-9], edges, errors, 8e-9).size == 1


def test_static_offset_rejects_garbled_input():
    errors = np.array([300e-12, 200e-12, 100e-12])
    with pytest.raises(BenchError):
        measure.static_offset(errors, errors[:2])
    with pytest.raises(BenchError):
        measure.static_offset(errors, np.array([1e-15, np.nan, 0.0]))
    with pytest.raises(BenchError):
        measure.static_offset(np.full(3, 1e-10), np.array([1e-15, 2e-15, 3e-15]))
    with pytest.raises(BenchError):
        measure.static_offset(errors, -46e-6 * errors)
    with pytest.raises(BenchError):
        measure.cycle_charges([0.0, 1e-9], [0.0], [0.5e-9], [0.0], 8e-9)
