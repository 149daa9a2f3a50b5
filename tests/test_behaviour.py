import json
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from bogvco import behaviour, measure, spice
from bogvco.spice import BenchError

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS = json.loads((ROOT / "tests" / "cases" / "blocks_tt.json").read_text())
LOCK_POINTS = json.loads((ROOT / "tests" / "cases" / "lock_points_tt.json").read_text())


def converter_points(coefficients, vmid, voltages):
    weights = behaviour.converter_weight(coefficients, voltages, vmid)
    return {"vctrl_v": list(voltages), "c": list(weights)}


# fits

def test_converter_fit_recovers_a_known_law():
    wanted = [0.2, 3.0, 0.5, 12.0, 0.0, 8.0]
    voltages = np.linspace(1.2, 1.75, 12)
    coefficients, error = behaviour.fit_converter(converter_points(wanted, 1.5, voltages), 1.5)
    assert coefficients == pytest.approx(wanted, rel=1e-6, abs=1e-6)
    assert error < 1e-9


def test_converter_fit_leaves_out_points_on_the_rails():
    wanted = [0.2, 3.0, 0.5, 12.0, 0.0, 8.0]
    voltages = np.linspace(1.2, 1.75, 12)
    points = converter_points(wanted, 1.5, voltages)
    points["vctrl_v"] = [0.9, 1.0] + points["vctrl_v"] + [2.2, 2.3]
    points["c"] = [1.0, 0.9999] + points["c"] + [0.0002, -0.0]
    coefficients, error = behaviour.fit_converter(points, 1.5)
    assert coefficients == pytest.approx(wanted, rel=1e-6, abs=1e-6)


def test_converter_fit_of_the_tt_figures_falls_with_vctrl():
    coefficients, error = behaviour.fit_converter(BLOCKS["converter"]["4"], BLOCKS["vmid_v"])
    assert error < 0.01
    weights = behaviour.converter_weight(coefficients, [1.3, 1.5, 1.7], BLOCKS["vmid_v"])
    assert weights[0] > weights[1] > weights[2]


def test_converter_fit_rejects_a_rising_law_and_bad_points():
    voltages = np.linspace(1.2, 1.75, 6)
    with pytest.raises(BenchError):
        behaviour.fit_converter(converter_points([0.0, -3.0, 0.0, 0.0], 1.5, voltages), 1.5)
    points = converter_points([0.0, 3.0, 0.0, 0.0], 1.5, voltages)
    points["c"][0] = float("nan")
    with pytest.raises(BenchError):
        behaviour.fit_converter(points, 1.5)
    railed = {"vctrl_v": [0.5, 1.0, 2.0, 2.5], "c": [1.0, 0.999, 0.001, -0.0]}
    with pytest.raises(BenchError):
        behaviour.fit_converter(railed, 1.5)
    points = converter_points([0.0, 3.0, 0.0, 0.0], 1.5, voltages)
    points["c"].pop()
    with pytest.raises(BenchError):
        behaviour.fit_converter(points, 1.5)
    blocks = json.loads(json.dumps(BLOCKS))
    del blocks["converter"]["3"]
    with pytest.raises(BenchError):
        behaviour.oscillator_parameters(blocks)


def test_converter_fit_per_band():
    blocks = json.loads(json.dumps(BLOCKS))
    fast = [0.0, 6.0, 0.0, 0.0]
    blocks["converter"]["2"] = converter_points(fast, BLOCKS["vmid_v"], np.linspace(1.3, 1.7, 9))
    parameters = behaviour.oscillator_parameters(blocks)
    assert [parameters[f"k2_{index}"] for index in range(4)] == pytest.approx(fast, abs=1e-6)
    assert parameters["k3_1"] != pytest.approx(6.0, abs=0.5)


