import numpy as np
import pytest

from bogvco import blocks
from bogvco.measure import law
from bogvco.spice import BenchError

PORTS = ["vddl", "gnd", "ref", "div", "arm", "clr", "off", "up", "dn", "tri", "hold"]


def pulses(time, edges, high=1.0):
    """A waveform high between each (rise, fall) pair, with 10 ps ramps."""
    value = np.zeros_like(time)
    for rise, fall in edges:
        value += np.clip((time - rise) / 10e-12 + 0.5, 0, 1) * np.clip((fall - time) / 10e-12 + 0.5, 0, 1)
    return high * value


def test_charge_of_a_known_pulse():
    time = np.linspace(0, 8e-9, 8001)
    current = np.where((time >= 2e-9) & (time < 2.5e-9), 50e-6, 0.0)
    assert blocks.charge(time, current, 1.0e-9, 6.0e-9) == pytest.approx(25e-15, rel=2e-3)
    assert blocks.charge(time, np.full_like(time, 1e-6), 1.25e-9, 3.75e-9) == pytest.approx(2.5e-15)


def test_charge_of_garbled_input_raises():
    time = np.linspace(0, 8e-9, 81)
    with pytest.raises(BenchError):
        blocks.charge(time, np.zeros_like(time), 6e-9, 9e-9)
    current = np.zeros_like(time)
    current[5] = np.nan
    with pytest.raises(BenchError):
        blocks.charge(time, current, 1e-9, 2e-9)
    with pytest.raises(BenchError):
        blocks.charge(time[::-1], current, 1e-9, 2e-9)


def test_charge_gain_cancels_the_static_charge():
    offset = 0.5e-9
    static = 1.2e-15
    gain = blocks.charge_gain(50e-6 * offset + static, -50e-6 * offset + static, offset)
    assert gain == pytest.approx(50e-6)
    with pytest.raises(BenchError):
        blocks.charge_gain(-50e-6 * offset + static, 50e-6 * offset + static, offset)
    with pytest.raises(BenchError):
        blocks.charge_gain(float("nan"), 0.0, offset)


def test_code_gains_between_measured_codes():
    gains = blocks.code_gains([0, 4, 7], [24e-6, 48e-6, 63e-6])
    assert gains == pytest.approx([24e-6, 30e-6, 36e-6, 42e-6, 48e-6, 53e-6, 58e-6, 63e-6])
    with pytest.raises(BenchError):
        blocks.code_gains([0, 4], [24e-6, 48e-6])
    with pytest.raises(BenchError):
        blocks.code_gains([0, 7, 4], [24e-6, 63e-6, 48e-6])


@pytest.mark.parametrize("resistance, c1, c2", [(3.99e3, 51.6e-12, 3.22e-12), (7.98e3, 51.6e-12, 3.22e-12),
                                                (3.99e3, 25.8e-12, 6.44e-12)])
def test_filter_fit_recovers_its_parts(resistance, c1, c2):
    frequency = np.logspace(4, np.log10(3e8), 100)
    admittance = blocks.filter_admittance(frequency, resistance, c1, c2)
    assert blocks.fit_filter(frequency, admittance) == pytest.approx((resistance, c1, c2), rel=1e-4)


def test_filter_fit_of_garbled_input_raises():
    frequency = np.logspace(4, np.log10(3e8), 100)
    admittance = blocks.filter_admittance(frequency, 3.99e3, 51.6e-12, 3.22e-12)
    with pytest.raises(BenchError):
        blocks.fit_filter(frequency[:4], admittance[:4])
    admittance[10] = np.nan
    with pytest.raises(BenchError):
        blocks.fit_filter(frequency, admittance)
    with pytest.raises(BenchError):
        blocks.fit_filter(frequency, 1 / (1e3 + 0j * frequency))


def test_scaled_curve_through_one_point():
    weights = np.array([0.1, 0.3, 0.5, 0.7, 0.9])
    shape = law(weights, 40e-12) * (1 - 0.1 * weights)
    scaled = blocks.scaled_curve(weights, shape, 0.5, law(0.5, 50e-12) * 0.95)
    assert scaled == pytest.approx(shape * 40 / 50)
    with pytest.raises(BenchError):
        blocks.scaled_curve(weights, shape, 0.95, 3e9)
    with pytest.raises(BenchError):
        blocks.scaled_curve(weights[:1], shape[:1], 0.1, 3e9)


def test_pfd_instance_with_and_without_wide():
    assert blocks.pfd_instance(PORTS) == "xpfd vddl 0 ref div arm clr off up dn tri hold pfd"
    reordered = ["wide"] + PORTS[::-1]
    assert blocks.pfd_instance(reordered) == "xpfd wide hold tri dn up off clr arm div ref 0 vddl pfd"
    with pytest.raises(BenchError):
        blocks.pfd_instance(PORTS + ["spare"])
    with pytest.raises(BenchError):
        blocks.pfd_instance(PORTS[:-1])


