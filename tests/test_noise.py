import math

import numpy as np
import pytest

from bogvco import noise
from bogvco.spice import BenchError

CARRIER = 3e9
GRID = np.geomspace(1e3, 1e8, 2001)


def sine_isf(amplitude, count=64):
    phases = np.arange(count) / count
    return phases, amplitude * np.sin(2 * math.pi * phases)


def closed_form_jitter(amplitude, white, band=noise.BAND, carrier=CARRIER):
    """A sine sensitivity of amplitude A against white current noise S: dphi/dt has the PSD
    A^2 S / 2, the phase S_phi = A^2 S / (2 (2 pi f)^2), integrated over the band."""
    variance = amplitude ** 2 * white / 2 / (2 * math.pi) ** 2 * (1 / band[0] - 1 / band[1])
    return math.sqrt(variance) / (2 * math.pi * carrier)


def vco_jitter(amplitude, white, count=64):
    _, isf = sine_isf(amplitude, count)
    rate = noise.cyclostationary(isf, np.full(count, white), np.zeros((count, GRID.size)), np.ones(count))
    return noise.jitter(GRID, rate / (2 * math.pi * GRID) ** 2, CARRIER)


def test_sine_isf_and_white_source_integrate_to_the_closed_form():
    amplitude, white = 2e13, 1e-22
    assert vco_jitter(amplitude, white) == pytest.approx(closed_form_jitter(amplitude, white), rel=2e-3)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_factor_of_two_in_the_sensitivity_or_the_source_shows(scale):
    amplitude, white = 2e13, 1e-22
    nominal = closed_form_jitter(amplitude, white)
    assert vco_jitter(amplitude * scale, white) / nominal == pytest.approx(scale, rel=5e-3)
    assert vco_jitter(amplitude, white * scale) / nominal == pytest.approx(math.sqrt(scale), rel=5e-3)


def test_slow_noise_sees_only_the_signed_mean_of_the_sensitivity():
    count = 32
    phases = np.arange(count) / count
    flicker = np.ones((count, 3))
    odd = np.sin(2 * math.pi * phases)
    # an odd sensitivity against a source of one sign averages out, against the steering's sign it
    # gives the mean of |sin|, 2/pi
    rate = noise.cyclostationary(odd, np.zeros(count), flicker, np.ones(count))
    assert np.max(rate) == pytest.approx(0.0, abs=1e-20)
    steered = noise.cyclostationary(odd, np.zeros(count), flicker, np.sign(odd + 1e-12))
    assert steered == pytest.approx(np.full(3, (2 / math.pi) ** 2), rel=0.01)
    offset = noise.cyclostationary(odd + 0.5, np.zeros(count), flicker, np.ones(count))
    assert offset == pytest.approx(np.full(3, 0.25), rel=1e-6)


def test_cyclostationary_rejects_unequal_points():
    with pytest.raises(BenchError):
        noise.cyclostationary(np.ones(4), np.ones(3), np.ones((4, 2)), np.ones(4))


def loop_figures(bandwidth):
    """Pump gain, filter and Kv whose loop crosses unity near bandwidth: far above the zero and
    below the pole, L is Kd R Kv / (N s)."""
    loop_filter = {"r_ohm": 4e3, "c1_f": 1e-7, "c2_f": 1e-15}
    kv = 2 * math.pi * 2.7e9
    ratio = 24
    charge_gain = bandwidth * 4 * math.pi ** 2 * ratio / (loop_filter["r_ohm"] * kv)
    return charge_gain, loop_filter, kv, ratio


