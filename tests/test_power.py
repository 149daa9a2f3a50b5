import shutil

import numpy as np
import pytest

from bogvco import lock, power
from bogvco.spice import BenchError

VDD = 2.5
VDDL = 1.2

# mean current of each probe (A)
CURRENTS = {"vp_ring_h": 6e-3, "vp_tap_h": 1e-3, "vp_dac_h": 0.5e-3, "vp_dac_l": 2e-6,
            "vp_converter_h": 0.2e-3, "vp_bias_h": 0.35e-3, "vp_bias_l": 1e-6,
            "vp_divider_h": 2.8e-3, "vp_divider_l": 0.3e-3, "vp_detector_h": 0.1e-3,
            "vp_detector_l": 0.05e-3, "vp_outbuf_h": 2e-3, "vp_outbuf_l": 1e-5, "vp_load_h": 8e-3,
            "vp_logic_l": 1e-6}


def supply_plot(currents=CURRENTS, ripple=1e-3, vcc_scale=1.0):
    """Probe currents with a ripple of whole reference cycles, and the sources' own currents."""
    time = np.linspace(0, 24e-9, 2401)
    wave = np.sin(2 * np.pi * 125e6 * time)
    plot = {"time": time}
    high = low = 0.0
    for probe, value in currents.items():
        plot[f"i({probe})"] = value + ripple * value * wave
        if probe.endswith("_h"):
            high += value
        else:
            low += value
    plot["i(vcc)"] = -vcc_scale * high * (1 + ripple * wave)
    plot["vddl#branch"] = -low * (1 + ripple * wave)
    return plot


def test_mean_of_a_constant_and_of_a_sine_over_whole_cycles():
    time = np.linspace(0, 16e-9, 1601)
    assert power.mean_over(time, np.full_like(time, 3e-3), 0, 16e-9) == pytest.approx(3e-3)
    wave = 2e-3 + 1e-3 * np.sin(2 * np.pi * 125e6 * time)
    assert power.mean_over(time, wave, 0, 8e-9) == pytest.approx(2e-3, rel=1e-4)
    assert power.mean_over(time, wave, 0, 4e-9) == pytest.approx(2e-3 + 2e-3 / np.pi, rel=1e-3)


def test_mean_interpolates_both_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert power.mean_over(time, time, 0.5, 2.5) == pytest.approx(1.5)


def test_mean_outside_the_run_or_reversed_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(BenchError):
        power.mean_over(time, time, 0.5e-9, 2e-9)
    with pytest.raises(BenchError):
        power.mean_over(time, time, 0.8e-9, 0.2e-9)
    with pytest.raises(BenchError):
        power.mean_over(time[::-1], time, 0.2e-9, 0.8e-9)


def test_known_currents_give_known_powers():
    powers, total = power.block_powers(supply_plot(), 0, 16e-9, VDD, VDDL)
    assert powers["ring"] == pytest.approx(15.0, rel=1e-6)
    assert powers["dac"] == pytest.approx(1e3 * (VDD * 0.5e-3 + VDDL * 2e-6), rel=1e-6)
    assert powers["divider"] == pytest.approx(7.0 + 0.36, rel=1e-6)
    assert powers["outbuf"] == pytest.approx(1e3 * (VDD * 10e-3 + VDDL * 1e-5), rel=1e-6)
    assert powers["logic"] == pytest.approx(1.2e-3, rel=1e-6)
    high = sum(value for probe, value in CURRENTS.items() if probe.endswith("_h"))
    low = sum(value for probe, value in CURRENTS.items() if probe.endswith("_l"))
    assert total == pytest.approx(1e3 * (VDD * high + VDDL * low), rel=1e-6)
    assert sum(powers.values()) == pytest.approx(total, rel=1e-6)


def test_swapped_supplies_change_the_figures():
    powers, total = power.block_powers(supply_plot(), 0, 16e-9, VDDL, VDD)
    assert powers["ring"] == pytest.approx(7.2, rel=1e-6)
    assert total < 30


