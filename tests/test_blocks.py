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


def test_pfd_copies_keep_the_shared_controls():
    assert blocks.pfd_instance(PORTS + ["wide"], "late") == (
        "xpfd_late vddl 0 ref_late div_late arm clr off up_late dn_late tri_late hold_late wide_late pfd")


DIVIDER = ["vcc", "vddl", "gnd", "clk_p", "clk_n", "s0", "s1", "s2", "ib_div2", "ib_div23", "ib_c2c", "div"]


def test_divider_instance_with_and_without_align():
    assert blocks.divider_instance(DIVIDER) == "xdut vcc vddl 0 clk_p clk_n s0 s1 s2 ib_div2 ib_div23 ib_c2c div divider"
    aligned = DIVIDER[:8] + ["align", "ref"] + DIVIDER[8:]
    assert blocks.divider_instance(aligned).split()[9:11] == ["align", "ref"]
    with pytest.raises(BenchError):
        blocks.divider_instance(DIVIDER + ["spare"])
    with pytest.raises(BenchError):
        blocks.divider_instance(DIVIDER[:-1])


# detector lag sweep

def test_divided_sources_follow_the_lags():
    lags = blocks.sweep_lags(6, 100e-12)
    assert lags[blocks.ALIGNED_CYCLE] == 0.0
    text = blocks.divided_sources(lags, 1.2)
    late, early, stop, level = text.splitlines()
    for line, sign in ((late, -1), (early, 1)):
        values = [float(field) for field in line.split("pwl(")[1].rstrip(")").split()]
        times, levels = np.array(values[0::2]), np.array(values[1::2])
        rises = blocks.crossings(times, levels, 0.6)
        wanted = blocks.FIRST_EDGE + np.arange(6) * 8e-9 + sign * lags
        assert rises == pytest.approx(wanted, abs=1e-15)
    assert stop == f".csparam stop_time={blocks.FIRST_EDGE + 6 * 8e-9:.6e}"
    assert level == ".csparam stop_level=0.6"


def test_lag_bound_lies_between_the_last_clear_and_the_first_set_cycle():
    edges = 4e-9 + np.arange(10) * 8e-9
    lags = (np.arange(10) - 2) * 100e-12
    rises = np.array([edges[6] + 1.9e-9, edges[7] + 1.9e-9])
    bound, cycle = blocks.lag_bound(edges, lags, rises)
    assert cycle == 6
    assert bound == pytest.approx(0.35e-9)
    # twice the step doubles the half step
    bound, _ = blocks.lag_bound(edges, 2 * lags, rises)
    assert bound == pytest.approx(0.7e-9)


def test_lag_bound_fails_without_a_rise_or_at_the_first_cycle():
    edges = 4e-9 + np.arange(10) * 8e-9
    lags = (np.arange(10) - 2) * 100e-12
    with pytest.raises(BenchError):
        blocks.lag_bound(edges, lags, np.array([]))
    with pytest.raises(BenchError):
        blocks.lag_bound(edges, lags, np.array([edges[0] + 1e-9]))
    with pytest.raises(BenchError):
        blocks.lag_bound(edges, lags[::-1], np.array([edges[5] + 1e-9]))
    with pytest.raises(BenchError):
        blocks.lag_bound(edges[:-1], lags, np.array([edges[5] + 1e-9]))


def test_pulse_width_takes_the_longer_in_either_order():
    time = np.arange(0, 30e-9, 1e-12)
    short = pulses(time, [(20.05e-9, 20.55e-9)])
    long = pulses(time, [(20.1e-9, 20.72e-9)])
    assert blocks.pulse_width(time, short, long, 0.5, 19.7e-9, 22e-9) == pytest.approx(0.62e-9, abs=2e-12)
    assert blocks.pulse_width(time, long, short, 0.5, 19.7e-9, 22e-9) == pytest.approx(0.62e-9, abs=2e-12)
    with pytest.raises(BenchError):
        blocks.pulse_width(time, short, np.zeros_like(time), 0.5, 19.7e-9, 22e-9)


