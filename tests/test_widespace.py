import importlib.util
import pathlib

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("widespace", ROOT / "layout" / "widespace.py")
widespace = importlib.util.module_from_spec(spec)
spec.loader.exec_module(widespace)

METAL1 = (8, 0)
METAL2 = (10, 0)


def write(path, boxes, name="cell"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, (x1, y1, x2, y2) in boxes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def two_lines(path, lower, upper, gap, length=4.0, layer=METAL1):
    """A line `lower` um wide along y = 0 and one `upper` um wide `gap` um above it."""
    top = lower + gap
    return write(path, [(layer, (0, 0, length, lower)), (layer, (0, top, length, top + upper))])


def found(path, rule):
    return widespace.check(path)[1][rule]


def test_wide_lines_closer_than_the_rule_are_found_once(tmp_path):
    path = two_lines(tmp_path / "a.gds", 0.5, 0.6, 0.20)
    assert found(path, "M1.e") == [(2.0, 0.6)]


def test_wide_line_below_or_above_the_narrow_one(tmp_path):
    assert len(found(two_lines(tmp_path / "a.gds", 0.6, 0.2, 0.20), "M1.e")) == 1
    assert len(found(two_lines(tmp_path / "b.gds", 0.2, 0.6, 0.20), "M1.e")) == 1


def test_space_of_the_rule_passes(tmp_path):
    assert found(two_lines(tmp_path / "a.gds", 0.5, 0.6, 0.22), "M1.e") == []


def test_lines_no_wider_than_the_bound_pass(tmp_path):
    assert found(two_lines(tmp_path / "a.gds", 0.3, 0.3, 0.20), "M1.e") == []
    assert len(found(two_lines(tmp_path / "b.gds", 0.3, 0.31, 0.20), "M1.e")) == 1


def test_run_of_the_bound_passes_and_longer_fails(tmp_path):
    assert found(two_lines(tmp_path / "a.gds", 0.6, 0.6, 0.20, length=1.0), "M1.e") == []
    assert len(found(two_lines(tmp_path / "b.gds", 0.6, 0.6, 0.20, length=1.01), "M1.e")) == 1


def test_upper_metals_use_their_own_space(tmp_path):
    path = two_lines(tmp_path / "a.gds", 0.5, 0.5, 0.22, layer=METAL2)
    assert len(found(path, "M2.e")) == 1
    assert found(path, "M1.e") == []
    assert found(two_lines(tmp_path / "b.gds", 0.5, 0.5, 0.24, layer=METAL2), "M2.e") == []


def test_very_wide_lines_need_the_larger_space(tmp_path):
    path = two_lines(tmp_path / "a.gds", 11.0, 11.0, 0.5, length=12.0)
    assert len(found(path, "M1.f")) == 1
    assert found(path, "M1.e") == []


def test_one_wide_line_alone_passes(tmp_path):
    path = write(tmp_path / "a.gds", [(METAL1, (0, 0, 4, 0.6))])
    assert all(places == [] for places in widespace.check(path)[1].values())


def test_report_and_exit_status(tmp_path, capsys):
    bad = two_lines(tmp_path / "bad.gds", 0.5, 0.6, 0.20)
    good = two_lines(tmp_path / "good.gds", 0.5, 0.6, 0.22)
    assert widespace.main([str(good)]) == 0
    assert widespace.main([str(good), str(bad)]) == 1
    out = capsys.readouterr().out
    assert "cell M1.e 1\n  cell M1.e at (2.000, 0.600)" in out


def test_missing_or_garbled_file_fails(tmp_path, capsys):
    with pytest.raises(widespace.SpaceError):
        widespace.check(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n")
    with pytest.raises(widespace.SpaceError):
        widespace.check(garbled)
    assert widespace.main([str(garbled)]) == 1
    assert widespace.main([]) == 2


def test_rule_values_are_the_kits():
    values = widespace.kit_values()
    assert values["M1_e"] == (0.22, 0.3, 1.0)
    assert values["Mn_e"] == (0.24, 0.39, 1.0)
    assert values["M1_f"] == (0.6, 10.0, 10.0)


def test_missing_or_incomplete_rule_values_fail(tmp_path):
    with pytest.raises(widespace.SpaceError):
        widespace.kit_values(tmp_path / "none.json")
    partial = tmp_path / "partial.json"
    partial.write_text('{"drc_rules": {"M1_e": 0.22, "M1_e_w": 0.3}}')
    with pytest.raises(widespace.SpaceError):
        widespace.kit_values(partial)
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"drc_rules": ')
    with pytest.raises(widespace.SpaceError):
        widespace.kit_values(garbled)