def test_converter_slope_of_a_known_law():
    coefficients = [0.1, 3.0, 0.4, 2.0]
    vctrl = np.array([1.3, 1.5, 1.62])
    step = 1e-6
    wanted = (behaviour.converter_weight(coefficients, vctrl + step, 1.5)
              - behaviour.converter_weight(coefficients, vctrl - step, 1.5)) / (2 * step)
    assert behaviour.converter_slope(coefficients, vctrl, 1.5) == pytest.approx(wanted, rel=1e-6)


def test_deviation_fit_recovers_a_known_slope():
    weights = np.array([0.1, 0.3, 0.5, 0.7, 0.9])
    delay = 40e-12
    frequencies = measure.law(weights, delay) * (1 + 0.03 * (weights - 0.5))
    coefficients = behaviour.fit_deviation(weights, frequencies, delay)
    assert coefficients == pytest.approx([0.0, 0.03, 0.0, 0.0, 0.0, 0.0, 0.0], abs=1e-9)
    # twice the delay leaves the frequencies at twice the law
    doubled = behaviour.fit_deviation(weights, frequencies, 2 * delay)
    assert doubled[0] == pytest.approx(1.0, abs=1e-9)


def test_deviation_fit_meets_a_lock_point_slope():
    weights = np.array([0.1, 0.3, 0.5, 0.7, 0.9])
    delay = 40e-12
    frequencies = measure.law(weights, delay) * (1 + 0.03 * (weights - 0.5))
    lock_weight = 0.8
    lock_frequency = float(measure.law(lock_weight, delay) * (1 + 0.03 * 0.3))
    for factor in (0.8, 1.25):
        slope = factor * (-4e9)
        coefficients = behaviour.fit_deviation(weights, frequencies, delay, [(lock_weight, lock_frequency, slope)])
        deviation = np.polynomial.polynomial.Polynomial(coefficients)
        law = float(measure.law(lock_weight, delay))
        fitted = deviation.deriv()(lock_weight - 0.5) * law + (1 + deviation(lock_weight - 0.5)) * (-4 * delay * law ** 2)
        assert fitted == pytest.approx(slope, rel=0.02)
        assert (1 + deviation(lock_weight - 0.5)) * law == pytest.approx(lock_frequency, rel=0.01)
    with pytest.raises(BenchError):
        behaviour.fit_deviation(weights, frequencies, delay, [(lock_weight, lock_frequency, 4e9)])


def test_deviation_fit_needs_two_positive_points():
    with pytest.raises(BenchError):
        behaviour.fit_deviation([0.5], [3e9], 40e-12)
    with pytest.raises(BenchError):
        behaviour.fit_deviation([0.3, 0.5], [3e9, -1.0], 40e-12)


def test_model_passes_through_the_measured_points():
    parameters = behaviour.oscillator_parameters(BLOCKS)
    points = BLOCKS["oscillator"]["bands"]["4"]
    frequencies = behaviour.model_frequency(parameters, np.array(points["vctrl_v"]), 4)
    assert frequencies == pytest.approx(points["f_hz"], rel=0.03)
    slow = behaviour.model_frequency(parameters, 1.5, 0)
    fast = behaviour.model_frequency(parameters, 1.5, 7)
    assert fast / slow == pytest.approx(BLOCKS["oscillator"]["td_s"][0] / BLOCKS["oscillator"]["td_s"][7], rel=1e-3)


