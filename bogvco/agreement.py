"""The behavioural loop's response to the lock bench's phase step, for the comparison with the
transistors."""

import pathlib

import numpy as np

from . import behaviour, blocks, measure, spice
from .spice import BenchError

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "model" / "step.sp"
PARTS = (ROOT / "model" / "divider.sp", ROOT / "model" / "detector.sp")
STEP = 25e-12
PERIOD = 8e-9
PUMP_STOP = 40e-9
ALIGNED_EDGE = 12e-9
CLEAR_END = 1.5e-9


def pump_figures(runs, code, vhold):
    """Charge gain and in-lock pulse of the pump at one code, with the filter held at vhold."""
    bits = {f"bit{bit}": (code >> bit) & 1 for bit in range(3)}
    plot = runs.run("pump", before=f".csparam run_stop={PUMP_STOP:.4g}", vhold=vhold,
                    offset=blocks.OFFSET, **bits)
    time = spice.vector(plot, "time")
    current = spice.vector(plot, "i(vq)")
    ahead = blocks.charge(time, current, *blocks.AHEAD_WINDOW)
    behind = blocks.charge(time, current, *blocks.BEHIND_WINDOW)
    gain = blocks.charge_gain(ahead, behind, blocks.OFFSET)
    pulse = blocks.pulse_width(time, spice.vector(plot, "v(up)"), spice.vector(plot, "v(dn)"),
                               0.5 * runs.corner["vddl"], ALIGNED_EDGE - 0.3e-9, ALIGNED_EDGE + 2e-9)
    return gain, pulse


def block_figures(corner, code, vhold):
    """The figures that the step model needs, from the model bench's own decks at this corner."""
    runs = blocks.Corner(corner)
    gain, pulse = pump_figures(runs, code, vhold)
    return {"gain": gain, "pulse_width": pulse, "divider_latency": blocks.divider_latency(runs)}


def oscillator_text(table):
    controls, frequencies = table
    if len(controls) != len(frequencies) or len(controls) < 2 or np.any(np.diff(controls) <= 0):
        raise BenchError("the tuning table needs two or more points at rising vctrl")
    return (".model oscillator d_osc(cntl_array=[" + " ".join(f"{value:.6g}" for value in controls)
            + "]\n+ freq_array=[" + " ".join(f"{value:.8g}" for value in frequencies)
            + "]\n+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)\n")


def corner_text(figures):
    for name, value in figures.items():
        if not (np.isfinite(value) and value > 0):
            raise BenchError(f"{name} of {value} is not a positive figure")
    for name in ("pulse_width", "divider_latency"):
        if figures[name] > 4e-9:
            raise BenchError(f"{name} of {figures[name]} s is out of range")
    return "".join(f".param {name}={value:.6g}\n" for name, value in figures.items())


class Model:
    def __init__(self, corner, figures, table, vctrl, folder):
        self.corner = corner
        self.folder = pathlib.Path(folder)
        self.figures = figures
        self.table = table
        self.vctrl = vctrl
        self.cpu = {}
        self.filter = behaviour.filter_nodes(pathlib.Path(corner["netlist"]).read_text())

    def simulate(self, name, reference_delay, stop):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for path in PARTS:
            link = folder / path.name
            if link.is_symlink() or link.exists():
                link.unlink()
            link.symlink_to(path)
        (folder / "kit.sp").write_text(f".include {self.corner['header']}\n.include {self.corner['netlist']}\n")
        (folder / "corner.sp").write_text(corner_text(self.figures))
        (folder / "oscillator.sp").write_text(oscillator_text(self.table))
        nodes = ["vctrl"] + [f"xfilter.{node}" for node in self.filter]
        # 1.234 ps keeps the last time point off an oscillator or reference edge
        (folder / "run.sp").write_text(
            f".param ref_frequency={1 / PERIOD:.6g} ref_delay={reference_delay:.6e} clear_end={CLEAR_END:.6e}\n"
            f".csparam tran_step={STEP:.6e}\n.csparam tran_stop={stop + 1.234e-12:.6e}\n"
            + "".join(f".ic v({node})={self.vctrl:.6f}\n" for node in nodes))
        usage = {}
        spice.run(DECK.read_text(), folder, "step", cpu=usage)
        self.cpu[name] = usage["step"]
        return spice.read_raw(folder / "step.raw")[0]

    def first_divided_edge(self, ahead):
        """The first divided edge that leaves room for the step after clr falls. The reference
        stays away, and the pump stays off up to that edge."""
        plot = self.simulate("first_edge", 1.0, 20e-9)
        edges = measure.crossings(spice.vector(plot, "time"), spice.vector(plot, "v(div_a)"), 0.5)
        if np.any((edges > CLEAR_END) & (edges <= CLEAR_END + ahead + 0.2e-9)):
            raise BenchError("a divided edge of the model falls between the clear and the step")
        edges = edges[edges > CLEAR_END + ahead + 0.2e-9]
        if edges.size == 0:
            raise BenchError("no divided edge in the model within 20 ns")
        return float(edges[0])

    def phase_errors(self, ahead, cycles):
        """Phase error per reference cycle after a step of the reference ahead of the first
        divided edge, over the given number of cycles."""
        first = self.first_divided_edge(ahead)
        plot = self.simulate("step", first - ahead, first + (cycles + 0.6) * PERIOD)
        time = spice.vector(plot, "time")
        reference = measure.crossings(time, spice.vector(plot, "v(ref)"), 0.5 * self.corner["vddl"])
        divided = measure.crossings(time, spice.vector(plot, "v(div_a)"), 0.5)
        return measure.phase_errors(reference, divided)