def sweep_plot(hold_lag, wide_dn_lag, wide_up_lag, pulse=0.55e-9, hold_after=0.3e-9, step=100e-12, cycles=20):
    """Edges of the lag sweep with outputs that set at the given lags, as a detector plot."""
    time = np.arange(0, 4e-9 + cycles * 8e-9, 2e-12)
    lags = blocks.sweep_lags(cycles, step)
    reference = 4e-9 + np.arange(cycles) * 8e-9
    plot = {"time": time}
    plot["v(ref_late)"] = pulses(time, [(edge, edge + 4e-9) for edge in reference], 1.2)
    plot["v(ref_early)"] = plot["v(ref_late)"]
    late = reference - lags
    plot["v(div_late)"] = pulses(time, [(edge, edge + 4e-9) for edge in late], 1.2)
    plot["v(div_early)"] = pulses(time, [(edge, edge + 4e-9) for edge in reference + lags], 1.2)
    aligned = reference[blocks.ALIGNED_CYCLE]
    plot["v(up_late)"] = pulses(time, [(aligned, aligned + pulse - 0.05e-9)], 1.2)
    plot["v(dn_late)"] = pulses(time, [(aligned, aligned + pulse)], 1.2)
    first = int(np.argmax(lags > hold_lag))
    plot["v(hold_late)"] = pulses(time, [(late[first] + hold_lag + hold_after, time[-1] + 1e-9)], 1.2)
    sets = [(late[k] + 1e-9, late[k] + 2e-9) for k in range(cycles) if lags[k] > wide_dn_lag]
    plot["v(wide_late)"] = pulses(time, sets, 1.2)
    sets = [(reference[k] + 1e-9, reference[k] + 2e-9) for k in range(cycles) if lags[k] > wide_up_lag]
    plot["v(wide_early)"] = pulses(time, sets, 1.2)
    return plot, lags


def test_detector_figures_of_a_known_sweep():
    plot, lags = sweep_plot(1.32e-9, 0.74e-9, 0.52e-9)
    figures = blocks.detector_figures(plot, lags, 1.2)
    assert figures["pulse_s"] == pytest.approx(0.55e-9, abs=3e-12)
    assert figures["hold_lag_s"] == pytest.approx(1.35e-9, abs=1e-12)
    assert figures["wide_dn_lag_s"] == pytest.approx(0.75e-9, abs=1e-12)
    assert figures["wide_up_lag_s"] == pytest.approx(0.55e-9, abs=1e-12)
    assert figures["hold_rise_s"] == pytest.approx(1.32e-9 + 0.3e-9, abs=3e-12)
    # the two samplers swapped
    plot, lags = sweep_plot(1.32e-9, 0.52e-9, 0.74e-9)
    figures = blocks.detector_figures(plot, lags, 1.2)
    assert figures["wide_dn_lag_s"] == pytest.approx(0.55e-9, abs=1e-12)
    assert figures["wide_up_lag_s"] == pytest.approx(0.75e-9, abs=1e-12)


def test_detector_figures_fail_on_edges_off_the_sweep_or_no_hold():
    plot, lags = sweep_plot(1.32e-9, 0.74e-9, 0.52e-9)
    with pytest.raises(BenchError):
        blocks.detector_figures(plot, 2 * lags, 1.2)
    plot["v(hold_late)"] = np.zeros_like(plot["time"])
    with pytest.raises(BenchError):
        blocks.detector_figures(plot, lags, 1.2)


# pump's tri path

def tri_waves(tri_at=46.0e-9, stop_at=47.1e-9, current=-46e-6, fall=0.5e-9):
    """Divided edge at 44 ns, tri rising at tri_at, and the DN current falling linearly over
    `fall` to zero at stop_at."""
    time = np.arange(40e-9, 50e-9, 2e-12)
    divided = pulses(time, [(44e-9, 48e-9)], 1.2)
    tri = pulses(time, [(tri_at, 60e-9)], 1.2)
    pump_current = current * pulses(time, [(44.05e-9, 60e-9)]) * np.clip((stop_at - time) / fall, 0, 1)
    return time, divided, tri, pump_current


def test_pump_stop_of_known_edges():
    # 10 % of the on value 0.05 ns before the end of a 0.5 ns fall
    tri, stop = blocks.pump_stop(*tri_waves(), 1.2)
    assert tri == pytest.approx(2.0e-9, abs=3e-12)
    assert stop == pytest.approx(1.05e-9, abs=3e-12)
    tri, stop = blocks.pump_stop(*tri_waves(tri_at=45.0e-9, stop_at=47.2e-9), 1.2)
    assert tri == pytest.approx(1.0e-9, abs=3e-12)
    assert stop == pytest.approx(2.15e-9, abs=3e-12)


