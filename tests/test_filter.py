import math

import pytest

from bogvco import filter as loop_filter
from bogvco import spice
from bogvco.spice import BenchError

LOG = """No. of Data Rows : 301
r_kohm = 3.98801
c1_pf = 51.588
c2_pf = 3.23008
c_total_pf = 54.818
zero_khz = 773.598
pole_mhz = 13.1288
cap_ratio = 15.9712
peak_lead_deg = 62.711
Note: Simulation executed from .control section
"""

# ideal parts with a known answer, the larger capacitor in series with the resistor
KNOWN = """.subckt lpf vctrl gnd
r1 vctrl vcap 4k
c1 vcap gnd 50p
c2 vctrl gnd 3p
.ends
"""


def test_figures_are_read_in_order():
    figures = loop_filter.read_figures(LOG)
    assert list(figures) == list(loop_filter.FIGURES)
    assert figures["r_kohm"] == pytest.approx(3.98801)
    assert figures["cap_ratio"] == pytest.approx(15.9712)


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="zero_khz"):
        loop_filter.read_figures(LOG.replace("zero_khz = 773.598\n", ""))


def test_empty_or_garbled_value_fails():
    with pytest.raises(BenchError):
        loop_filter.read_figures(LOG.replace("c2_pf = 3.23008", "c2_pf = "))
    with pytest.raises(BenchError):
        loop_filter.read_figures(LOG.replace("c2_pf = 3.23008", "c2_pf = 3.2x"))
    with pytest.raises(BenchError):
        loop_filter.read_figures(LOG.replace("c2_pf = 3.23008", "c2_pf = nan"))


def test_figure_printed_twice_fails():
    with pytest.raises(BenchError):
        loop_filter.read_figures(LOG + "r_kohm = 4.0\n")


def test_deck_measures_known_filter(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=2.5\n")
    netlist = tmp_path / "cells.sp"
    netlist.write_text(KNOWN)
    log = spice.run(loop_filter.deck_text(header, netlist), tmp_path / "run", "filter")
    figures = loop_filter.read_figures(log.read_text())
    zero = 1 / (2 * math.pi * 4e3 * 50e-12)
    ratio = 50 / 3
    lead = 2 * math.degrees(math.atan(math.sqrt(1 + ratio))) - 90
    assert figures["r_kohm"] == pytest.approx(4.0, rel=1e-3)
    assert figures["c1_pf"] == pytest.approx(50, rel=1e-3)
    assert figures["c2_pf"] == pytest.approx(3, rel=1e-3)
    assert figures["c_total_pf"] == pytest.approx(53, rel=1e-3)
    assert figures["zero_khz"] == pytest.approx(zero / 1e3, rel=1e-3)
    assert figures["pole_mhz"] == pytest.approx(zero * (1 + ratio) / 1e6, rel=1e-3)
    assert figures["cap_ratio"] == pytest.approx(ratio, rel=1e-3)
    assert figures["peak_lead_deg"] == pytest.approx(lead, abs=0.1)


def test_deck_without_its_tokens_fails(monkeypatch, tmp_path):
    deck = tmp_path / "filter.sp"
    deck.write_text("no tokens\n.end\n")
    monkeypatch.setattr(loop_filter, "DECK", deck)
    with pytest.raises(BenchError):
        loop_filter.deck_text("header.sp", "cells.sp")