@pytest.mark.parametrize("bandwidth", [1.5e6, 3e6])
def test_loop_transfer_with_a_known_bandwidth(bandwidth):
    charge_gain, loop_filter, kv, ratio = loop_figures(bandwidth)
    frequency = np.array([bandwidth / 100, bandwidth, bandwidth * 100])
    loop, impedance = noise.loop_response(frequency, charge_gain, loop_filter, kv, ratio, reference=1e15)
    assert abs(loop[1]) == pytest.approx(1.0, rel=0.01)
    assert abs(loop[0]) == pytest.approx(100.0, rel=0.02)
    assert abs(impedance[1]) == pytest.approx(4e3, rel=0.01)
    vco = noise.output_psd("vco", frequency, np.ones(3), loop, impedance, kv, ratio)
    assert vco[0] == pytest.approx(1e-4, rel=0.05)
    assert vco[2] == pytest.approx(1.0, rel=0.02)
    reference = noise.output_psd("reference", frequency, np.ones(3), loop, impedance, kv, ratio)
    assert reference[0] == pytest.approx(ratio ** 2, rel=0.02)
    assert reference[2] == pytest.approx(ratio ** 2 * 1e-4, rel=0.05)


def test_control_noise_through_the_loop():
    charge_gain, loop_filter, kv, ratio = loop_figures(3e6)
    frequency = np.array([3e8])
    loop, impedance = noise.loop_response(frequency, charge_gain, loop_filter, kv, ratio, reference=1e15)
    control = noise.output_psd("control", frequency, np.ones(1), loop, impedance, kv, ratio)
    assert control[0] == pytest.approx((kv / (2 * math.pi * 3e8)) ** 2, rel=0.02)
    line = noise.output_psd("line", frequency, np.ones(1), loop, impedance, kv, ratio, slope=2e9)
    assert line[0] == pytest.approx((2e9 / 3e8) ** 2, rel=0.02)
    with pytest.raises(BenchError):
        noise.output_psd("nokind", frequency, np.ones(1), loop, impedance, kv, ratio)


def test_worst_picks_the_largest_in_both_orders():
    assert noise.worst({0.1: 4.0, 0.5: 3.0, 0.9: 5.0}) == (0.9, 5.0)
    assert noise.worst({0.9: 5.0, 0.5: 3.0, 0.1: 4.0}) == (0.9, 5.0)
    assert noise.worst({0.1: 5.0, 0.5: 3.0, 0.9: 4.0}) == (0.1, 5.0)
    assert noise.worst({0.9: 4.0, 0.5: 3.0, 0.1: 5.0}) == (0.1, 5.0)
    with pytest.raises(BenchError):
        noise.worst({})


def jitter_figures():
    points = [{"target": 0.1, "band": 2, "n": 26, "c": 0.104, "vctrl_v": 1.62, "f_ring_hz": 3.2e9,
               "kv_rad_per_vs": 2e10, "offset": -0.0154},
              {"target": 0.5, "band": 4, "n": 24, "c": 0.497, "vctrl_v": 1.47, "f_ring_hz": 3.03e9,
               "kv_rad_per_vs": 2.1e10, "offset": 0.01},
              {"target": 0.9, "band": 5, "n": 22, "c": 0.91, "vctrl_v": 1.31, "f_ring_hz": 2.7e9,
               "kv_rad_per_vs": 1.4e10, "offset": -0.0182}]
    return {"oscillator": {"jitter": points}}


def test_jitter_points_read_in_order():
    points = noise.jitter_points(jitter_figures())
    assert [point["n"] for point in points] == [26, 24, 22]
    assert points[2]["f_ring_hz"] == 2.7e9


@pytest.mark.parametrize("garble", ["missing", "no_frequency", "text", "order", "odd_n", "negative_kv", "nan"])
def test_garbled_jitter_points_fail(garble):
    figures = jitter_figures()
    points = figures["oscillator"]["jitter"]
    if garble == "missing":
        del figures["oscillator"]["jitter"]
    elif garble == "no_frequency":
        del points[1]["f_ring_hz"]
    elif garble == "text":
        points[0]["c"] = "0.1o4"
    elif garble == "order":
        points.reverse()
    elif garble == "odd_n":
        points[1]["n"] = 23
    elif garble == "negative_kv":
        points[2]["kv_rad_per_vs"] = -1.4e10
    else:
        points[0]["vctrl_v"] = float("nan")
    with pytest.raises(BenchError):
        noise.jitter_points(figures)