def test_pump_stop_counts_a_late_kick_of_either_sign():
    time, divided, tri, current = tri_waves()
    kick = (time > 47.5e-9) & (time < 47.8e-9)
    current[kick] = -0.2 * 46e-6
    assert blocks.pump_stop(time, divided, tri, current, 1.2)[1] == pytest.approx(1.8e-9, abs=3e-12)
    current[kick] = 0.2 * 46e-6
    assert blocks.pump_stop(time, divided, tri, current, 1.2)[1] == pytest.approx(1.8e-9, abs=3e-12)
    current[kick] = 0.05 * 46e-6
    assert blocks.pump_stop(time, divided, tri, current, 1.2)[1] == pytest.approx(1.05e-9, abs=3e-12)


def test_pump_stop_fails_without_quiet_record_after_the_stop():
    time, divided, tri, current = tri_waves()
    current[(time > 48.5e-9) & (time < 48.7e-9)] = 20e-6
    with pytest.raises(BenchError):
        blocks.pump_stop(time, divided, tri, current, 1.2)
    time, divided, tri, current = tri_waves()
    short = time < 48.5e-9
    with pytest.raises(BenchError):
        blocks.pump_stop(time[short], divided[short], tri[short], current[short], 1.2)


def test_pump_stop_takes_the_last_of_two_kicks_in_either_order():
    early = (47.3e-9, 47.5e-9)
    late = (47.7e-9, 47.9e-9)
    for first, second, expected in ((0.2, 0.15, 1.9e-9), (0.15, 0.2, 1.9e-9), (0.2, 0.08, 1.5e-9),
                                    (0.08, 0.2, 1.9e-9)):
        time, divided, tri, current = tri_waves()
        current[(time > early[0]) & (time < early[1])] = -first * 46e-6
        current[(time > late[0]) & (time < late[1])] = second * 46e-6
        assert blocks.pump_stop(time, divided, tri, current, 1.2)[1] == pytest.approx(expected, abs=3e-12)


def test_pump_stop_fails_on_a_garbled_record():
    time, divided, tri, current = tri_waves()
    current[(time > 47.5e-9) & (time < 47.6e-9)] = np.nan
    with pytest.raises(BenchError):
        blocks.pump_stop(time, divided, tri, current, 1.2)
    time, divided, tri, current = tri_waves()
    with pytest.raises(BenchError):
        blocks.pump_stop(time, divided, tri, current[:-10], 1.2)


def test_pump_stop_fails_without_tri_or_current():
    time, divided, tri, current = tri_waves()
    with pytest.raises(BenchError):
        blocks.pump_stop(time, divided, np.zeros_like(time), current, 1.2)
    with pytest.raises(BenchError):
        blocks.pump_stop(time, divided, tri, -current, 1.2)
    with pytest.raises(BenchError):
        blocks.pump_stop(time, np.zeros_like(time), tri, current, 1.2)


# preset follower

def follower(vctrl, resistance, source=1.1e-3, sink=85e-6):
    current = (1.5 - vctrl) / resistance
    return np.where(current > 0, source * np.tanh(current / source), sink * np.tanh(current / sink))


def test_preset_figures_of_a_known_follower():
    vctrl = np.arange(0, 2.5001, 0.001)
    figures = blocks.preset_figures(vctrl, follower(vctrl, 130.0), 1.5, span=0.001)
    assert figures["resistance_ohm"] == pytest.approx(130.0, rel=3e-3)
    assert figures["source_a"] == pytest.approx(1.1e-3, rel=3e-3)
    assert figures["sink_a"] == pytest.approx(85e-6, rel=3e-3)
    figures = blocks.preset_figures(vctrl, follower(vctrl, 65.0, 85e-6, 1.1e-3), 1.5, span=0.001)
    assert figures["resistance_ohm"] == pytest.approx(65.0, rel=1e-2)
    assert figures["source_a"] == pytest.approx(85e-6, rel=3e-3)
    assert figures["sink_a"] == pytest.approx(1.1e-3, rel=3e-3)


