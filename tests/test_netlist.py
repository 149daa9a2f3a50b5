import pathlib

import pytest

from bogvco import netlist
from bogvco.spice import BenchError

ROOT = pathlib.Path(__file__).resolve().parent.parent

CELL = """** sch_path: /somewhere/pair.sch
.subckt pair vcc gnd in_p in_n out
*.PININFO vcc:B gnd:B
XQ1 out in_p tail gnd npn13G2 Nx=2
XQ2 vcc in_n tail gnd npn13G2 Nx=2
XM1 tail bias gnd gnd sg13_hv_nmos w=10u
+ l=0.9u ng=2 m=1
.ends
"""


def test_same_circuit_in_another_order_and_spacing():
    reordered = """.subckt pair vcc gnd in_p in_n out
XM1 tail bias gnd  gnd sg13_hv_nmos w=10u l=0.9u ng=2 m=1
XQ2 vcc in_n tail gnd npn13G2 Nx=2
* a comment
XQ1 out in_p tail gnd npn13G2 Nx=2
.ends
"""
    assert netlist.devices(CELL) == netlist.devices(reordered)
    assert ("pair", "XM1 tail bias gnd gnd sg13_hv_nmos w=10u l=0.9u ng=2 m=1") in netlist.devices(CELL)


def test_swapped_nodes_ports_or_sizes_differ():
    swapped = CELL.replace("XQ1 out in_p", "XQ1 in_p out")
    ports = CELL.replace("in_p in_n out", "in_n in_p out")
    size = CELL.replace("w=10u", "w=20u")
    for other in (swapped, ports, size):
        assert netlist.devices(CELL) != netlist.devices(other)


def test_unnamed_nets_are_found():
    assert netlist.unnamed_nets(CELL) == []
    assert netlist.unnamed_nets(CELL.replace("tail gnd npn13G2 Nx=2\nXM1", "net3 gnd npn13G2 Nx=2\nXM1")) == ["net3"]


def test_garbled_netlists_raise():
    with pytest.raises(BenchError):
        netlist.devices("XQ1 out in tail gnd npn13G2\n")
    with pytest.raises(BenchError):
        netlist.devices(".subckt empty a b\n.ends\n")


def test_compare_folders(tmp_path):
    before, after = tmp_path / "before", tmp_path / "after"
    before.mkdir()
    after.mkdir()
    (before / "pair.spice").write_text(CELL)
    (after / "pair.spice").write_text(CELL.replace("/somewhere", "/elsewhere"))
    assert netlist.compare(before, after) == {}
    (after / "pair.spice").write_text(CELL.replace("XQ2 vcc", "XQ2 out"))
    old, new = netlist.compare(before, after)["pair.spice"]
    assert old == [("pair", "XQ2 vcc in_n tail gnd npn13G2 Nx=2")]
    assert new == [("pair", "XQ2 out in_n tail gnd npn13G2 Nx=2")]
    (after / "other.spice").write_text(CELL)
    with pytest.raises(BenchError, match="missing"):
        netlist.compare(before, after)
    with pytest.raises(BenchError):
        netlist.compare(tmp_path / "none", tmp_path / "none")


def test_cell_netlists_have_every_net_named():
    paths = sorted((ROOT / "build" / "xschem").glob("*.spice"))
    cells = sorted(path.stem for path in (ROOT / "xschem").glob("*.sch"))
    assert [path.stem for path in paths] == cells, "run make netlists first"
    for path in paths:
        assert netlist.unnamed_nets(path.read_text()) == [], path.name
