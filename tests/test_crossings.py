import pytest

from bogvco import crossings
from bogvco.spice import BenchError

CONFIGURATION = """include = "signoff/bogvco.toml"

[[spec]]
name = "detector_hold_trip"
figure = "detector.hold_trip_ns"
min = 1.1

[[spec]]
name = "crossing_ring_swing"
figure = "blk_vco.tap_swing_mv"
min = 250
unit = "mV"
corners = ["ss_cold", "ff_hot"]
reason = "a known case"

[[spec]]
name = "crossing_divider_ratio"
figure = "blk_divider.n_2g5"
min = 19.9
max = 20.1
corners = ["ff_wcs"]
reason = "a known case"
"""

VALUES = """row,where,value,unit,netlist
detector_hold_trip,tt,1.56,ns,schematic
crossing_ring_swing,tt,100,mV,schematic
crossing_ring_swing,ss_cold,300,mV,schematic
crossing_ring_swing,ff_hot,260,mV,schematic
crossing_divider_ratio,tt,20.0,,schematic
crossing_divider_ratio,ff_wcs,20.004,,schematic
"""


def test_only_crossing_rows_are_read():
    rows = crossings.read_rows(CONFIGURATION)
    assert [row["name"] for row in rows] == ["crossing_ring_swing", "crossing_divider_ratio"]
    assert rows[0]["corners"] == ["ss_cold", "ff_hot"]
    assert rows[1]["min"] == 19.9 and rows[1]["max"] == 20.1


def test_rows_are_judged_at_their_own_corners_only():
    results = crossings.judge(crossings.read_rows(CONFIGURATION), crossings.read_values(VALUES))
    assert [(result["row"], result["corner"]) for result in results] == [
        ("crossing_ring_swing", "ss_cold"), ("crossing_ring_swing", "ff_hot"), ("crossing_divider_ratio", "ff_wcs")]
    assert all(result["verdict"] == "met" for result in results)
    assert crossings.misses(results) == []


@pytest.mark.parametrize("low, high", [(240, 300), (300, 240)])
def test_a_low_value_misses_in_either_corner(low, high):
    values = VALUES.replace("ss_cold,300", f"ss_cold,{low}").replace("ff_hot,260", f"ff_hot,{high}")
    results = crossings.judge(crossings.read_rows(CONFIGURATION), crossings.read_values(values))
    missed = crossings.misses(results)
    assert len(missed) == 1
    assert missed[0]["value"] == 240
    assert missed[0]["corner"] == ("ss_cold" if low == 240 else "ff_hot")


def test_both_bounds_are_judged():
    rows = crossings.read_rows(CONFIGURATION)
    for value, verdict in (("20.2", "missed"), ("19.8", "missed"), ("20.1", "met")):
        results = crossings.judge(rows, crossings.read_values(VALUES.replace("ff_wcs,20.004", f"ff_wcs,{value}")))
        assert results[-1]["verdict"] == verdict


def test_a_corner_without_a_value_is_missing():
    values = VALUES.replace("crossing_ring_swing,ff_hot,260,mV,schematic\n", "")
    missed = crossings.misses(crossings.judge(crossings.read_rows(CONFIGURATION), crossings.read_values(values)))
    assert [(result["corner"], result["verdict"], result["value"]) for result in missed] == [("ff_hot", "missing", None)]


def test_garbled_values_fail():
    with pytest.raises(BenchError, match="not a number"):
        crossings.read_values(VALUES.replace("ss_cold,300", "ss_cold,failed"))
    with pytest.raises(BenchError, match="twice"):
        crossings.read_values(VALUES + "crossing_ring_swing,ss_cold,310,mV,schematic\n")
    with pytest.raises(BenchError, match="columns"):
        crossings.read_values("name,value\nx,1\n")
    with pytest.raises(BenchError, match="finite"):
        crossings.read_values(VALUES.replace("ss_cold,300", "ss_cold,nan"))


def test_rows_without_corners_limits_or_reason_fail():
    with pytest.raises(BenchError, match="corners"):
        crossings.read_rows(CONFIGURATION.replace('corners = ["ff_wcs"]\n', ""))
    with pytest.raises(BenchError, match="limit"):
        crossings.read_rows(CONFIGURATION.replace("min = 250\n", ""))
    with pytest.raises(BenchError, match="reason"):
        crossings.read_rows(CONFIGURATION.replace('reason = "a known case"\n', "", 1))
    with pytest.raises(BenchError, match="no crossing rows"):
        crossings.read_rows('include = "signoff/bogvco.toml"\n')


def test_main_fails_on_a_miss_and_on_a_missing_file(tmp_path, capsys):
    configuration = tmp_path / "crossings.toml"
    configuration.write_text(CONFIGURATION)
    values = tmp_path / "values.csv"
    values.write_text(VALUES)
    assert crossings.main(["--configuration", str(configuration), "--values", str(values)]) == 0
    assert "crossing_ring_swing" in capsys.readouterr().out
    values.write_text(VALUES.replace("ff_hot,260", "ff_hot,200"))
    assert crossings.main(["--configuration", str(configuration), "--values", str(values)]) == 1
    assert crossings.main(["--configuration", str(configuration), "--values", str(tmp_path / "none.csv")]) == 1