def test_verilog_a_ring_runs_at_its_equations(tmp_path):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    subprocess.run(["openvaf", str(ROOT / "model" / "oscillator.va"), "-o", str(tmp_path / "oscillator.osdi")],
                   check=True, capture_output=True)
    parameters = behaviour.oscillator_parameters(BLOCKS)
    deck = "\n".join([
        "ring check", ".param vdd=2.5 vddl=1.2 swing=0.3", behaviour.corner_text(BLOCKS, parameters),
        "vctrl vctrl 0 1.45", "vb0 b0 0 1.2", "vb1 b1 0 0", "vb2 b2 0 1.2",
        "nring vctrl b0 b1 b2 tap_p tap_n oscillator",
        ".control", "pre_osdi ./oscillator.osdi",
        f"tran {behaviour.STEP} 30n 0 {behaviour.STEP}", "write ring.raw v(tap_p) v(tap_n)", ".endc", ".end", ""])
    spice.run(deck, tmp_path, "ring")
    plot = spice.read_raw(tmp_path / "ring.raw")[0]
    tap = plot["v(tap_p)"] - plot["v(tap_n)"]
    assert np.max(tap) == pytest.approx(0.3, abs=0.01)
    frequency = measure.frequency(plot["time"], tap, 0.0, 2e-9)
    assert frequency == pytest.approx(behaviour.model_frequency(parameters, 1.45, 5), rel=1e-4)


# stimulus

def decode(events):
    """Bits on mosi at each rising sclk edge while csn is low."""
    bits = []
    sclk = 0
    for _, clock, select, data in sorted(events):
        if clock and not sclk and not select:
            bits.append(data)
        sclk = clock
    return bits


def test_spi_frame_sends_address_then_data_msb_first():
    events, last_rise = behaviour.spi_frame(1e-6, 0x02, 0xA5)
    bits = decode(events)
    assert bits == [0] + [0, 0, 0, 0, 0, 1, 0] + [1, 0, 1, 0, 0, 1, 0, 1]
    assert last_rise == pytest.approx(1e-6 + 31 * behaviour.SPI_HALF)
    assert 1 / (2 * behaviour.SPI_HALF) <= 15e6


def test_restart_frames_end_with_the_restart_bit():
    events, restart = behaviour.restart_frames(0.0, 4)
    bits = decode(events)
    assert len(bits) == 48
    assert bits[8:16] == [0, 0, 0, 0, 0, 1, 0, 0]
    assert bits[40:48] == [0, 0, 0, 1, 0, 0, 1, 1]
    assert restart == max(time for time, clock, _, _ in events if clock)


def test_restart_frames_write_the_pump_code_of_their_n():
    codes = []
    for swallow in (1, 2):
        bits = decode(behaviour.restart_frames(0.0, swallow)[0])
        codes.append(int("".join(str(bit) for bit in bits[24:32]), 2))
    assert codes == [3, 4]


def test_inputs_text_releases_reset_once():
    lines = behaviour.inputs_text(1e-6, []).splitlines()
    assert lines[0].split() == ["0.000000e+00", "0s", "0s", "1s", "0s"]
    assert lines[1].split() == ["1.000000e-06", "1s", "0s", "1s", "0s"]


def test_enable_cuts_each_outage():
    text = behaviour.enable_source([(1e-6, 3e-6)])
    values = [float(field) for field in text.split("pwl(")[1].rstrip(")\n").split()]
    times, levels = values[0::2], values[1::2]
    assert np.interp(2e-6, times, levels) == 0
    assert np.interp(0.5e-6, times, levels) == 1
    assert np.interp(3.5e-6, times, levels) == 1


# measurements

REFERENCE_EDGES = np.arange(0, 30) * 8e-9


def test_flag_latency_counts_periods_from_the_last_edge():
    edges = REFERENCE_EDGES[REFERENCE_EDGES < 101e-9]
    flags = np.array([96e-9 + 12 * 8e-9])
    assert behaviour.flag_periods(edges, 102e-9, flags) == pytest.approx(12.0)
    assert behaviour.flag_periods(edges, 102e-9, flags + 4e-9) == pytest.approx(12.5)


def test_flag_latency_fails_without_a_flag_or_with_edges_after_the_stop():
    edges = REFERENCE_EDGES[REFERENCE_EDGES < 101e-9]
    with pytest.raises(BenchError):
        behaviour.flag_periods(edges, 102e-9, np.array([]))
    with pytest.raises(BenchError):
        behaviour.flag_periods(edges, 102e-9, np.array([50e-9]))
    with pytest.raises(BenchError):
        behaviour.flag_periods(REFERENCE_EDGES, 102e-9, np.array([190e-9]))
    with pytest.raises(BenchError):
        behaviour.flag_periods(edges, -1e-9, np.array([190e-9]))


