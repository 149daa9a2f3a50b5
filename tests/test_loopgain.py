import math

import numpy as np
import pytest

from bogvco import blocks, loopgain, measure
from bogvco.spice import BenchError

RESISTANCE = 4e3
C1 = 50e-12
C2 = C1 / 16
RATIO = 24
KV = 2 * math.pi * 2.7e9
DELAY = 0.5 / 125e6


def filter_of(resistance=RESISTANCE, c1=C1, c2=C2):
    return {"r_ohm": resistance, "c1_f": c1, "c2_f": c2}


def expected(icp, resistance, c1, c2, kv, ratio):
    """Crossover (Hz) and margin (deg) of K (1 + s t1) / (s^2 (1 + s t2)) with the delay, in closed form.

    |L| = 1 is t2^2 x^3 + x^2 - K^2 t1^2 x - K^2 = 0 in x = w^2.
    """
    gain = icp / (2 * math.pi) * kv / (ratio * (c1 + c2))
    t1 = resistance * c1
    t2 = resistance * c1 * c2 / (c1 + c2)
    roots = np.roots([t2 ** 2, 1, -gain ** 2 * t1 ** 2, -gain ** 2])
    x = max(root.real for root in roots if abs(root.imag) < 1e-6 * abs(root) and root.real > 0)
    omega = math.sqrt(x)
    margin = math.degrees(math.atan(omega * t1) - math.atan(omega * t2) - omega * DELAY)
    return omega / (2 * math.pi), margin


def centred_icp():
    """Pump gain that puts the crossover at 1/sqrt(t1 t2), where the filter's phase peaks."""
    t1 = RESISTANCE * C1
    t2 = RESISTANCE * C1 * C2 / (C1 + C2)
    omega = 1 / math.sqrt(t1 * t2)
    gain = omega ** 2 / math.sqrt(t1 / t2)
    return 2 * math.pi * gain * RATIO * (C1 + C2) / KV


def test_type2_loop_at_the_phase_peak():
    bandwidth, margin = loopgain.crossover(centred_icp(), filter_of(), KV, RATIO)
    omega = 2 * math.pi * bandwidth
    assert omega == pytest.approx(1 / math.sqrt(RESISTANCE * C1 * RESISTANCE * C1 * C2 / (C1 + C2)), rel=1e-6)
    peak = math.degrees(math.atan(math.sqrt(17)) - math.atan(1 / math.sqrt(17)))
    assert peak == pytest.approx(62.73, abs=0.01)
    assert margin == pytest.approx(peak - math.degrees(omega * DELAY), abs=1e-4)


@pytest.mark.parametrize("change", ["none", "icp", "resistance", "kv"])
def test_factor_of_two_moves_the_crossover_as_the_closed_form(change):
    icp, resistance, kv = centred_icp(), RESISTANCE, KV
    if change == "icp":
        icp *= 2
    if change == "resistance":
        resistance *= 2
    if change == "kv":
        kv *= 2
    bandwidth, margin = loopgain.crossover(icp, filter_of(resistance), kv, RATIO)
    want_bandwidth, want_margin = expected(icp, resistance, C1, C2, kv, RATIO)
    assert bandwidth == pytest.approx(want_bandwidth, rel=1e-6)
    assert margin == pytest.approx(want_margin, abs=1e-4)
    nominal, _ = expected(centred_icp(), RESISTANCE, C1, C2, KV, RATIO)
    if change != "none":
        assert abs(bandwidth / nominal - 1) > 0.3


def test_negative_gain_raises():
    with pytest.raises(BenchError):
        loopgain.crossover(-centred_icp(), filter_of(), KV, RATIO)
    with pytest.raises(BenchError):
        loopgain.crossover(centred_icp(), filter_of(), -KV, RATIO)
    with pytest.raises(BenchError):
        loopgain.crossover(centred_icp(), filter_of(c2=float("nan")), KV, RATIO)


def test_crossing_on_a_rising_and_a_falling_curve():
    x = np.array([0.1, 0.3, 0.5, 0.7, 0.9])
    assert loopgain.crossing(x, 1.0 + 2.0 * x, 2.2) == pytest.approx(0.6)
    assert loopgain.crossing(x, 3.0 - 2.0 * x, 2.2) == pytest.approx(0.4)
    with pytest.raises(BenchError):
        loopgain.crossing(x, 3.0 - 2.0 * x, 3.0)


def test_garbled_curves_raise():
    with pytest.raises(BenchError):
        loopgain.crossing([0.5], [3e9], 3e9)
    with pytest.raises(BenchError):
        loopgain.crossing([0.1, 0.5, 0.9], [3.5e9, float("nan"), 2.5e9], 3e9)
    with pytest.raises(BenchError):
        loopgain.crossing([0.1, 0.5, 0.9], [3.5e9, 2.5e9, 2.8e9], 3e9)
    with pytest.raises(BenchError):
        loopgain.crossing([0.1, 0.9, 0.5], [3.5e9, 2.5e9, 2.8e9], 3e9)


