import pytest

from bogvco import lock
from bogvco.spice import BenchError


def test_levels_tie_the_band_pump_code_and_swallow_count():
    text = lock.levels(5, off=1)
    assert "xtie_band0 band0 vddl 0 sg13g2_tiehi" in text
    assert "xtie_band1 band1 vddl 0 sg13g2_tielo" in text
    assert "xtie_band2 band2 vddl 0 sg13g2_tiehi" in text
    assert "xtie_icp2 icp2 vddl 0 sg13g2_tiehi" in text
    assert "xtie_s1 s1 vddl 0 sg13g2_tiehi" in text
    assert "xtie_s0 s0 vddl 0 sg13g2_tielo" in text
    assert "xtie_off off vddl 0 sg13g2_tiehi" in text
    assert "xtie_align align vddl 0 sg13g2_tielo" in text
    assert "xtie_off off vddl 0 sg13g2_tielo" in lock.levels(5, off=0)
    assert "xtie_clr clr vddl 0 sg13g2_tiehi" in lock.levels(5, off=0, clear=1)


def test_top_level_swaps_only_the_named_blocks():
    table = ([0.5, 2.5], [1.2e9, 4.8e9])
    text = lock.top_netlist({"pfd": "static", "outbuf": "static"})
    assert " pfd_static\n" in text and " outbuf_static\n" in text
    assert " vco\n" in text and " cp\n" in text
    assert " ib_cp pump_out cp\nvpump_sense pump_out vctrl 0\n" in text
    chain = lock.top_netlist({"vco": "beh", "divider": "beh"}, table)
    assert "tap_p tap_n div rst_n preset vco_divider_beh\n" in chain
    assert "xdivider" not in chain
    assert "freq_array=[5e+07 2e+08]" in chain
    with pytest.raises(BenchError):
        lock.top_netlist({"nokit": "static"})
    with pytest.raises(BenchError):
        lock.top_netlist({"vco": "beh"}, table)


def test_start_takes_each_node_from_its_own_group():
    import numpy as np
    groups = (("bias", "vco"), ("bias", "divider"))
    first = {"v(xpll.xvco.a_p)": np.array([2.5, 0]), "v(xpll.xdivider.q)": np.array([0.1]),
             "v(xpll.tap_p)": np.array([2.3]), "v(div)": np.array([0.0]), "v(ref)": np.array([0.0]),
             "v(xpll.xbias.n1)": np.array([0.9]), "i(vcc)": np.array([1.0])}
    second = {"v(xpll.xvco.a_p)": np.array([9.0]), "v(xpll.xdivider.q)": np.array([1.1]),
              "v(xpll.tap_p)": np.array([2.5]), "v(div)": np.array([1.2]), "v(ref)": np.array([5.0]),
              "v(xpll.xbias.n1)": np.array([7.0])}
    chosen = lock.start_lines([first, second], groups)
    assert chosen["v(xpll.xvco.a_p)"][0] == 2.5 and chosen["v(xpll.tap_p)"][0] == 2.3
    assert chosen["v(xpll.xdivider.q)"][0] == 1.1 and chosen["v(div)"][0] == 1.2
    assert chosen["v(xpll.xbias.n1)"][0] == 0.9 and chosen["v(ref)"][0] == 0.0
    assert "i(vcc)" not in chosen and len(chosen["v(xpll.xvco.a_p)"]) == 1


def test_fitted_table_continues_the_end_slopes():
    controls, frequencies = lock.fitted_table([(1.4, 2.8e9), (1.5, 3.0e9), (1.6, 3.3e9)])
    assert controls == pytest.approx([0.4, 1.4, 1.5, 1.6, 2.6])
    assert frequencies == pytest.approx([0.8e9, 2.8e9, 3.0e9, 3.3e9, 6.3e9])


def test_flop_clear_lines_cover_every_reset_flop():
    from bogvco import kit
    cells = """.subckt pfd vddl gnd ref div
xup upq upqn ref vddl rstb vddl gnd sg13g2_dfrbp_1
xdn dnq dnqn div vddl rstb vddl gnd sg13g2_dfrbp_1
xinv a b vddl gnd sg13g2_inv_1
.ends
"""
    text = kit.flop_clear_lines(cells, "pfd", "xpll.xpfd", 1.2)
    assert text == (".ic v(xpll.xpfd.xup.net5)=0 v(xpll.xpfd.xup.net2)=1.2\n"
                    ".ic v(xpll.xpfd.xdn.net5)=0 v(xpll.xpfd.xdn.net2)=1.2\n")
    with pytest.raises(BenchError):
        kit.flop_clear_lines(cells.replace("sg13g2_dfrbp_1", "sg13g2_inv_1"), "pfd", "x", 1.2)
    with pytest.raises(BenchError):
        kit.flop_clear_lines(cells, "nokit", "x", 1.2)


def test_lock_point_interpolates_between_the_bracketing_points():
    # the ff band 3 points of the first loop, divided by 24; two of them lie 6 mV apart
    points = [(1.45286, 131.631e6), (1.387, 124.288e6), (1.65286, 168.609e6), (1.447, 130.889e6)]
    vctrl, slope = lock.lock_point(points, 125e6)
    assert vctrl == pytest.approx(1.387 + 0.06 * 0.712 / 6.601, abs=1e-6)
    assert slope == pytest.approx(6.601e6 / 0.06, rel=1e-9)
    vctrl, _ = lock.lock_point(points, 150e6)
    assert 1.45286 < vctrl < 1.65286
    with pytest.raises(BenchError):
        lock.lock_point(points, 120e6)
    with pytest.raises(BenchError):
        lock.lock_point(points[:1], 125e6)