def test_output_scale_of_a_known_offset():
    # a ring at 3.2 GHz taken to N = 26, 3.25 GHz
    assert noise.output_scale(26, 3.2e9) == pytest.approx(3.25 / 3.2)
    assert noise.output_scale(22, 2.8e9) == pytest.approx(2.75 / 2.8)
    for ratio, frequency in ((25, 3.125e9), (24, 2.5e9), (24, float("nan")), (24, 0.0)):
        with pytest.raises(BenchError):
            noise.output_scale(ratio, frequency)


def test_scaled_kv_gives_the_rings_own_loop_gain():
    # Kv scaled by N fref / f_ring at N gives the loop of the ring's own Kv at N' = f_ring / fref
    charge_gain, loop_filter, kv, _ = loop_figures(3e6)
    frequency = np.geomspace(1e4, 1e8, 5)
    factor = noise.output_scale(26, 3.2e9)
    scaled, _ = noise.loop_response(frequency, charge_gain, loop_filter, kv * factor, 26)
    own, _ = noise.loop_response(frequency, charge_gain, loop_filter, kv, 3.2e9 / noise.REFERENCE)
    unscaled, _ = noise.loop_response(frequency, charge_gain, loop_filter, kv, 26)
    assert scaled == pytest.approx(own, rel=1e-9)
    assert np.abs(unscaled / own) == pytest.approx(np.full(5, 3.2 / 3.25), rel=1e-9)


def test_lock_points_nearest_each_target_in_both_orders():
    points = [(2, 24, 0.12, 1.7, 1.0), (4, 24, 0.47, 1.5, 1.0), (6, 28, 0.78, 1.3, 1.0)]
    for order in (points, points[::-1]):
        chosen = noise.choose_points(order)
        assert [point[2] for point in chosen] == [0.12, 0.47, 0.78]
    with pytest.raises(BenchError):
        noise.choose_points([])


def test_phase_steps_recover_each_step_with_its_sign():
    period = 333e-12
    kicks = np.array([5.2, 9.4, 13.7]) * period
    steps = np.array([0.4e-12, -0.7e-12, 0.2e-12])
    edges = np.arange(20) * period + 0.1e-12
    for kick, step in zip(kicks, steps):
        edges[edges > kick + 0.5 * period] += step
    found = noise.phase_steps(edges, kicks, period, end=19.5 * period)
    assert found == pytest.approx(steps, abs=1e-15)


def test_phase_steps_fail_without_crossings():
    period = 333e-12
    with pytest.raises(BenchError):
        noise.phase_steps(np.arange(3) * period, np.array([1.2 * period]), period, end=3 * period)
    with pytest.raises(BenchError):
        noise.phase_steps(np.arange(20) * period, np.array([5.2, 5.6]) * period, period, end=19 * period)


def test_kick_phases_and_schedule():
    period = 400e-12
    schedule = noise.kick_schedule(period, kicks=4)
    assert [kind for _, kind in schedule] == ["inverter", "combiner"] * 4
    assert schedule[2][0] - schedule[0][0] == pytest.approx((2 * noise.SPACING + 0.25) * period)
    edges = np.arange(40) * period + 50e-12
    kicks = np.array([moment for moment, _ in schedule])
    phases = noise.kick_phases(edges, kicks - noise.KICK_WIDTH / 2, period)
    assert phases == pytest.approx(((kicks - 50e-12) / period) % 1.0)
    text = noise.kick_sources(schedule, charge=1e-15, width=4e-12)
    assert text.startswith("ikick_inverter b_n b_p pwl(0 0 ")
    assert "0.0005" in text


def test_periodic_interpolation_wraps():
    values = noise.periodic([0.1, 0.6], [1.0, 2.0], np.array([0.1, 0.35, 0.85, 0.0]))
    assert values == pytest.approx([1.0, 1.5, 1.5, 1.2])


def plot_of(devices, total=None, frequency=(1e4, 1e5, 1e6)):
    plot = {"frequency": np.array(frequency)}
    spectra = {}
    for name, value in devices.items():
        spectra[f"onoise_{name}"] = np.full(len(frequency), value)
        spectra[f"onoise_{name}_flicker"] = np.full(len(frequency), value / 2)
    if total is None:
        total = math.sqrt(sum(value ** 2 for value in devices.values()))
    plot["onoise_spectrum"] = np.full(len(frequency), total)
    plot.update(spectra)
    return plot