def test_blocks_that_do_not_add_up_fail():
    with pytest.raises(BenchError, match="add up"):
        power.block_powers(supply_plot(vcc_scale=1.02), 0, 16e-9, VDD, VDDL)
    with pytest.raises(BenchError, match="add up"):
        power.block_powers(supply_plot(vcc_scale=0.98), 0, 16e-9, VDD, VDDL)
    power.block_powers(supply_plot(vcc_scale=1.005), 0, 16e-9, VDD, VDDL)


def test_supply_of_the_wrong_sign_fails():
    plot = supply_plot()
    plot["i(vcc)"] = -plot["i(vcc)"]
    plot["vddl#branch"] = -plot["vddl#branch"]
    with pytest.raises(BenchError):
        power.block_powers(plot, 0, 16e-9, VDD, VDDL)


def test_missing_or_garbled_vector_fails():
    plot = supply_plot()
    del plot["i(vp_tap_h)"]
    with pytest.raises(BenchError, match="vp_tap_h"):
        power.block_powers(plot, 0, 16e-9, VDD, VDDL)
    plot = supply_plot()
    plot["i(vp_ring_h)"][5] = np.nan
    with pytest.raises(BenchError):
        power.block_powers(plot, 0, 16e-9, VDD, VDDL)


def test_window_takes_whole_reference_cycles():
    edges = 3e-9 + 8e-9 * np.arange(5)
    assert power.window(edges, 3) == pytest.approx((3e-9, 27e-9))
    with pytest.raises(BenchError):
        power.window(edges[:3], 3)


def test_lock_check_takes_the_worst_cycle_in_either_order():
    reference = 8e-9 * np.arange(1, 5)
    for lags in ([20e-12, -300e-12, 10e-12, 0], [-300e-12, 20e-12, 10e-12, 0]):
        with pytest.raises(BenchError, match="not in lock"):
            power.check_lock(reference, reference + np.array(lags), reference[0], reference[-1])
    errors = power.check_lock(reference, reference + 30e-12, reference[0], reference[-1])
    assert errors == pytest.approx(np.full(4, 30e-12))
    with pytest.raises(BenchError):
        power.check_lock(reference, np.array([]), reference[0], reference[-1])


def test_probed_copies_hold_the_product_circuit():
    power.check_probed()


def probed_root(tmp_path, edit):
    shutil.copytree(power.ROOT / "spice", tmp_path / "spice")
    path, old, new = edit
    text = (tmp_path / path).read_text()
    assert old in text
    (tmp_path / path).write_text(text.replace(old, new))
    return tmp_path


@pytest.mark.parametrize("edit", [
    ("spice/vco_probed.sp", "xinv3 vcc_ring", "xinv3 vddl_dac"),
    ("spice/vco_probed.sp", "xw_cx cx gnd cparasitic c=5f\n", ""),
    ("spice/pll_probed.sp", "xpfd vddl_detector gnd ref div", "xpfd vddl_detector gnd ref hold"),
    ("spice/pll.sp", "xw_vmid vmid gnd cparasitic c=20f", "xw_vmid vmid gnd cparasitic c=40f"),
    ("spice/vco.sp", "xtap vcc gnd x_p x_n", "xtap vcc gnd d_p d_n"),
])
def test_probed_copy_that_differs_fails(tmp_path, edit):
    with pytest.raises(BenchError):
        power.check_probed(probed_root(tmp_path, edit))


def test_deck_ties_stay_on_the_stand_in_ports(tmp_path):
    corner = {"header": tmp_path / "h.sp", "netlist": tmp_path / "n.sp"}
    text = power.deck_text(corner, "cells.sp", "start.sp", lock.levels(4, off=0))
    assert "xtie_band2 band2 vddl 0 sg13g2_tiehi" in text
    assert "%" not in text
    with pytest.raises(BenchError, match="unconnected"):
        power.deck_text(corner, "cells.sp", "start.sp", lock.levels(4, off=0) + "\nxtie_new lost vddl 0 sg13g2_tielo")
