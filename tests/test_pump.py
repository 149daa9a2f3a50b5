import numpy as np
import pytest

from bogvco import pump
from bogvco.spice import BenchError

PERIOD = 8e-9
LEVEL = 0.6
GAIN = 50e-6
GRID = np.arange(-200e-12, 201e-12, 100e-12)


def line(offsets, zero, gain=GAIN):
    return gain * (np.asarray(offsets) - zero)


def test_known_charge_gives_its_zero():
    zero, slope = pump.zero_crossing(GRID, line(GRID, -37e-12))
    assert zero == pytest.approx(-37e-12, abs=0.01e-12)
    assert slope == pytest.approx(GAIN, rel=1e-6)


def test_zero_between_unequal_slopes():
    charges = np.where(GRID < 0, 40e-6 * GRID, 60e-6 * GRID) - 1.2e-15
    zero, slope = pump.zero_crossing(GRID, charges)
    assert zero == pytest.approx(20e-12, abs=0.01e-12)
    assert slope == pytest.approx(60e-6, rel=1e-6)


def test_order_of_the_cycles_does_not_matter():
    charges = line(GRID, 55e-12)
    forward = pump.zero_crossing(GRID, charges)
    backward = pump.zero_crossing(GRID[::-1], charges[::-1])
    shuffled = [3, 0, 4, 1, 2]
    mixed = pump.zero_crossing(GRID[shuffled], charges[shuffled])
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx(mixed)
    assert forward[0] == pytest.approx(55e-12, abs=0.01e-12)


def test_swapped_sign_fails():
    with pytest.raises(BenchError, match="does not rise"):
        pump.zero_crossing(GRID, -line(GRID, -37e-12))


def test_zero_outside_the_points_fails():
    with pytest.raises(BenchError, match="no zero"):
        pump.zero_crossing(GRID, line(GRID, 300e-12))
    with pytest.raises(BenchError, match="no zero"):
        pump.zero_crossing(GRID, line(GRID, -300e-12))


def test_bad_points_fail():
    with pytest.raises(BenchError):
        pump.zero_crossing(GRID, line(GRID, 0)[:-1])
    with pytest.raises(BenchError):
        pump.zero_crossing(GRID[:1], line(GRID[:1], 0))
    charges = line(GRID, 0)
    charges[2] = np.nan
    with pytest.raises(BenchError):
        pump.zero_crossing(GRID, charges)
    with pytest.raises(BenchError, match="same offset"):
        pump.zero_crossing(np.array([0.0, 0.0, 1e-10]), np.array([-1e-15, 0.0, 1e-15]))


def test_only_the_last_cycle_of_each_offset_counts():
    offsets = schedule()
    charges = line(offsets, 25e-12)
    charges[0::2] += 3e-15
    kept_offsets, kept_charges, change = pump.held_offsets(offsets, charges)
    assert kept_offsets == pytest.approx(GRID)
    assert kept_charges == pytest.approx(line(GRID, 25e-12))
    assert change == pytest.approx(3e-15)
    zero, _ = pump.zero_crossing(kept_offsets, kept_charges)
    assert zero == pytest.approx(25e-12, abs=0.01e-12)


def test_held_offsets_need_whole_groups_of_one_offset():
    offsets = schedule()
    charges = line(offsets, 0)
    with pytest.raises(BenchError, match="groups"):
        pump.held_offsets(offsets[:-1], charges[:-1])
    moved = offsets.copy()
    moved[3] += 20e-12
    with pytest.raises(BenchError, match="moves"):
        pump.held_offsets(moved, charges)


def trapezoids(time, rises, width=4e-9, edge=100e-12, high=1.2):
    value = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge, 0, 1)
        down = np.clip((time - rise - width) / edge, 0, 1)
        value = np.maximum(value, high * (up - down))
    return value


def ramp(time, start, edge=50e-12):
    return np.clip((time - start) / edge, 0, 1)


def synthetic_run(offsets, zero, cycles=pump.CYCLES):
    """Reference edges at k periods, divided edges offset from them, and a pump current whose
    net charge in each cycle is GAIN times (offset - zero), UP and DN as pulses of 50 uA."""
    time = np.arange(0, cycles * PERIOD + 1e-9, 2e-12)
    reference = np.arange(cycles) * PERIOD + 0.2e-9
    divided = reference + np.asarray(offsets)
    current = np.zeros_like(time)
    for ref_edge, div_edge, offset in zip(reference, divided, offsets):
        start = min(ref_edge, div_edge)
        up = 0.5e-9 + (offset - zero) / 2
        down = 0.5e-9 - (offset - zero) / 2
        current += GAIN * (ramp(time, start) - ramp(time, start + up))
        current -= GAIN * (ramp(time, start) - ramp(time, start + down))
    return time, trapezoids(time, reference), trapezoids(time, divided), current


def schedule(grid=GRID):
    """Offsets of every cycle of the deck, each held for two cycles."""
    return np.repeat(grid, pump.HELD)