def test_preset_figures_fail_on_a_wrong_sign_or_garbled_curve():
    vctrl = np.arange(0, 2.5001, 0.025)
    current = (1.5 - vctrl) / 130.0
    with pytest.raises(BenchError):
        blocks.preset_figures(vctrl, -current, 1.5)
    with pytest.raises(BenchError):
        blocks.preset_figures(vctrl[::-1], current, 1.5)
    current[3] = np.nan
    with pytest.raises(BenchError):
        blocks.preset_figures(vctrl, current, 1.5)
    with pytest.raises(BenchError):
        blocks.preset_figures(vctrl[:40], current[:40], 1.5)


# divider and logic delays

def test_chain_latency_traces_each_stage():
    tap = np.arange(0, 12e-9, 1 / 6e9)
    half = tap[::2] + 40e-12
    pre = half[::3] + 90e-12
    cmos = pre + 250e-12
    divided = cmos[::4][1:] + 200e-12
    latency = blocks.chain_latency(divided, [tap, half, pre, cmos])
    assert latency == pytest.approx(np.full(divided.size, 0.58e-9), abs=1e-15)
    # the converter stage twice as slow
    latency = blocks.chain_latency(divided + 250e-12, [tap, half, pre, cmos + 250e-12])
    assert latency == pytest.approx(np.full(divided.size, 0.83e-9), abs=1e-15)


def test_chain_latency_fails_without_edges():
    with pytest.raises(BenchError):
        blocks.chain_latency([], [[0.0]])
    with pytest.raises(BenchError):
        blocks.chain_latency([1e-9], [[2e-9]])


def test_clock_to_output_takes_the_slower_edge_in_either_order():
    time = np.arange(0, 34e-9, 1e-12)
    clock_edges = 1e-9 + np.arange(4) * 8e-9
    clock = pulses(time, [(edge, edge + 4e-9) for edge in clock_edges], 1.2)
    for rise, fall in ((0.21e-9, 0.18e-9), (0.18e-9, 0.21e-9)):
        output = pulses(time, [(clock_edges[1] + rise, clock_edges[2] + fall), (clock_edges[3] + rise, 40e-9)], 1.2)
        assert blocks.clock_to_output(time, clock, output, 0.6) == pytest.approx(0.21e-9, abs=2e-12)


def test_clock_to_output_fails_without_output_edges():
    time = np.arange(0, 34e-9, 1e-12)
    clock = pulses(time, [(1e-9 + k * 8e-9, 5e-9 + k * 8e-9) for k in range(4)], 1.2)
    with pytest.raises(BenchError):
        blocks.clock_to_output(time, clock, np.zeros_like(time), 0.6)
    with pytest.raises(BenchError):
        blocks.clock_to_output(time, np.zeros_like(time), clock, 0.6)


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


def test_settable_ratio_is_even_and_inside_20_to_28():
    assert blocks.settable_ratio(3.01e9) == 24
    # 21 x 125 MHz lies nearer, but only even N can be set
    assert blocks.settable_ratio(2.64e9) == 22
    assert blocks.settable_ratio(2.61e9) == 20
    # 16 and 32 lie nearer, but N stays within 20 to 28
    assert blocks.settable_ratio(2.0e9) == 20
    assert blocks.settable_ratio(4.1e9) == 28
    for garbled in (float("nan"), 0.0, -3e9):
        with pytest.raises(BenchError):
            blocks.settable_ratio(garbled)


def jitter_bands(low, high):
    return {"2": {"c": [0.1, 0.5, 0.9], "f_hz": [low, 2.9e9, 2.4e9]},
            "5": {"c": [0.1, 0.5, 0.9], "f_hz": [high, 3.6e9, 3.2e9]}}


def test_jitter_band_of_a_known_curve():
    bands = jitter_bands(3.3e9, 4.2e9)
    # band 2 at 2.4 GHz lies 100 MHz from N = 20, band 5 at 3.2 GHz 50 MHz from 26
    assert blocks.jitter_band(bands, 0.9) == (5, 26, pytest.approx(3.2e9))
    # halfway along the curves: band 2 at 3.1 GHz, band 5 at 3.9 GHz
    assert blocks.jitter_band(bands, 0.3) == (2, 24, pytest.approx(3.1e9))
    # 100 MHz from N = 24 and from 28: the lower band
    assert blocks.jitter_band(bands, 0.5) == (2, 24, pytest.approx(2.9e9))