def linear_band(high=3.6e9, low=2.4e9, vctrl_low=1.28, vctrl_high=1.72):
    """f falls by (high - low) over C = 0.1 to 0.9, C falls by 0.8 over vctrl_low to vctrl_high."""
    weights = [0.1, 0.3, 0.5, 0.7, 0.9]
    frequencies = [high - (high - low) * (weight - 0.1) / 0.8 for weight in weights]
    controls = np.linspace(vctrl_low - 0.1, vctrl_high + 0.1, 13)
    converter = 0.9 - 0.8 * (controls - vctrl_low) / (vctrl_high - vctrl_low)
    return {"c": weights, "f_hz": frequencies}, (controls, converter)


def test_estimate_of_a_linear_band_inside_and_past_its_ends():
    curve, (controls, converter) = linear_band()
    weight, vctrl = loopgain.estimate(curve, controls, converter, 3.0e9)
    assert (weight, vctrl) == pytest.approx((0.5, 1.50))
    weight, _ = loopgain.estimate(curve, controls, converter, 3.66e9)
    assert weight == pytest.approx(0.06)
    weight, _ = loopgain.estimate(curve, controls, converter, 2.34e9)
    assert weight == pytest.approx(0.94)


def test_candidates_keep_the_margin_and_drop_the_rest():
    bands = {"0": linear_band(2.8e9, 2.4e9)[0], "1": linear_band(3.6e9, 2.9e9)[0],
             "2": linear_band(3.34e9, 2.54e9)[0]}
    converters = {band: linear_band()[1] for band in bands}
    found = loopgain.candidates(bands, converters)
    assert [(band, ratio) for band, ratio, *_ in found] == [(0, 20), (0, 22), (1, 24), (1, 26), (1, 28),
                                                            (2, 20), (2, 22), (2, 24), (2, 26)]
    assert found[1][2] == pytest.approx(0.2)
    assert found[5][2] == pytest.approx(0.94)
    with pytest.raises(BenchError):
        loopgain.candidates(bands, {"0": converters["0"]})


def oscillator(gain=2.7e9, centre=1.5, target=3.0e9, weight=0.5):
    """One run of a linear oscillator: (vctrl, f, C) at a control voltage, with the target
    frequency and the given C at centre."""
    def run(band, vctrl, name):
        return vctrl, target + gain * (vctrl - centre), weight - 2.0 * (vctrl - centre)
    return run


def tone(frequency, stop=blocks.GAIN_STOP, step=1.0 / (4.5e9 * 50)):
    time = np.arange(0.0, stop, step)
    return time, 0.15 * np.sin(2 * np.pi * frequency * time + 0.3)


def run_of_tones(gain, centre=1.5, target=3.0e9):
    """Runs measured as the model bench does, from the crossings of a tap of known frequency."""
    def run(band, vctrl, name):
        time, tap = tone(target + gain * (vctrl - centre))
        frequency = measure.frequency(time, tap, 0.0, blocks.GAIN_SETTLE, blocks.GAIN_CYCLES)
        return vctrl, frequency, 0.5 - 2.0 * (vctrl - centre)
    return run


def test_pair_point_of_a_known_line():
    vctrl, weight, kv, outside = loopgain.pair_point((1.485, 2.9595e9, 0.53), (1.515, 3.0405e9, 0.47), 3.0e9)
    assert (vctrl, weight, outside) == pytest.approx((1.5, 0.5, 0.0))
    assert kv == pytest.approx(2 * math.pi * 2.7e9)
    _, _, _, outside = loopgain.pair_point((1.485, 2.9595e9, 0.53), (1.515, 3.0405e9, 0.47), 3.1e9)
    assert outside == pytest.approx(0.1e9 / 2.7e9 - 0.015)


@pytest.mark.parametrize("gain", [2.7e9, 5.4e9])
def test_gain_from_the_crossings_of_two_runs(gain):
    point = loopgain.measured_point(run_of_tones(gain), 4, 24, 1.5)
    assert point["kv_rad_per_vs"] == pytest.approx(2 * math.pi * gain, rel=2e-3)
    assert point["vctrl_v"] == pytest.approx(1.5, abs=1e-4)
    assert point["c"] == pytest.approx(0.5, abs=1e-3)
    assert point["inside"] and point["runs"] == 2


def test_factor_of_two_in_the_gain_shows():
    single = loopgain.measured_point(run_of_tones(2.7e9), 4, 24, 1.5)["kv_rad_per_vs"]
    double = loopgain.measured_point(run_of_tones(5.4e9), 4, 24, 1.5)["kv_rad_per_vs"]
    assert double / single == pytest.approx(2.0, rel=5e-3)


def test_swapped_sign_raises():
    with pytest.raises(BenchError):
        loopgain.measured_point(oscillator(gain=-2.7e9), 4, 24, 1.5)
    with pytest.raises(BenchError):
        loopgain.pair_point((1.515, 3.0405e9, 0.47), (1.485, 2.9595e9, 0.53), 3.0e9)


