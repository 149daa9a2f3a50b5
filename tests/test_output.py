import numpy as np
import pytest

from bogvco import output
from bogvco.spice import BenchError

PERIOD = 1 / 3e9
STEP = PERIOD / 100
EDGE = 40.0 / PERIOD
VCC = 2.5
SWING = 0.2
LOGIC = 1.2


def smooth_step(time, at):
    return 0.5 + 0.5 * np.tanh(EDGE * (time - at))


def outputs(enables, width, start_phase=None, runt=(None, None), stop=None):
    """clk_p, clk_n, tap and enable for a gate that opens at each enable for width periods.

    The tap is high in the first half of its period, and the gate opens in its low half. With
    start_phase, the first gate opens that many periods into a high half instead and cuts that
    pulse short. runt holds the widths of an extra high pulse at clk_p and at clk_n, centred in a
    low half of the first burst."""
    stop = stop or enables[-1] + (width + 6) * PERIOD
    time = np.arange(0, stop, STEP)
    tap = 0.3 * np.tanh(8 * np.sin(2 * np.pi * time / PERIOD))
    clock = 0.5 + 0.5 * np.tanh(8 * np.sin(2 * np.pi * time / PERIOD))
    gate = np.zeros_like(time)
    enable = np.zeros_like(time)
    for index, at in enumerate(enables):
        opens = np.floor(at / PERIOD) + 1.75
        if index == 0 and start_phase is not None:
            opens = np.floor(at / PERIOD) + 2 + start_phase
        opens *= PERIOD
        gate += smooth_step(time, opens) - smooth_step(time, opens + width * PERIOD)
        enable += LOGIC * (smooth_step(time, at) - smooth_step(time, at + width * PERIOD))
    sides = []
    for extra in runt:
        high = gate * clock
        if extra is not None:
            begin = (np.floor(enables[0] / PERIOD) + 12.75 - extra / 2) * PERIOD
            high = np.maximum(high, smooth_step(time, begin) - smooth_step(time, begin + extra * PERIOD))
        sides.append(high)
    clk_p = VCC - SWING + SWING * sides[0]
    clk_n = VCC - SWING * sides[1]
    return time, clk_p, clk_n, tap, enable


def spread_enables(count=8):
    """Enables whose rising and falling edges step through the tap period in sixteenths."""
    return [10 * PERIOD + index * (8 + 1 / 8) * PERIOD for index in range(count)]


def measure(signals):
    time, clk_p, clk_n, tap, enable = signals
    return output.min_pulse_frac(time, clk_p, clk_n, tap, enable, LOGIC / 2)


def test_clean_clock_gives_half():
    narrowest, period = measure(outputs(spread_enables(), 4.0625))
    assert narrowest == pytest.approx(0.5, abs=0.01)
    assert period == pytest.approx(PERIOD, rel=1e-3)


def test_cut_first_pulse_is_found():
    narrowest, _ = measure(outputs(spread_enables(), 4.0625, start_phase=0.3))
    assert narrowest == pytest.approx(0.2, abs=0.02)


def test_runt_of_known_width_is_found():
    narrowest, _ = measure(outputs(spread_enables(), 4.0625, runt=(0.15, 0.15)))
    assert narrowest == pytest.approx(0.15, abs=0.02)


def test_narrowest_is_taken_from_either_output():
    for runt in ((0.12, 0.18), (0.18, 0.12)):
        narrowest, _ = measure(outputs(spread_enables(), 4.0625, runt=runt))
        assert narrowest == pytest.approx(0.12, abs=0.015)


def test_glitch_on_one_output_gives_zero():
    time, clk_p, clk_n, tap, enable = outputs(spread_enables(), 4.0625)
    window = (time > 20.1 * PERIOD) & (time < 20.2 * PERIOD)
    for side, level in ((clk_p, VCC - SWING / 2 - 0.02), (clk_n, VCC - SWING / 2 + 0.02)):
        glitched = side.copy()
        glitched[window] = level
        signals = (glitched, clk_n) if side is clk_p else (clk_p, glitched)
        narrowest, _ = output.min_pulse_frac(time, *signals, tap, enable, LOGIC / 2)
        assert narrowest == 0.0


def test_pulse_before_the_first_enable_gives_zero():
    time, clk_p, clk_n, tap, enable = outputs(spread_enables(), 4.0625)
    leak = (time > 3 * PERIOD) & (time < 3.5 * PERIOD)
    clk_p[leak] = VCC
    clk_n[leak] = VCC - SWING
    narrowest, _ = output.min_pulse_frac(time, clk_p, clk_n, tap, enable, LOGIC / 2)
    assert narrowest == 0.0


def test_swapped_outputs_fail():
    time, clk_p, clk_n, tap, enable = outputs(spread_enables(), 4.0625)
    with pytest.raises(BenchError, match="rests"):
        output.min_pulse_frac(time, clk_n, clk_p, tap, enable, LOGIC / 2)


def test_outputs_in_phase_give_zero():
    time, clk_p, clk_n, tap, enable = outputs(spread_enables(), 4.0625)
    shifted = np.interp(time - PERIOD / 2, time, clk_n)
    narrowest, _ = output.min_pulse_frac(time, clk_p, shifted, tap, enable, LOGIC / 2)
    assert narrowest == 0.0


def test_unpaired_edges():
    times = np.array([1.0, 1.5, 2.0]) * PERIOD
    signs = np.array([1, -1, 1])
    assert output.unpaired(times, signs, times + 0.1 * PERIOD, -signs, PERIOD) == 0
    assert output.unpaired(times, signs, times + 0.3 * PERIOD, -signs, PERIOD) == 3
    assert output.unpaired(times, signs, times, signs, PERIOD) == 3
    assert output.unpaired(times, signs, times[:2], -signs[:2], PERIOD) == 1