def detector_waves(up_edges, dn_edges, reference_edges):
    time = np.arange(0, 34e-9, 1e-12)
    divided = pulses(time, [(start, start + 4e-9) for start in (4e-9, 12e-9, 20e-9, 28e-9)], 1.2)
    reference = pulses(time, reference_edges, 1.2)
    up = pulses(time, up_edges, 1.2)
    down = pulses(time, dn_edges, 1.2)
    reset = 1.2 - pulses(time, [(20.3e-9, 20.4e-9)], 1.2)
    hold = pulses(time, [(30.0e-9, 40e-9)], 1.2)
    return time, reference, divided, up, down, reset, hold


def test_detector_figures_of_known_edges():
    present = [(start, start + 4e-9) for start in (4e-9, 12e-9, 20e-9)]
    for up_edges, dn_edges in (([(20.05e-9, 20.55e-9)], [(20.1e-9, 20.62e-9)]),
                               ([(20.1e-9, 20.62e-9)], [(20.05e-9, 20.55e-9)])):
        figures = blocks.detector_figures(*detector_waves(up_edges, dn_edges, present), 1.2)
        assert figures["pulse_s"] == pytest.approx(0.52e-9, abs=2e-12)
        assert figures["reset_s"] == pytest.approx(0.2e-9, abs=2e-12)
        assert figures["trip_s"] == pytest.approx(2.0e-9, abs=2e-12)


def test_detector_figures_with_the_missing_edge_present_raise():
    present = [(start, start + 4e-9) for start in (4e-9, 12e-9, 20e-9, 28e-9)]
    waves = detector_waves([(20.05e-9, 20.55e-9)], [(20.1e-9, 20.62e-9)], present)
    with pytest.raises(BenchError):
        blocks.detector_figures(*waves, 1.2)


def converter_of_ff():
    vctrl = 1.55 + np.round(np.arange(-0.50, 0.401, 0.03), 3)
    weight = np.clip(0.5 - (vctrl - 1.55) / 0.44 * 0.8, 0.0, 1.0)
    return vctrl, weight


def test_active_part_drops_the_rails():
    vctrl, weight = converter_of_ff()
    weight[-1] = 3e-5
    weight[-2] = -2e-5
    controls, weights = blocks.active_part(vctrl[::-1], weight[::-1])
    assert np.all(np.diff(controls) > 0)
    assert weights.min() > 0.02 and weights.max() < 0.98
    assert weights.size == np.count_nonzero((weight > 0.02) & (weight < 0.98))


def test_active_part_rejects_a_point_on_a_wrong_solution():
    vctrl, weight = converter_of_ff()
    middle = int(np.argmin(np.abs(weight - 0.3)))
    weight[middle] = 5e-5
    with pytest.raises(BenchError):
        blocks.active_part(vctrl, weight)
    vctrl, weight = converter_of_ff()
    weight[middle] = weight[middle + 1] - 0.001
    with pytest.raises(BenchError):
        blocks.active_part(vctrl, weight)
    vctrl, weight = converter_of_ff()
    weight[middle] = np.nan
    with pytest.raises(BenchError):
        blocks.active_part(vctrl, weight)


def test_outlier_of_the_ff_sweep_in_both_orders():
    weight = np.array([0.45636, 0.40574, 0.35754, 0.31098, 0.26553, 0.00204, 0.17599, 0.13193, 0.08934])
    assert blocks.outlier(weight) == 5
    assert blocks.outlier(weight[::-1]) == weight.size - 1 - 5
    twice = np.array([0.35754, 0.31098, 0.26547, 0.00204, 0.16606, 5e-5, 0.08661, 0.05291])
    assert blocks.outlier(twice) == 3
    twice[3] = 0.2203
    assert blocks.outlier(twice) == 5
    with pytest.raises(BenchError):
        blocks.outlier([0.5, 0.4])


def test_merged_curve_keeps_measured_points_and_distant_scaled_ones():
    scaled = [(weight, law(weight, 50e-12) * 1.01, 1.8 - weight) for weight in (0.1, 0.3, 0.5, 0.7, 0.9)]
    measured = [(0.52, law(0.52, 50e-12), 1.28), (0.3 + 0.04, law(0.34, 50e-12), 1.46),
                (0.31, law(0.31, 50e-12), 1.49)]
    for order in (measured, measured[::-1]):
        weights, frequencies, controls, indices = blocks.merge_curve(scaled, order)
        assert weights == pytest.approx([0.1, 0.31, 0.34, 0.52, 0.7, 0.9])
        assert indices == [1, 2, 3]
        assert frequencies[3] == pytest.approx(law(0.52, 50e-12))
        assert controls[0] == pytest.approx(1.7)


def test_merged_curve_that_rises_raises():
    scaled = [(weight, law(weight, 50e-12), 1.8 - weight) for weight in (0.1, 0.5, 0.9)]
    with pytest.raises(BenchError):
        blocks.merge_curve(scaled, [(0.7, law(0.2, 50e-12), 1.1)])
