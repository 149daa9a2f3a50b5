import pytest

from bogvco import agreement
from bogvco.spice import BenchError


def test_corner_text_takes_positive_figures_only():
    figures = {"gain": 46.1e-6, "pulse_width": 0.57e-9, "divider_latency": 0.55e-9}
    text = agreement.corner_text(figures)
    assert ".param gain=4.61e-05\n" in text and ".param divider_latency=5.5e-10\n" in text
    for name, value in (("gain", -46.1e-6), ("pulse_width", float("nan")), ("divider_latency", 5e-9)):
        with pytest.raises(BenchError):
            agreement.corner_text(dict(figures, **{name: value}))


def test_oscillator_table_is_the_measured_one_at_the_tap_rate():
    text = agreement.oscillator_text(([0.4, 1.4, 1.5], [1.8e9, 2.8e9, 3.0e9]))
    assert "cntl_array=[0.4 1.4 1.5]" in text and "freq_array=[1.8e+09 2.8e+09 3e+09]" in text
    with pytest.raises(BenchError):
        agreement.oscillator_text(([1.5, 1.4], [3.0e9, 2.8e9]))
    with pytest.raises(BenchError):
        agreement.oscillator_text(([1.4], [2.8e9]))