def test_device_spectra_sum_and_group():
    plot = plot_of({"q.xdut.xq1.qnpn13g2": 3e-12, "n.xconv.xm6.nsg13_hv_pmos": 4e-12, "n.xbias.xmf.nsg13_hv_pmos": 1e-12})
    frequency, spectra = noise.device_spectra(plot)
    assert sorted(spectra) == ["n.xbias.xmf.nsg13_hv_pmos", "n.xconv.xm6.nsg13_hv_pmos", "q.xdut.xq1.qnpn13g2"]
    assert spectra["q.xdut.xq1.qnpn13g2"][0] == pytest.approx(9e-24)
    grouped = noise.group(spectra, [("xdut.", "combiner"), ("xconv.", "converter"), ("xbias.", "none")])
    assert sorted(grouped) == ["combiner", "converter"]
    assert grouped["converter"][1] == pytest.approx(16e-24)
    with pytest.raises(BenchError):
        noise.group(spectra, [("xdut.", "combiner")])


def test_instance_paths_of_kit_devices_and_extraction_ties():
    assert noise.instance("q.xdut.xq1.qnpn13g2") == "xdut.xq1"
    assert noise.instance("r.xdut.rfloat3") == "xdut.rfloat3"
    assert noise.instance("r.xdut.xr1.rppd") == "xdut.xr1"
    grouped = noise.group({"r.xdut.rfloat0": np.ones(2), "q.xdut.xq1.qnpn13g2": np.ones(2)}, [("xdut.", "ring")])
    assert grouped["ring"][0] == pytest.approx(2.0)
    with pytest.raises(BenchError):
        noise.instance("q.xq1")


@pytest.mark.parametrize("garble", ["total", "missing", "nan", "short", "empty"])
def test_garbled_noise_output_fails(garble):
    plot = plot_of({"q.xdut.xq1.qnpn13g2": 3e-12, "q.xdut.xq2.qnpn13g2": 4e-12})
    if garble == "total":
        plot["onoise_spectrum"] = plot["onoise_spectrum"] * 2
    if garble == "missing":
        del plot["onoise_spectrum"]
    if garble == "nan":
        plot["onoise_q.xdut.xq1.qnpn13g2"][1] = float("nan")
    if garble == "short":
        plot["onoise_q.xdut.xq2.qnpn13g2"] = plot["onoise_q.xdut.xq2.qnpn13g2"][:2]
    if garble == "empty":
        plot = {"frequency": plot["frequency"], "onoise_spectrum": plot["onoise_spectrum"]}
    with pytest.raises(BenchError):
        noise.device_spectra(plot)


def test_white_floor_at_the_harmonic():
    frequency = np.array([1e4, 1e6, 1e9, 3e9, 6e9])
    values = np.array([10.0, 2.0, 1.0, 1.0, 0.25])
    floor, excess = noise.split_white(frequency, values, 3e9)
    assert floor == pytest.approx(1.0)
    assert excess == pytest.approx([9.0, 1.0, 0.0, 0.0, 0.0])
    floor, _ = noise.split_white(frequency, values, 6e9)
    assert floor == pytest.approx(0.25)


def test_jitter_needs_the_band():
    with pytest.raises(BenchError):
        noise.jitter(np.geomspace(1e5, 1e8, 10), np.ones(10), CARRIER)
    with pytest.raises(BenchError):
        noise.jitter(GRID, -np.ones(GRID.size), CARRIER)


def test_ripple_fundamental_of_a_pulse():
    reference = 125e6
    period = 1 / reference
    time = np.linspace(0, 2 * period, 20001)
    width = 0.5e-9
    current = np.where((time % period) < width, 50e-6, 0.0)
    charge, amplitude = noise.fundamental(time, current, (0.2 * period, 1.2 * period))
    assert charge == pytest.approx(50e-6 * width, rel=1e-3)
    assert amplitude == pytest.approx(2 * 50e-6 / math.pi * math.sin(math.pi * width / period), rel=2e-3)
    with pytest.raises(BenchError):
        noise.fundamental(time, current, (period, 3 * period))


