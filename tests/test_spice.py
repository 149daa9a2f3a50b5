import numpy as np
import pytest

from bogvco import spice
from bogvco.spice import BenchError

RC_DECK = """rc step
v1 in 0 pulse(0 1 0 1p 1p 1 2)
r1 in out 1k
c1 out 0 1p
.control
tran 1p 5n
write rc.raw v(out) v(in)
.endc
.end
"""


def test_rc_step_has_its_known_time_constant(tmp_path):
    spice.run(RC_DECK, tmp_path, "rc")
    plot = spice.read_raw(tmp_path / "rc.raw")[0]
    time = spice.vector(plot, "time")
    out = spice.vector(plot, "v(out)")
    assert np.interp(1e-9, time, out) == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert np.interp(2e-9, time, out) == pytest.approx(1 - np.exp(-2), abs=0.01)


def test_a_failing_deck_is_an_error(tmp_path):
    with pytest.raises(BenchError):
        spice.run("broken\nr1 a 0 nokit_resistor_model\n.control\nop\n.endc\n.end\n", tmp_path, "broken")


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(BenchError):
        spice.read_raw(tmp_path / "none.raw")


def test_cut_off_raw_file_fails(tmp_path):
    spice.run(RC_DECK, tmp_path, "rc")
    data = (tmp_path / "rc.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[: len(data) - 100])
    with pytest.raises(BenchError):
        spice.read_raw(tmp_path / "cut.raw")


def test_garbled_header_fails(tmp_path):
    (tmp_path / "bad.raw").write_text("Title: x\nNo. Variables: two\nBinary:\n")
    with pytest.raises(BenchError):
        spice.read_raw(tmp_path / "bad.raw")


def test_missing_vector_fails():
    with pytest.raises(BenchError):
        spice.vector({"time": np.arange(3.0)}, "v(out)")
    with pytest.raises(BenchError):
        spice.vector({"v(out)": np.array([0.0, np.nan])}, "v(out)")


DIVIDER_DECK = """divider
v1 top 0 3
r1 top mid 1k
r2 mid 0 2k
.control
op
write op.raw
.endc
.end
"""


def test_nodesets_carry_the_operating_point(tmp_path):
    spice.run(DIVIDER_DECK, tmp_path, "op")
    text = spice.nodesets(spice.read_raw(tmp_path / "op.raw")[0], exclude=["top"])
    assert ".nodeset v(mid)=2\n" in text
    assert "v(top)" not in text
    assert ".ic v(mid)=2\n" in spice.nodesets(spice.read_raw(tmp_path / "op.raw")[0], card=".ic")
    assert "#" not in spice.nodesets({"v(a#inner)": np.array([1.0]), "v(b)": np.array([2.0])})
    with pytest.raises(BenchError):
        spice.nodesets({"time": np.arange(3.0)})


def test_cpu_minutes_count_the_simulations(tmp_path):
    before = spice.cpu_minutes()
    spice.run(RC_DECK.replace("tran 1p 5n", "tran 1p 5n 0 1p"), tmp_path, "rc")
    after = spice.cpu_minutes()
    assert after > before
    assert after - before < 1.0


def test_each_run_keeps_its_own_cpu_time(tmp_path):
    cpu = {}
    before = spice.cpu_minutes()
    spice.run(RC_DECK.replace("tran 1p 5n", "tran 1p 5n 0 1p"), tmp_path, "long", cpu=cpu)
    spice.run(RC_DECK.replace("tran 1p 5n", "tran 1p 5n 0 100p"), tmp_path, "short", cpu=cpu)
    total = spice.cpu_minutes() - before
    assert set(cpu) == {"long", "short"}
    assert cpu["long"] > cpu["short"] > 0
    assert cpu["long"] + cpu["short"] <= total + 1e-6


FAILING_OP = """failing operating point
v1 a 0 1
r1 a b 1k
d1 b 0 dmod
.model dmod d
.options noopiter gminsteps=0 srcsteps=0
.control
op
echo run end
.endc
.end
"""


def test_a_failed_analysis_passes_only_with_tolerate_and_the_end_marker(tmp_path):
    with pytest.raises(BenchError):
        spice.run(FAILING_OP, tmp_path, "plain")
    with pytest.raises(BenchError):
        spice.run(FAILING_OP, tmp_path, "tolerated", tolerate=True)
    log = spice.run(FAILING_OP, tmp_path, "marked", tolerate=True, finished="run end")
    assert "could not be simulated" in log.read_text()
    with pytest.raises(BenchError):
        spice.run(FAILING_OP.replace("echo run end\n", ""), tmp_path, "cut", tolerate=True, finished="run end")


def test_fill_names_a_missing_or_left_placeholder():
    assert spice.fill("r1 a 0 %R%\n* %NOTE%\n", {"R": 1}, {"NOTE": "x", "UNUSED": 2}) == "r1 a 0 1\n* x\n"
    with pytest.raises(BenchError, match="%BIT0%"):
        spice.fill("x %A% %BIT0%\n", {"A": 1})
    with pytest.raises(BenchError, match="%B%"):
        spice.fill("x %A%\n", {"A": 1, "B": 2})