def test_jitter_band_takes_the_nearer_in_both_orders():
    # band 2 20 MHz from N = 26 against band 5 200 MHz from 28, then band 2 50 MHz from 26
    # against band 5 10 MHz from 28
    for bands, expected in ((jitter_bands(3.27e9, 3.7e9), (2, 26)), (jitter_bands(3.3e9, 3.51e9), (5, 28))):
        assert blocks.jitter_band(bands, 0.1)[:2] == expected
        assert blocks.jitter_band(dict(reversed(list(bands.items()))), 0.1)[:2] == expected


def test_jitter_band_extends_the_end_segments_a_little():
    bands = jitter_bands(3.3e9, 4.2e9)
    # band 2's end segments fall 1 GHz and 1.25 GHz per unit of C
    assert blocks.jitter_band({"2": bands["2"]}, 0.08) == (2, 26, pytest.approx(3.32e9))
    assert blocks.jitter_band({"2": bands["2"]}, 0.92) == (2, 20, pytest.approx(2.375e9))


def test_jitter_band_fails_without_a_curve_at_the_target():
    bands = jitter_bands(3.3e9, 4.2e9)
    for target in (0.06, 0.94):
        with pytest.raises(BenchError):
            blocks.jitter_band(bands, target)
    with pytest.raises(BenchError):
        blocks.jitter_band({"2": {"c": [0.1, 0.5]}}, 0.5)
    with pytest.raises(BenchError):
        blocks.jitter_band({"2": {"c": [0.1, 0.5], "f_hz": [3e9, float("nan")]}}, 0.3)


def converter_runs(offset):
    """A band whose runs give C = 0.5 - 2 (vctrl - 1.4) + offset and f = 3 GHz + 3 GHz/V (vctrl - 1.4)."""
    calls = []

    def run(band, vctrl, name):
        calls.append(name)
        return vctrl, 3e9 + 3e9 * (vctrl - 1.4), 0.5 - 2 * (vctrl - 1.4) + offset

    return run, calls


def test_jitter_point_of_a_known_band():
    run, calls = converter_runs(0.005)
    point = blocks.jitter_point(run, 3, 24, 0.5, np.array([1.2, 1.4, 1.6]), np.array([0.9, 0.5, 0.1]))
    assert point["c"] == pytest.approx(0.505)
    assert point["vctrl_v"] == pytest.approx(1.4)
    assert point["f_ring_hz"] == pytest.approx(3e9)
    assert point["kv_rad_per_vs"] == pytest.approx(2 * np.pi * 3e9)
    assert point["offset"] == pytest.approx(0.0)
    assert point["runs"] == 2 and len(calls) == 2


def test_jitter_point_centres_again_on_the_converter_slope():
    # the converter's curve puts C 0.03 off, so the second pair lies 15 mV higher and on the target
    run, calls = converter_runs(0.03)
    point = blocks.jitter_point(run, 3, 24, 0.5, np.array([1.2, 1.4, 1.6]), np.array([0.9, 0.5, 0.1]))
    assert point["c"] == pytest.approx(0.5)
    assert point["vctrl_v"] == pytest.approx(1.415)
    assert point["offset"] == pytest.approx(0.045 / 3)
    assert point["runs"] == 4 and calls[-1] == "jitter_c05_b3_1_high"


def test_jitter_point_fails_when_c_stays_off():
    # each pair's C lies 0.05 further off than the last, so every new centre misses by 0.05
    calls = []

    def run(band, vctrl, name):
        calls.append(name)
        return vctrl, 3e9 + 3e9 * (vctrl - 1.4), 0.5 - 2 * (vctrl - 1.4) + 0.05 * ((len(calls) + 1) // 2)

    with pytest.raises(BenchError, match="still more than"):
        blocks.jitter_point(run, 3, 24, 0.5, np.array([1.2, 1.4, 1.6]), np.array([0.9, 0.5, 0.1]))
    assert len(calls) == 2 * (blocks.JITTER_RECENTRES + 1)


def test_pair_centre_fails_on_garbled_runs():
    with pytest.raises(BenchError):
        blocks.pair_centre((1.4, 3e9, 0.5), (1.37, 3.1e9, 0.45))
    with pytest.raises(BenchError):
        blocks.pair_centre((1.4, 3e9, 0.5), (1.43, 2.9e9, 0.45))
    with pytest.raises(BenchError):
        blocks.pair_centre((1.4, float("nan"), 0.5), (1.43, 3.1e9, 0.45))