def test_spur_of_a_known_modulation():
    # 1 uA at the reference into 100 ohm on 1 GHz/V: 100 kHz of deviation, beta = 8e-4
    kv = 2 * math.pi * 1e9
    assert noise.spur_dbc(1e-6, 100.0, kv) == pytest.approx(20 * math.log10(4e-4), abs=1e-6)
    assert noise.spur_dbc(2e-6, 100.0, kv) - noise.spur_dbc(1e-6, 100.0, kv) == pytest.approx(6.02, abs=0.01)
    with pytest.raises(BenchError):
        noise.spur_dbc(0.0, 100.0, kv)


def test_band_levels():
    bits, gates = noise.band_levels(5, 2.5)
    assert bits == {"bit0": 1, "bit1": 0, "bit2": 1}
    assert gates == {"hb0": 0.0, "hb1": 2.5, "hb2": 0.0}


EDGE_FREQUENCY = np.geomspace(1e3, 1e11, 17)


def test_edge_timing_of_a_known_slope_and_noise():
    # 1e-22 A^2/Hz into 10 fF for 0.6 V / 1e10 V/s = 60 ps: 3e-5 V^2, 0.548 ps at 1e10 V/s
    psd = np.full(EDGE_FREQUENCY.size, 1e-22)
    variance, slow = noise.edge_timing(EDGE_FREQUENCY, psd, 0.0, 1e-14, 1e10, 0.6)
    assert math.sqrt(variance) == pytest.approx(0.5477e-12, rel=1e-3)
    assert np.max(slow) == pytest.approx(0.0, abs=1e-40)
    falling, _ = noise.edge_timing(EDGE_FREQUENCY, psd, 0.0, 1e-14, -1e10, 0.6)
    assert falling == pytest.approx(variance)


def test_edge_timing_shows_a_factor_of_two():
    psd = np.full(EDGE_FREQUENCY.size, 1e-22)
    nominal, _ = noise.edge_timing(EDGE_FREQUENCY, psd, 0.0, 1e-14, 1e10, 0.6)
    steeper, _ = noise.edge_timing(EDGE_FREQUENCY, psd, 0.0, 1e-14, 2e10, 0.6)
    louder, _ = noise.edge_timing(EDGE_FREQUENCY, 2 * psd, 0.0, 1e-14, 1e10, 0.6)
    larger, _ = noise.edge_timing(EDGE_FREQUENCY, psd, 0.0, 2e-14, 1e10, 0.6)
    assert steeper / nominal == pytest.approx(1 / 8, rel=1e-6)
    assert louder / nominal == pytest.approx(2, rel=1e-6)
    assert larger / nominal == pytest.approx(1 / 4, rel=1e-6)


def test_edge_timing_of_a_resistive_node_is_its_kt_over_c():
    # 50 ohm into 3 fF settles in 0.15 ps, so over an edge of 50 ps the node holds kT/C
    kt = 1.380649e-23 * 300
    psd = np.full(EDGE_FREQUENCY.size, 4 * kt / 50)
    variance, _ = noise.edge_timing(EDGE_FREQUENCY, psd, 1 / 50, 3e-15, 1.2e10, 0.6)
    assert variance * 1.2e10 ** 2 == pytest.approx(kt / 3e-15, rel=1e-6)
    # a latch's negative conductance makes the noise grow over the edge
    grown, _ = noise.edge_timing(EDGE_FREQUENCY, psd, -1e-4, 3e-15, 1.2e10, 0.6)
    still, _ = noise.edge_timing(EDGE_FREQUENCY, psd, 0.0, 3e-15, 1.2e10, 0.6)
    assert grown > still


def test_edge_timing_slow_part():
    # flicker excess over the floor at 1 GHz; a constant current i over the edge
    # moves the node by i T / C
    psd = 1e-22 + 1e-18 / EDGE_FREQUENCY
    variance, slow = noise.edge_timing(EDGE_FREQUENCY, psd, 0.0, 1e-14, 1e10, 0.6)
    assert variance == pytest.approx(1e-22 * 0.6 / 1e10 / (2 * 1e-28) / 1e20 * (1 + 1e-18 / 1e9 / 1e-22), rel=1e-6)
    expected = (1e-18 / EDGE_FREQUENCY[0] + 1e-22 - (1e-22 + 1e-27)) * (60e-12 / 1e-14) ** 2 / 1e20
    assert slow[0] == pytest.approx(expected, rel=1e-6)