def test_output_edges_find_crossings_between_coarse_points():
    frequency = 2.995e9
    time = np.arange(0, 20e-9, 25e-12)
    value = np.tanh(np.sin(2 * np.pi * (frequency * time - 0.25)))
    edges = behaviour.output_edges(time, value)
    exact = (np.arange(edges.size) + 0.25) / frequency
    assert np.max(np.abs(edges - exact)) < 0.3e-12
    assert behaviour.output_edges(time, -np.ones_like(time)).size == 0
    with pytest.raises(BenchError):
        behaviour.output_edges(time, value[:-1])


def test_holdover_error_of_a_known_offset():
    target = 3e9
    edges = np.arange(0, 7000) / (target * 1.004)
    assert behaviour.holdover_error_pct(edges, 10e-9, 2e-6, target) == pytest.approx(0.4, abs=1e-3)
    assert behaviour.holdover_error_pct(edges, 10e-9, 2e-6, target / 2) == pytest.approx(100.8, abs=0.01)


def test_holdover_error_picks_the_largest_group_in_either_order():
    target = 3e9
    fast = np.arange(0, 3000) / (target * 1.006)
    slow = fast[-1] + np.arange(1, 3000) / (target * 0.998)
    edges = np.concatenate([fast, slow])
    assert behaviour.holdover_error_pct(edges, 0.0, 1.9e-6, target) == pytest.approx(0.6, abs=0.01)
    slow = np.arange(0, 3000) / (target * 0.994)
    fast = slow[-1] + np.arange(1, 3000) / (target * 1.002)
    edges = np.concatenate([slow, fast])
    assert behaviour.holdover_error_pct(edges, 0.0, 1.9e-6, target) == pytest.approx(0.6, abs=0.01)


def test_holdover_fails_on_missing_or_stopped_output():
    target = 3e9
    edges = np.arange(0, 7000) / target
    with pytest.raises(BenchError):
        behaviour.holdover_error_pct(np.array([]), 0.0, 2e-6, target)
    with pytest.raises(BenchError):
        behaviour.holdover_error_pct(edges[edges < 1e-6], 0.0, 2e-6, target)
    gap = edges[(edges < 0.5e-6) | (edges > 0.6e-6)]
    with pytest.raises(BenchError):
        behaviour.holdover_error_pct(gap, 0.0, 2e-6, target)


def flag(time, rises, falls=()):
    level = np.zeros_like(time)
    for rise in rises:
        level[time >= rise] = 1.0
    for fall in falls:
        level[time >= fall] = 0.0
    return level


def test_lock_time_from_a_known_rise():
    time = np.linspace(0, 10e-6, 10001)
    lock = flag(time, [4.2e-6])
    assert behaviour.lock_time(time, lock, 1e-6, 9e-6) == pytest.approx(3.2e-6, abs=2e-9)


def test_lock_time_waits_for_the_flag_to_clear():
    time = np.linspace(0, 10e-6, 10001)
    lock = flag(time, [1e-6, 6e-6], [])
    lock[(time >= 3e-6) & (time < 6e-6)] = 0.0
    assert behaviour.lock_time(time, lock, 2e-6, 9e-6) == pytest.approx(4e-6, abs=2e-9)


def test_lock_time_fails_without_lock_or_clear():
    time = np.linspace(0, 10e-6, 10001)
    with pytest.raises(BenchError):
        behaviour.lock_time(time, np.zeros_like(time), 1e-6, 9e-6)
    with pytest.raises(BenchError):
        behaviour.lock_time(time, np.ones_like(time), 1e-6, 9e-6)
    with pytest.raises(BenchError):
        behaviour.lock_time(time, flag(time, [9.5e-6]), 1e-6, 9e-6)
    with pytest.raises(BenchError):
        behaviour.lock_time(time, np.zeros(5), 1e-6, 9e-6)