def test_missing_output_fails():
    time, clk_p, clk_n, tap, enable = outputs(spread_enables(), 4.0625)
    with pytest.raises(BenchError, match="never switched"):
        output.min_pulse_frac(time, np.full_like(time, VCC - SWING), clk_n, tap, enable, LOGIC / 2)


def test_lost_burst_fails():
    time, clk_p, clk_n, tap, enable = outputs(spread_enables(), 4.0625, stop=120 * PERIOD)
    enable = np.maximum(enable, LOGIC * smooth_step(time, 100 * PERIOD) * (time < 104 * PERIOD))
    with pytest.raises(BenchError, match="bursts"):
        output.min_pulse_frac(time, clk_p, clk_n, tap, enable, LOGIC / 2)


def test_enables_at_one_phase_fail():
    enables = [10 * PERIOD + index * 9 * PERIOD for index in range(8)]
    with pytest.raises(BenchError, match="untried"):
        measure(outputs(enables, 4))


def test_garbled_vectors_fail():
    time, clk_p, clk_n, tap, enable = outputs(spread_enables(), 4.0625)
    with pytest.raises(BenchError):
        output.min_pulse_frac(time, clk_p[:-1], clk_n, tap, enable, LOGIC / 2)
    broken = clk_p.copy()
    broken[50] = np.nan
    with pytest.raises(BenchError):
        output.min_pulse_frac(time, broken, clk_n, tap, enable, LOGIC / 2)
    with pytest.raises(BenchError, match="never rises"):
        output.min_pulse_frac(time, clk_p, clk_n, tap, np.zeros_like(time), LOGIC / 2)


def test_stopped_ring_fails():
    time, clk_p, clk_n, tap, enable = outputs(spread_enables(), 4.0625)
    with pytest.raises(BenchError, match="ring does not run"):
        output.min_pulse_frac(time, clk_p, clk_n, np.zeros_like(time), enable, LOGIC / 2)


def test_bursts_and_phase_gap():
    assert output.bursts(np.array([]), PERIOD) == 0
    assert output.bursts(np.array([0, 0.5, 1, 4, 4.5]) * PERIOD, PERIOD) == 2
    falls = np.arange(0, 20) * PERIOD
    assert output.phase_gap(np.array([1.0, 2.25, 3.5, 4.75]) * PERIOD, falls, PERIOD) == pytest.approx(0.25)
    assert output.phase_gap(np.array([1.1, 2.1]) * PERIOD, falls, PERIOD) == pytest.approx(1.0)


def test_deck_needs_its_tokens(tmp_path, monkeypatch):
    corner = {"header": "h.sp", "netlist": "n.sp"}
    text = output.deck_text(corner, "cells.sp", "start.sp", 5, 1.4, PERIOD, 40e-9)
    assert "xtie_band0 band0 vddl 0 sg13g2_tiehi" in text
    assert "xtie_band1 band1 vddl 0 sg13g2_tielo" in text
    assert "xtie_band2 band2 vddl 0 sg13g2_tiehi" in text
    assert "%" not in text.split(".control")[0]
    broken = tmp_path / "output.sp"
    broken.write_text(output.DECK.read_text().replace("%BAND%", "4"))
    monkeypatch.setattr(output, "DECK", broken)
    with pytest.raises(BenchError, match="%BAND%"):
        output.deck_text(corner, "cells.sp", "start.sp", 5, 1.4, PERIOD, 40e-9)


class FakeBench(output.Bench):
    def __init__(self, law):
        self.law = law
        self.runs = 0

    def frequency(self, band, vctrl):
        self.runs += 1
        return self.law(band, vctrl), 1.45


def test_search_moves_band_and_meets_the_target():
    bench = FakeBench(lambda band, vctrl: 2.0e9 * 1.12 ** band * (1 + 0.9 * (vctrl - 1.45)))
    band, vctrl, frequency = bench.search()
    assert band == 4
    assert frequency == pytest.approx(output.TARGET, rel=output.NEAR)
    bench = FakeBench(lambda band, vctrl: 1.5e9 * 1.12 ** band * (1 + 0.9 * (vctrl - 1.45)))
    band, _, frequency = bench.search()
    assert band == 6
    assert frequency == pytest.approx(output.TARGET, rel=output.NEAR)


def test_search_without_a_band_fails():
    bench = FakeBench(lambda band, vctrl: 1.0e9 + 0.1e9 * band)
    with pytest.raises(BenchError, match="no band"):
        bench.search()


LOG = """Circuit: output bench

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vcc                                        2.5
vctrl                                    1.466
xout.clear_h                           2.49995
xvco.xq1#int                              0.8
vcc#branch                          -0.0196232

 Reference value :  0.00000e+00
"""


def test_initial_nodesets_from_the_log():
    cards = output.initial_nodesets(LOG, ("vctrl",)).splitlines()
    assert cards == [".nodeset v(vcc)=2.5", ".nodeset v(xout.clear_h)=2.49995"]


def test_initial_nodesets_missing_or_garbled_fail():
    with pytest.raises(BenchError, match="no initial"):
        output.initial_nodesets("Circuit: output bench\n")
    with pytest.raises(BenchError, match="unparsed"):
        output.initial_nodesets(LOG.replace("2.49995", "nan?"))
    with pytest.raises(BenchError, match="not finite"):
        output.initial_nodesets(LOG.replace("2.49995", "nan"))
    with pytest.raises(BenchError, match="unparsed line"):
        output.initial_nodesets(LOG.replace("2.49995", "2.49995 extra"))