def test_edge_timing_rejects_a_flat_node():
    with pytest.raises(BenchError):
        noise.edge_timing(EDGE_FREQUENCY, np.ones(EDGE_FREQUENCY.size), 0.0, 1e-14, 0.0, 0.6)
    with pytest.raises(BenchError):
        noise.edge_timing(EDGE_FREQUENCY, np.ones(EDGE_FREQUENCY.size), 0.0, -1e-14, 1e10, 0.6)


def test_sampled_edges_fold_their_whole_variance_below_half_the_reference():
    frequency = np.linspace(0, 62.5e6, 1001)
    psd = noise.sampled(1e-24, np.zeros(frequency.size))
    assert np.trapezoid(psd, frequency) == pytest.approx(1e-24, rel=1e-9)
    assert noise.sampled(2e-24, np.zeros(3))[0] / psd[0] == pytest.approx(2)


def edge_plot():
    """Three nodes: an input ramp up at 1 ns, a node falling 20 ps after its crossing, and a pair crossing
    50 ps after that, each at a known slope, with the input repeating at 4 ns."""
    time = np.linspace(0, 6e-9, 60001)

    def ramp(start, rise, low, high):
        values = np.clip((time - start) / rise, 0, 1)
        return low + (high - low) * values

    source = ramp(1e-9, 100e-12, 0, 1.2) - ramp(2.5e-9, 100e-12, 0, 1.2) + ramp(4e-9, 100e-12, 0, 1.2)
    inverted = 1.2 - (ramp(1.04e-9, 60e-12, 0, 1.2) - ramp(2.54e-9, 60e-12, 0, 1.2) + ramp(4.04e-9, 60e-12, 0, 1.2))
    plus = ramp(1.1e-9, 40e-12, 2.0, 2.3)
    minus = 4.3 - plus
    return {"time": time, "v(in)": source, "v(mid)": inverted, "v(out_p)": plus, "v(out_n)": minus}


EDGE_PATH = (("in", "reference", ("in",)), ("mid", "detector", ("mid",)), ("out", "detector", ("out_p", "out_n")))


def test_edge_points_forward_and_backward():
    plot = edge_plot()
    forward = noise.edge_points(plot, EDGE_PATH, 0.5e-9)
    assert [point["time_s"] for point in forward] == pytest.approx([1.05e-9, 1.07e-9, 1.12e-9], abs=1e-13)
    assert forward[0]["slope_v_per_s"] == pytest.approx(1.2e10, rel=1e-3)
    assert forward[1]["slope_v_per_s"] == pytest.approx(-2e10, rel=1e-3)
    assert forward[2]["slope_v_per_s"] == pytest.approx(1.5e10, rel=1e-3)
    assert forward[2]["half_swing_v"] == pytest.approx(0.3)
    backward = noise.edge_points(plot, EDGE_PATH, 1.2e-9, forward=False)
    assert [point["time_s"] for point in backward] == pytest.approx([1.05e-9, 1.07e-9, 1.12e-9], abs=1e-13)
    # the next edge of the input, not the first, from an anchor after the first
    later = noise.edge_points(plot, EDGE_PATH[:2], 2.0e-9)
    assert later[0]["time_s"] == pytest.approx(2.55e-9, abs=1e-13)
    assert later[1]["time_s"] == pytest.approx(2.57e-9, abs=1e-13)
    assert later[1]["slope_v_per_s"] == pytest.approx(2e10, rel=1e-3)


def test_edge_points_fail_without_a_crossing_or_a_vector():
    plot = edge_plot()
    with pytest.raises(BenchError):
        noise.edge_points(plot, EDGE_PATH, 4.5e-9)
    del plot["v(out_n)"]
    with pytest.raises(BenchError):
        noise.edge_points(plot, EDGE_PATH, 0.5e-9)