def test_worst_in_either_order_and_of_nothing():
    assert behaviour.worst([1.5, 3.25]) == 3.25
    assert behaviour.worst([3.25, 1.5]) == 3.25
    with pytest.raises(BenchError):
        behaviour.worst([])
    with pytest.raises(BenchError):
        behaviour.worst([1.0, float("nan")])


# digital parts of the deck

PARTS = {"gate_delay": 5e-12, "pulse_path": 25e-12, "order_path": 15e-12, "divider_path": 26e-12,
         "release_path": 30e-12}


def run_part(tmp_path, part, parameters, sources, instance, outputs, stop):
    """A part of model/ on bridged sources, its outputs' crossings as {name: (rises, falls)}."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    values = dict(PARTS, **parameters)
    lines = [f"{part} check", f".include {ROOT / 'model' / part}.sp",
             ".param " + " ".join(f"{name}={value:.6g}" for name, value in values.items())]
    names = []
    for name, text in sources.items():
        lines.append(f"v{name} {name} 0 {text}")
        names.append(name)
    lines += [f"abridge [{' '.join(names)}] [{' '.join(name + '_d' for name in names)}] bridge",
              ".model bridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)",
              instance,
              f"alevel [{' '.join(outputs)}] [{' '.join(name + '_a' for name in outputs)}] level",
              ".model level dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)",
              ".control", f"tran 1p {stop}", f"write part.raw {' '.join(f'v({name}_a)' for name in outputs)}",
              ".endc", ".end", ""]
    spice.run("\n".join(lines), tmp_path, "part")
    plot = spice.read_raw(tmp_path / "part.raw")[0]
    return {name: (measure.crossings(plot["time"], plot[f"v({name}_a)"], 0.5),
                   measure.crossings(plot["time"], plot[f"v({name}_a)"], 0.5, rising=False)) for name in outputs}


DETECTOR = {"pulse_width": 0.55e-9, "hold_lag": 1.52e-9, "hold_rise": 1.8e-9, "wide_dn_lag": 0.72e-9,
            "wide_up_lag": 0.52e-9}


def sweep(lag_step, late):
    """Reference every 8 ns from 10 ns, the divided clock drifting by lag_step a cycle, ahead of it
    (late) or behind it."""
    period = 8e-9 - lag_step if late else 8e-9 + lag_step
    return {"ref": "pulse(0 1 10n 10p 10p 4n 8n)", "div": f"pulse(0 1 10n 10p 10p 4n {period:.6e})",
            "arm": "1", "clr": "pwl(0 1 1n 1 1.01n 0)"}


def first_lag(rises, edges, lag_step):
    cycle = int(np.searchsorted(edges, rises[0]) - 1)
    return cycle * lag_step


def test_detector_part_at_its_measured_bounds(tmp_path):
    outputs = ["up", "dn", "hold", "wide"]
    instance = "xdetector ref_d div_d arm_d clr_d up dn hold wide detector"
    step = 50e-12
    result = run_part(tmp_path, "detector", DETECTOR, sweep(step, True), instance, outputs, "300n")
    rises, falls = result["up"]
    assert falls[0] - rises[0] == pytest.approx(0.55e-9, abs=10e-12)
    divided = 10e-9 + np.arange(40) * (8e-9 - step)
    assert first_lag(result["wide"][0], divided, step) == pytest.approx(0.75e-9, abs=1e-13)
    assert first_lag(result["hold"][0], divided, step) == pytest.approx(1.55e-9, abs=1e-13)
    cycle = int(np.searchsorted(divided, result["hold"][0][0]) - 1)
    assert result["hold"][0][0] - divided[cycle] == pytest.approx(1.8e-9, abs=15e-12)

    swapped = dict(DETECTOR, wide_dn_lag=0.52e-9, wide_up_lag=0.72e-9)
    result = run_part(tmp_path, "detector", swapped, sweep(step, False), instance, outputs, "150n")
    reference = 10e-9 + np.arange(40) * 8e-9
    assert first_lag(result["wide"][0], reference, step) == pytest.approx(0.75e-9, abs=1e-13)
    assert result["hold"][0].size == 0


def test_divider_part_latency_and_align_hold(tmp_path):
    # the reference edge at 31 ns comes before the counters reach their terminal count and does
    # not release the hold
    sources = {"tap": "pulse(0 1 1n 10p 10p 160p 333.33p)",
               "ref": "pwl(0 0 31n 0 31.01n 1 33n 1 33.01n 0 42n 0 42.01n 1 46n 1 46.01n 0)",
               "align": "pwl(0 0 30n 0 30.01n 1 70n 1 70.01n 0 100n 0 100.01n 1)", "s0": "0", "s1": "1", "s2": "0"}
    instance = "xdivider tap_d tap_fall s0_d s1_d s2_d align_d ref_d div_d divider\nafall tap_d tap_fall flip\n" \
               ".model flip d_inverter(rise_delay=5p fall_delay=5p)"
    parameters = {"divider_latency": 0.6e-9, "align_timeout": 12e-9}
    result = run_part(tmp_path, "divider", parameters, sources, instance, ["div_d"], "150n")
    rises = result["div_d"][0]
    tap = 1.005e-9 + np.arange(500) / 3e9
    before = rises[rises < 30e-9]
    # every divided edge 0.6 ns after a tap edge, 24 tap periods apart
    assert np.diff(before) == pytest.approx(np.full(before.size - 1, 8e-9), abs=2e-12)
    assert np.min(np.abs(before[-1] - 0.6e-9 - tap)) < 3e-12
    # align at 30 ns holds the next edge; the reference edge at 42 ns releases it
    held = rises[(rises > 30e-9) & (rises < 60e-9)]
    assert held[0] - 42.005e-9 == pytest.approx(0.6e-9, abs=15e-12)
    # a new rise of align at 100 ns with no reference edge: held at the next terminal count and
    # released 12 ns after it
    before = rises[rises < 100e-9][-1]
    timed = rises[rises > 100e-9]
    assert timed[0] - (before + 8e-9) == pytest.approx(12e-9, abs=50e-12)


# lock points and the gain check

def test_lock_points_garbled_or_out_of_range_fail():
    assert behaviour.check_lock_points(LOCK_POINTS)[0]["band"] == LOCK_POINTS[0]["band"]
    with pytest.raises(BenchError):
        behaviour.check_lock_points([])
    for change in ({"band": 8}, {"n": 23}, {"kvco_hz_per_v": -1.0}, {"vctrl_v": "x"}, {"kvco_hz_per_v": float("nan")}):
        with pytest.raises(BenchError):
            behaviour.check_lock_points([dict(LOCK_POINTS[0], **change)])
    point = dict(LOCK_POINTS[0])
    del point["vctrl_v"]
    with pytest.raises(BenchError):
        behaviour.check_lock_points([point])


def test_gain_check_passes_with_the_lock_points_fitted():
    points = behaviour.check_lock_points(LOCK_POINTS)
    parameters = behaviour.oscillator_parameters(BLOCKS, points)
    error, rows = behaviour.gain_check(parameters, points)
    assert error < 5.0
    assert len(rows) == len(points)


def test_gain_check_stops_on_the_band_curves_alone():
    # without the lock points the scaled band curves miss the stand-in's band ends by over 5 %
    points = behaviour.check_lock_points(LOCK_POINTS)
    with pytest.raises(BenchError):
        behaviour.gain_check(behaviour.oscillator_parameters(BLOCKS), points)


def test_gain_check_catches_twice_and_half_the_gain():
    points = behaviour.check_lock_points(LOCK_POINTS)
    parameters = behaviour.oscillator_parameters(BLOCKS, points)
    for factor in (2.0, 0.5):
        scaled = [dict(point, kvco_hz_per_v=point["kvco_hz_per_v"] * factor) for point in points]
        with pytest.raises(BenchError):
            behaviour.gain_check(parameters, scaled)


def test_model_gain_of_a_known_law():
    parameters = behaviour.oscillator_parameters(BLOCKS)
    vctrl, gain = behaviour.model_gain(parameters, 4, 24)
    assert behaviour.model_frequency(parameters, vctrl, 4) == pytest.approx(3e9, rel=1e-9)
    step = 1e-4
    local = (behaviour.model_frequency(parameters, vctrl + step, 4)
             - behaviour.model_frequency(parameters, vctrl - step, 4)) / (2 * step)
    assert gain == pytest.approx(local, rel=0.02)
    with pytest.raises(BenchError):
        behaviour.model_gain(parameters, 0, 28)


def test_measured_lock_points_in_hertz_per_volt():
    points = [(4, 24, 0.45, 1.45, 2 * np.pi * 2.7e9, 3.1e6, 58.0),
              (5, 26, 0.62, 1.52, 2 * np.pi * 2.2e9, 2.9e6, 57.0)]
    result = behaviour.measured_lock_points(points)
    assert [point["kvco_hz_per_v"] for point in result] == pytest.approx([2.7e9, 2.2e9])
    assert [(point["band"], point["n"]) for point in result] == [(4, 24), (5, 26)]
    with pytest.raises(BenchError):
        behaviour.measured_lock_points([])


# deck text

def test_ties_follow_the_logic_output_list():
    deck = (ROOT / "model" / "loop.sp").read_text()
    outputs = behaviour.logic_outputs(deck)
    assert outputs[:3] == ["miso", "lock", "lor"]
    if "align_d" in outputs:
        assert "align_d" not in behaviour.ties_text(deck)
    else:
        assert "atie_align align_d" in behaviour.ties_text(deck)
    aligned = deck.replace("arm clr en] logic", "arm clr en align_d] logic")
    assert behaviour.logic_outputs(aligned)[-1] == "align_d"
    assert behaviour.ties_text(aligned).strip() == ""
    with pytest.raises(BenchError):
        behaviour.logic_outputs(deck.replace("alogic", "anything"))


def test_preset_function_and_its_checks():
    text = behaviour.preset_function({"vctrl_v": [0.0, 1.5, 2.5], "current_a": [1e-3, 0.0, -8e-5]})
    assert text == ".func preset_current(x) {pwl(x, 0, 0.001, 1.5, 0, 2.5, -8e-05)}"
    with pytest.raises(BenchError):
        behaviour.preset_function({"vctrl_v": [0.0, 2.5, 1.5], "current_a": [1e-3, 0.0, -8e-5]})
    with pytest.raises(BenchError):
        behaviour.preset_function({"vctrl_v": [0.0, 1.5], "current_a": [1e-3, 0.0]})
    with pytest.raises(BenchError):
        behaviour.preset_function({"vctrl_v": [0.0, 1.5, 2.5], "current_a": [1e-3, float("nan"), 0.0]})


def test_corner_text_carries_the_measured_delays_and_rejects_bad_ones():
    parameters = behaviour.oscillator_parameters(BLOCKS)
    text = behaviour.corner_text(BLOCKS, parameters)
    assert ".param divider_latency=5.42e-10" in text
    assert ".param hold_lag=7.5e-10" in text
    blocks = json.loads(json.dumps(BLOCKS))
    blocks["detector"]["hold_rise_s"] = 0.5e-9
    with pytest.raises(BenchError):
        behaviour.corner_text(blocks, parameters)
    blocks = json.loads(json.dumps(BLOCKS))
    blocks["delays"]["logic_s"] = float("nan")
    with pytest.raises(BenchError):
        behaviour.corner_text(blocks, parameters)


# outage cases

def test_outage_plan_with_and_without_the_align_hold():
    plan, stop = behaviour.outage_plan(behaviour.SHORT_RESET, False)
    assert [kind for kind, _, _ in plan] == ["short", "short", "short", "long"]
    plan, stop = behaviour.outage_plan(behaviour.SHORT_RESET, True)
    assert [kind for kind, _, _ in plan] == ["short", "second", "short", "short", "long"]
    back = plan[0][2]
    assert plan[1][1] - back == pytest.approx(behaviour.SECOND_OUTAGE, abs=2 * behaviour.PERIOD)
    for kind, begin, end in plan:
        assert end - begin >= (behaviour.LONG_OUTAGE if kind == "long" else behaviour.HOLDOVER) - behaviour.PERIOD
    assert stop > plan[-1][2] + behaviour.RELOCK_ALLOWANCE - behaviour.PERIOD


def test_flag_level_counts_a_flag_already_high():
    time = np.linspace(0, 1e-6, 100001)
    lor = flag(time, [300e-9])
    assert behaviour.flag_level_periods(time, lor, 200e-9) == pytest.approx(12.5, abs=0.01)
    assert behaviour.flag_level_periods(time, lor, 400e-9) == pytest.approx(0.0)
    with pytest.raises(BenchError):
        behaviour.flag_level_periods(time, np.zeros_like(time), 200e-9)


def test_gate_lead_needs_the_gate_closed_first():
    time = np.linspace(0, 10e-6, 100001)
    gate = 1.0 - flag(time, [5.0e-6])
    preset = flag(time, [5.2e-6])
    assert behaviour.gate_lead(time, gate, preset, 1e-6, 9e-6) == pytest.approx(0.2e-6, abs=2e-10)
    with pytest.raises(BenchError):
        behaviour.gate_lead(time, np.ones_like(time), preset, 1e-6, 9e-6)
    with pytest.raises(BenchError):
        behaviour.gate_lead(time, gate, np.zeros_like(time), 1e-6, 9e-6)
    late = 1.0 - flag(time, [5.4e-6])
    assert behaviour.gate_lead(time, late, preset, 1e-6, 9e-6) < 0


def test_detector_part_recovers_from_a_clear_inside_its_pulse(tmp_path):
    # both edges at 1 ns, clr raised 0.3 ns later, inside the in-lock pulse, and released at 3 ns
    sources = {"ref": "pwl(0 0 1n 0 1.01n 1 5n 1 5.01n 0 10n 0 10.01n 1 14n 1 14.01n 0 18n 0 18.01n 1)",
               "div": "pwl(0 0 1n 0 1.01n 1 5n 1 5.01n 0 10n 0 10.01n 1 14n 1 14.01n 0 18n 0 18.01n 1)",
               "arm": "0", "clr": "pwl(0 0 1.3n 0 1.31n 1 3n 1 3.01n 0)"}
    instance = "xdetector ref_d div_d arm_d clr_d up dn hold wide detector"
    result = run_part(tmp_path, "detector", dict(DETECTOR, pulse_width=0.78e-9), sources, instance, ["up", "dn"], "25n")
    rises, falls = result["up"]
    later = rises[rises > 9e-9]
    assert later.size == 2
    assert falls[falls > later[0]][0] - later[0] == pytest.approx(0.78e-9, abs=10e-12)


def test_tri_delay_taken_at_the_floor_when_the_pump_stops_first():
    assert behaviour.tri_delay(0.25e-9) == pytest.approx(0.25e-9)
    assert behaviour.tri_delay(-62e-12) == pytest.approx(behaviour.TRI_FLOOR)
    assert behaviour.tri_delay(5e-12) == pytest.approx(behaviour.TRI_FLOOR)
    with pytest.raises(BenchError):
        behaviour.tri_delay(-2e-9)
    with pytest.raises(BenchError):
        behaviour.tri_delay(float("nan"))