def test_cycle_figures_give_offsets_and_charges():
    offsets = schedule()
    time, reference, divided, current = synthetic_run(offsets, -30e-12)
    found, charges = pump.cycle_figures(time, reference, divided, current, LEVEL, PERIOD)
    assert found == pytest.approx(offsets, abs=0.5e-12)
    assert charges == pytest.approx(line(offsets, -30e-12), abs=0.02e-15)
    zero, _ = pump.zero_crossing(*pump.held_offsets(found, charges)[:2])
    assert zero == pytest.approx(-30e-12, abs=1e-12)


def test_swapped_clocks_turn_the_offsets_over():
    offsets = schedule()
    time, reference, divided, current = synthetic_run(offsets, -30e-12)
    found, _ = pump.cycle_figures(time, divided, reference, current, LEVEL, PERIOD)
    assert found == pytest.approx(-offsets, abs=0.5e-12)


def test_missing_edge_fails():
    offsets = schedule()
    time, reference, divided, current = synthetic_run(offsets, 0)
    cut = (time > 4 * PERIOD - 1e-9) & (time < 4 * PERIOD + 5e-9)
    reference[cut] = 0
    with pytest.raises(BenchError, match="cycle 4"):
        pump.cycle_figures(time, reference, divided, current, LEVEL, PERIOD)


def test_short_run_fails():
    offsets = schedule()
    time, reference, divided, current = synthetic_run(offsets, 0)
    keep = time < (pump.CYCLES - 1) * PERIOD
    with pytest.raises(BenchError, match="before its last cycle"):
        pump.cycle_figures(time[keep], reference[keep], divided[keep], current[keep], LEVEL, PERIOD)


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: pump", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tunknown" for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    path.write_bytes(("\n".join(header) + "\n").encode() + data.tobytes())


def run_vectors(zero, hold_high=False):
    offsets = schedule()
    time, reference, divided, current = synthetic_run(offsets, zero)
    hold = np.zeros_like(time)
    if hold_high:
        hold[time > 5 * PERIOD] = 1.2
    return {"time": time, "v(ref)": reference, "v(div)": divided, "v(hold)": hold,
            "v(tri)": hold.copy(), "i(vq)": current, "v(vctrl)": np.full_like(time, 1.46)}


def test_analyse_reads_the_run(tmp_path):
    write_raw(tmp_path / "pump.raw", run_vectors(45e-12))
    figures = pump.analyse(tmp_path, 1.2)
    assert figures["static_phase_error_ps"] == pytest.approx(45, abs=0.5)
    assert figures["charge_gain_ua"] == pytest.approx(50, rel=0.02)
    assert figures["pair_change_fc"] == pytest.approx(0, abs=0.1)


def test_analyse_fails_when_the_hold_sets(tmp_path):
    write_raw(tmp_path / "pump.raw", run_vectors(0, hold_high=True))
    with pytest.raises(BenchError, match="hold or tri"):
        pump.analyse(tmp_path, 1.2)


def test_analyse_fails_on_missing_or_garbled_output(tmp_path):
    with pytest.raises(BenchError):
        pump.analyse(tmp_path, 1.2)
    (tmp_path / "pump.raw").write_text("Title: pump\nNo. Variables: x\nBinary:\n")
    with pytest.raises(BenchError):
        pump.analyse(tmp_path, 1.2)
    vectors = run_vectors(0)
    del vectors["i(vq)"]
    write_raw(tmp_path / "pump.raw", vectors)
    with pytest.raises(BenchError, match="i\\(vq\\)"):
        pump.analyse(tmp_path, 1.2)


def test_deck_takes_the_code_and_the_lock_vctrl(tmp_path):
    corner = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    text = pump.deck_text(corner, tmp_path / "extra.sp", 1.461, 4, 0.234e-9)
    assert ".param bit0=0 bit1=0 bit2=1" in text
    assert "vlock=1.4610" in text
    assert ".param align=2.3400e-10" in text
    assert "%" not in text
    text = pump.deck_text(corner, tmp_path / "extra.sp", 1.5, 3, 0.234e-9)
    assert ".param bit0=1 bit1=1 bit2=0" in text


def test_deck_without_a_token_fails(tmp_path, monkeypatch):
    deck = tmp_path / "pump.sp"
    deck.write_text(pump.DECK.read_text().replace("%VLOCK%", "1.5"))
    monkeypatch.setattr(pump, "DECK", deck)
    corner = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    with pytest.raises(BenchError, match="%VLOCK%"):
        pump.deck_text(corner, tmp_path / "extra.sp", 1.461, 4, 0.234e-9)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert pump.main([]) == 1
    assert "pump bench failed" in capsys.readouterr().err


def test_unknown_corner_fails(monkeypatch, tmp_path, capsys):
    settings = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path),
                "SIGNOFF_CORNER": "sf", "SIGNOFF_VDD": "2.5", "SIGNOFF_TEMP": "27", "SIGNOFF_VDDL": "1.2"}
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    assert pump.main([]) == 1
    assert "no lock vctrl" in capsys.readouterr().err