def test_hold_values_and_control_lines():
    plot = edge_plot()
    values = noise.hold_values(plot, 1.05e-9, EDGE_PATH, (("source", "in"),))
    assert values["vh_in"] == pytest.approx(0.6, rel=1e-3)
    assert values["vh_out_p"] == pytest.approx(2.0)
    assert values["vh_source"] == pytest.approx(values["vh_in"])
    points = noise.edge_points(plot, EDGE_PATH, 0.5e-9)
    lines = noise.edge_control("deck", points, plot, EDGE_PATH, ())
    assert "noise v(s_out) vh_out_p " + noise.EDGE_SWEEP in lines
    assert "write deck_edge2.raw onoise_spectrum inoise_spectrum" in lines
    assert lines.count("alter @vh_out_p[acmag] = 1") == 1


def test_admittance_of_a_known_node():
    # 1 kohm and 10 fF, and 50 ohm and 3 fF
    frequency = np.geomspace(1e3, 1e11, 33)
    for conductance, capacitance in ((1e-3, 1e-14), (0.02, 3e-15)):
        gain = np.abs(conductance + 2j * math.pi * frequency * capacitance)
        found = noise.admittance(frequency, gain)
        assert found == pytest.approx((conductance, capacitance), rel=1e-6)
    doubled = noise.admittance(frequency, np.abs(1e-3 + 4j * math.pi * frequency * 1e-14))
    assert doubled[1] == pytest.approx(2e-14, rel=1e-6)


def test_admittance_fails_on_a_garbled_gain():
    frequency = np.geomspace(1e3, 1e11, 33)
    with pytest.raises(BenchError):
        noise.admittance(frequency, np.full(33, 1e-3))
    with pytest.raises(BenchError):
        noise.admittance(frequency[:5], np.full(33, 1e-3))
    gain = np.abs(1e-3 + 2j * math.pi * frequency * 1e-14)
    gain[3] = float("nan")
    with pytest.raises(BenchError):
        noise.admittance(frequency, gain)


def fake_runs(tmp_path, monkeypatch, failures, message="Error: The operating point could not be simulated successfully."):
    runs = noise.Runs.__new__(noise.Runs)
    runs.folder = tmp_path
    runs.cpu = {}
    monkeypatch.setattr(runs, "write_includes", lambda **parameters: (tmp_path / "corner.sp").write_text(".param a=1\n"))
    monkeypatch.setattr(noise, "DECKS", tmp_path)
    (tmp_path / "ring.sp").write_text("* bias points\n")
    calls = []

    def run(text, folder, name, cpu=None, **options):
        calls.append((tmp_path / "corner.sp").read_text())
        cpu[name] = 0.5
        if len(calls) <= failures:
            raise BenchError(f"ngspice run {name} failed ({message}); see {name}.log")
        return tmp_path / f"{name}.log"

    monkeypatch.setattr(noise.spice, "run", run)
    return runs, calls


def test_noise_run_retries_a_failed_operating_point(tmp_path, monkeypatch):
    runs, calls = fake_runs(tmp_path, monkeypatch, 2)
    runs.run("ring")
    assert len(calls) == 3
    assert ".options" not in calls[0]
    assert calls[1].endswith(f".options {noise.RETRIES[0]}\n")
    assert calls[2].endswith(f".options {noise.RETRIES[1]}\n")
    assert runs.cpu["ring"] == pytest.approx(1.5)


def test_noise_run_fails_when_every_retry_fails(tmp_path, monkeypatch):
    runs, calls = fake_runs(tmp_path, monkeypatch, len(noise.RETRIES) + 1)
    with pytest.raises(BenchError, match="operating point"):
        runs.run("ring")
    assert len(calls) == len(noise.RETRIES) + 1


def test_noise_run_does_not_retry_other_failures(tmp_path, monkeypatch):
    runs, calls = fake_runs(tmp_path, monkeypatch, 1, message="Error: timestep too small")
    with pytest.raises(BenchError, match="timestep"):
        runs.run("ring")
    assert len(calls) == 1