def test_lock_point_off_centre_is_run_again_around_it():
    point = loopgain.measured_point(oscillator(centre=1.55), 4, 24, 1.5)
    assert point["vctrl_v"] == pytest.approx(1.55)
    assert point["kv_rad_per_vs"] == pytest.approx(2 * math.pi * 2.7e9)
    assert point["runs"] == 4


def test_lock_point_beyond_the_band_is_kept_out():
    point = loopgain.measured_point(oscillator(centre=1.47, weight=0.97), 4, 24, 1.5)
    assert point["c"] == pytest.approx(0.97)
    assert not point["inside"] and point["runs"] == 2


def test_garbled_runs_raise():
    def broken(band, vctrl, name):
        return vctrl, float("nan"), 0.5
    with pytest.raises(BenchError):
        loopgain.measured_point(broken, 4, 24, 1.5)
    time, tap = tone(3.0e9, stop=blocks.GAIN_SETTLE + 2e-9)
    with pytest.raises(BenchError):
        measure.frequency(time, tap, 0.0, blocks.GAIN_SETTLE, blocks.GAIN_CYCLES)
    with pytest.raises(BenchError):
        loopgain.pair_point((1.5, 3.0e9, 0.5), (1.5, 3.1e9, 0.4), 3.0e9)
    with pytest.raises(BenchError):
        loopgain.pair_point((1.485, 2.9595e9, 1.3), (1.515, 3.0405e9, 0.47), 3.0e9)


def gain_point(band, ratio, weight, kv, inside=True):
    return {"band": band, "n": ratio, "c": weight, "vctrl_v": 1.5, "kv_rad_per_vs": 2 * math.pi * kv,
            "inside": inside}


def figures_of(points, gains=None):
    return {"pump": {"gain_a": gains or [6.25e-6 * (4 + code) for code in range(8)]},
            "filter": filter_of(),
            "oscillator": {"gain": points}}


def every_ratio(kv=2.7e9):
    return [gain_point(4, ratio, 0.5, kv * ratio / 24) for ratio in loopgain.RATIOS]


def test_evaluate_every_measured_point_inside_the_band():
    points = every_ratio() + [gain_point(5, 24, 0.95, 1.0e9, inside=False), gain_point(3, 24, 0.2, 2.0e9)]
    evaluated = loopgain.evaluate(figures_of(points), {ratio: 4 for ratio in loopgain.RATIOS})
    assert [(point[0], point[1]) for point in evaluated] == [(4, 20), (4, 22), (3, 24), (4, 24), (4, 26),
                                                             (4, 28)]
    bandwidths = [point[5] for point in evaluated if point[0] == 4]
    assert max(bandwidths) / min(bandwidths) == pytest.approx(1.0, abs=1e-6)
    low = [point for point in evaluated if point[0] == 3][0]
    assert low[4] == pytest.approx(2 * math.pi * 2.0e9)
    assert low[5] < bandwidths[0]


def test_evaluate_takes_the_code_from_the_table():
    gains = [6.25e-6 * (4 + code) for code in range(8)]
    first = loopgain.evaluate(figures_of(every_ratio(), gains), {ratio: 4 for ratio in loopgain.RATIOS})
    second = loopgain.evaluate(figures_of(every_ratio(), gains), {20: 0, 22: 4, 24: 4, 26: 4, 28: 7})
    assert second[0][5] < first[0][5]
    assert second[2][5] == first[2][5]
    assert second[4][5] > first[4][5]


def test_evaluate_raises_on_missing_or_garbled_figures():
    with pytest.raises(BenchError):
        loopgain.evaluate(figures_of(every_ratio()[1:]))
    figures = figures_of(every_ratio())
    del figures["filter"]
    with pytest.raises(BenchError):
        loopgain.evaluate(figures)
    with pytest.raises(BenchError):
        loopgain.evaluate(figures_of(every_ratio(), [50e-6] * 7))
    points = every_ratio()
    points[2]["kv_rad_per_vs"] = float("nan")
    with pytest.raises(BenchError):
        loopgain.evaluate(figures_of(points))
    points = every_ratio()
    del points[0]["c"]
    with pytest.raises(BenchError):
        loopgain.evaluate(figures_of(points))


def test_worst_points_in_both_orders():
    points = [(3, 20, 0.5, 1.5, 1.0, 2.0e6, 60.0), (4, 24, 0.5, 1.5, 1.0, 4.0e6, 52.0),
              (5, 28, 0.5, 1.5, 1.0, 3.0e6, 57.0)]
    for order in (points, points[::-1]):
        extremes = loopgain.worst(order)
        assert extremes["bw_low"][0] == 3
        assert extremes["bw_high"][0] == 4
        assert extremes["pm_low"][0] == 4
    with pytest.raises(BenchError):
        loopgain.worst([])
