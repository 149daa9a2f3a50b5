"""Closed-loop lock bench: the whole PLL on transistors at N = 24."""

import argparse
import pathlib
import re
import resource
import sys

import numpy as np

from . import kit, measure, spice
from .spice import BenchError

ROOT = pathlib.Path(__file__).resolve().parent.parent
REFERENCE = 125e6
RATIO = 24
SWALLOW = RATIO // 2 - 10
PUMP_CODE = 4
STEPS_PER_CYCLE = 50
PHASE_LEAD = 1e-9
WINDOW = 0.15
FITTED_STEP = 50e-12
RELTOL = 1e-3
BLOCKS = ("bias", "vco", "divider", "pfd", "lvlshift", "cp", "lpf", "outbuf")


def levels(band, off, clear=0):
    """Logic outputs as levels, each from a kit tie cell."""
    values = {"rst_n": 1, "preset": 0, "off": off, "arm": 0, "clr": clear, "en": 1}
    for bit in range(3):
        values[f"band{bit}"] = (band >> bit) & 1
        values[f"icp{bit}"] = (PUMP_CODE >> bit) & 1
        values[f"s{bit}"] = (SWALLOW >> bit) & 1
    lines = []
    for name, value in values.items():
        cell = "sg13g2_tiehi" if value else "sg13g2_tielo"
        lines.append(f"xtie_{name} {name} vddl 0 {cell}")
    return "\n".join(lines)


def top_netlist(behavioural, vco_table):
    """The IP's top level with the named blocks swapped for their behavioural stand-ins.

    With both the oscillator and the divider swapped, one oscillator at the divided rate stands
    in for the pair, so that nothing switches at the oscillator's rate. The tap then sits at a
    static level, and the output buffer on it draws its static current only.
    """
    text = (ROOT / "spice" / "pll.sp").read_text()
    for block in behavioural:
        if block not in BLOCKS:
            raise BenchError(f"unknown block {block}")
    chain = "vco" in behavioural and "divider" in behavioural
    for block in behavioural:
        pattern = rf"^(x\S+\s.*\s){block}\s*$"
        if chain and block == "divider":
            text, count = re.subn(pattern, "", text, flags=re.M)
        elif chain and block == "vco":
            text, count = re.subn(rf"^(x\S+\s.*\s)tap_p tap_n {block}\s*$",
                                  r"\g<1>tap_p tap_n div vco_divider_beh", text, flags=re.M)
        else:
            text, count = re.subn(pattern, rf"\g<1>{block}_beh", text, flags=re.M)
        if count != 1:
            raise BenchError(f"block {block} found {count} times in the top level")
    if "vco" in behavioural:
        controls = " ".join(f"{value:.6g}" for value in vco_table[0])
        frequencies = " ".join(f"{value:.6g}" for value in vco_table[1])
        if chain:
            divided = " ".join(f"{value / RATIO:.6g}" for value in vco_table[1])
            text += f"""
.subckt vco_divider_beh vcc vddl gnd vctrl vmid band0 band1 band2 ib_dac ib_vtoc tap_p tap_n div
* one oscillator at the divided rate: its phase is the oscillator's phase over N
aosc vctrl divided oscillator
.model oscillator d_osc(cntl_array=[{controls}] freq_array=[{divided}]
+ duty_cycle=0.5 init_phase=180 rise_delay=1e-12 fall_delay=1e-12)
adac [divided] [level] unit_dac
.model unit_dac dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=50p t_fall=50p)
ediv div gnd poly(2) vddl gnd level gnd 0 0 0 0 1
etap_p tap_p gnd vcc gnd 1
etap_n tap_n gnd poly(1) vcc gnd -0.3 1
rload_dac ib_dac gnd 40k
rload_vtoc ib_vtoc gnd 40k
.ends
"""
        else:
            text += f"""
.subckt vco_beh vcc vddl gnd vctrl vmid band0 band1 band2 ib_dac ib_vtoc tap_p tap_n
aosc vctrl clock oscillator
.model oscillator d_osc(cntl_array=[{controls}] freq_array=[{frequencies}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
adac [clock] [level] unit_dac
.model unit_dac dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=20p t_fall=20p)
etap_p tap_p gnd poly(2) vcc gnd level gnd -0.3 1 0.3
etap_n tap_n gnd poly(2) vcc gnd level gnd 0 1 -0.3
rload_dac ib_dac gnd 40k
rload_vtoc ib_vtoc gnd 40k
.ends
"""
    return text


class Bench:
    def __init__(self, corner, behavioural=(), vco_table=None):
        self.corner = corner
        self.folder = corner["dir"] / "lock"
        self.behavioural = tuple(behavioural)
        self.vco_table = vco_table
        self.runs = 0
        self.cpu = {}
        self.nodeset = None

    def deck(self, name, band, stop, vctrl, forced, reference_delay, off, saves, clear=0):
        corner = self.corner
        includes = [f".include {corner['header']}", f".include {corner['netlist']}"]
        for block, path in (("vco", "spice/vco.sp"), ("divider", "spice/divider.sp")):
            if block not in self.behavioural:
                includes.append(f".include {ROOT / path}")
        if self.behavioural:
            includes.append(f".include {ROOT / 'model' / 'behavioural.sp'}")
        top = self.folder / "pll_top.sp"
        top.write_text(top_netlist(self.behavioural, self.vco_table))
        includes.append(f".include {top}")
        defined = corner["netlist"].read_text()
        cells = self.folder / "bench_cells.sp"
        cells.write_text(kit.stdcell_text(["sg13g2_tiehi", "sg13g2_tielo"], defined))
        includes.append(f".include {cells}")
        if self.nodeset is not None:
            includes.append(f".include {self.nodeset}")

        period = 1.0 / REFERENCE
        if reference_delay is None:
            reference = "vref ref_source 0 0"
        else:
            reference = (f"vref ref_source 0 pulse(0 {{vddl}} {reference_delay:.6e} 100p 100p "
                         f"{period / 2 - 100e-12:.6e} {period:.6e})")
        if forced:
            control = f"vforce vctrl 0 {vctrl:.6f}"
            initial = ""
        else:
            control = ""
            initial = f".ic v(vctrl)={vctrl:.6f} " + " ".join(
                f"v(xpll.xfilter.{node})={vctrl:.6f}" for node in self.filter_nodes())
        step = 1.0 / (3.6e9 * STEPS_PER_CYCLE)
        if "vco" in self.behavioural and "divider" in self.behavioural:
            step = FITTED_STEP
        # idle latch emitters and the kit flip-flops leave the operating point without a unique
        # solution; 1 Gohm from every node to ground settles it and leaks 1.5 nA from vctrl
        save = " ".join(saves)
        # a behavioural oscillator edge landing exactly on the stop time aborts the run
        stop += 1.234e-12
        return f"""bogvco lock bench {name}
{chr(10).join(includes)}

vcc vcc 0 {{vdd}}
vddl vddl 0 {{vddl}}
{levels(band, off, clear)}

{reference}
rref ref_source ref 50

rclk_p clk_p vcc 50
rclk_n clk_n vcc 50
cpad_p clk_p 0 0.3p
cpad_n clk_n 0 0.3p

xpll vcc vddl 0 ref rst_n band0 band1 band2 icp0 icp1 icp2 s0 s1 s2 preset off arm clr en
+ clk_p clk_n div hold vctrl pll
{control}
{initial}

.options method=trap reltol={RELTOL} rshunt=1e9
.control
tran 1p {stop:.4e} 0 {step:.4e}
write {name}.raw {save}
.endc
.end
"""

    def filter_nodes(self):
        """Inner nodes of the loop filter, which start at the preset voltage too."""
        if "lpf" in self.behavioural:
            return ["zero"]
        text = self.corner["netlist"].read_text()
        match = re.search(r"^\.subckt\s+lpf\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
        if match is None:
            raise BenchError("lpf is not in the netlist")
        ports = {port.lower() for port in match.group(1).split()}
        nodes = set()
        for line in match.group(2).splitlines():
            fields = line.split()
            if not fields or fields[0].startswith("*") or fields[0].startswith("."):
                continue
            for field in fields[1:3]:
                if "=" not in field and field.lower() not in ports:
                    nodes.add(field.lower())
        return sorted(nodes)

    def simulate(self, name, **settings):
        self.folder.mkdir(parents=True, exist_ok=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        spice.run(self.deck(name, **settings), self.folder, name)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.runs += 1
        return spice.read_raw(self.folder / f"{name}.raw")[0]

    def reference_op(self, band, vctrl):
        """Operating point of the open loop, from which every later run starts.

        It is the first point of a transient, because only there do .ic lines hold: the detector's
        flip-flops have no unique DC state, and the loop starts with them cleared.
        """
        self.folder.mkdir(parents=True, exist_ok=True)
        deck = self.deck("reference", band=band, stop=1e-12, vctrl=vctrl, forced=True,
                         reference_delay=None, off=1, saves=[], clear=1)
        deck = deck.replace("write reference.raw \n", "write reference.raw\n")
        clear = kit.flop_clear_lines(self.corner["netlist"].read_text(), "pfd", "xpll.xpfd",
                                     self.corner["vddl"])
        deck = deck.replace("\n.options ", "\n" + clear + ".options ", 1)
        spice.run(deck, self.folder, "reference")
        plot = spice.read_raw(self.folder / "reference.raw")[0]
        start = {name: values[:1] for name, values in plot.items()}
        exclude = ["vctrl"] + [f"xpll.xfilter.{node}" for node in self.filter_nodes()]
        path = self.folder / "initial.sp"
        path.write_text(spice.nodesets(start, exclude, card=".ic"))
        self.nodeset = path

    def open_loop(self, band, vctrl):
        """Tap frequency with the pump tri-stated and vctrl forced."""
        name = f"open_b{band}_{vctrl * 1000:.0f}mv"
        plot = self.simulate(name, band=band, stop=25e-9, vctrl=vctrl, forced=True,
                             reference_delay=None, off=1,
                             saves=["v(xpll.tap_p)", "v(xpll.tap_n)", "v(xpll.vmid)"])
        time = spice.vector(plot, "time")
        tap = spice.vector(plot, "v(xpll.tap_p)") - spice.vector(plot, "v(xpll.tap_n)")
        vmid = float(spice.vector(plot, "v(xpll.vmid)")[-1])
        return measure.frequency(time, tap, 0.0, 10e-9), vmid

    def select_band(self):
        """Band and control voltage for N = 24, from the oscillator's own slope here.

        Returns the band, vctrl, the local slope, vmid and the points measured in that band.
        """
        target = RATIO * REFERENCE
        self.reference_op(4, 1.5)
        _, vmid = self.open_loop(4, 1.5)
        band = 4
        tried = []
        for _ in range(8):
            low_v, high_v = vmid - 0.1, vmid + 0.1
            low_f, _ = self.open_loop(band, low_v)
            high_f, _ = self.open_loop(band, high_v)
            slope = (high_f - low_f) / (high_v - low_v)
            if slope <= 0:
                raise BenchError(f"band {band}: frequency does not rise with vctrl")
            vctrl = low_v + (target - low_f) / slope
            tried.append(band)
            if abs(vctrl - vmid) <= WINDOW:
                points = [(low_v, low_f), (high_v, high_f)]
                for value in (vctrl - 0.03, vctrl + 0.03):
                    points.append((value, self.open_loop(band, value)[0]))
                points.sort()
                local = (points[2][1] - points[1][1]) / (points[2][0] - points[1][0])
                vctrl = points[1][0] + (target - points[1][1]) / local
                return band, vctrl, local, vmid, points
            band += 1 if vctrl > vmid else -1
            if band < 0 or band > 7 or band in tried:
                break
        raise BenchError(f"no band reaches {target / 1e9:.3f} GHz within vmid +- {WINDOW} V; tried {tried}")

    def first_divided_edge(self, band, vctrl):
        plot = self.simulate("first_edge", band=band, stop=14e-9, vctrl=vctrl, forced=False,
                             reference_delay=None, off=1, saves=["v(div)"])
        edges = measure.crossings(spice.vector(plot, "time"), spice.vector(plot, "v(div)"),
                                  0.5 * self.corner["vddl"])
        if edges.size == 0:
            raise BenchError("no divided-clock edge within 14 ns")
        if edges[0] < PHASE_LEAD + 0.2e-9:
            raise BenchError(f"first divided-clock edge at {edges[0] * 1e9:.2f} ns leaves no room for the reference to lead")
        return float(edges[0])

    def settle(self, name, band, vctrl, first_edge, stop):
        return self.simulate(name, band=band, stop=stop, vctrl=vctrl, forced=False,
                             reference_delay=first_edge - PHASE_LEAD, off=0,
                             saves=["v(ref)", "v(div)", "v(xpll.tap_p)", "v(xpll.tap_n)", "v(vctrl)"])


def fitted_table(points):
    """Behavioural oscillator's frequency against vctrl, through the measured points,
    continued at the end slopes."""
    controls = [value for value, _ in points]
    frequencies = [frequency for _, frequency in points]
    low_slope = (frequencies[1] - frequencies[0]) / (controls[1] - controls[0])
    high_slope = (frequencies[-1] - frequencies[-2]) / (controls[-1] - controls[-2])
    controls = [controls[0] - 1.0] + controls + [controls[-1] + 1.0]
    frequencies = ([frequencies[0] - low_slope] + frequencies + [frequencies[-1] + high_slope])
    return controls, [max(frequency, 1e8) for frequency in frequencies]


def edges(plot, vddl):
    time = spice.vector(plot, "time")
    reference = measure.crossings(time, spice.vector(plot, "v(ref)"), 0.5 * vddl)
    divided = measure.crossings(time, spice.vector(plot, "v(div)"), 0.5 * vddl)
    tap = spice.vector(plot, "v(xpll.tap_p)") - spice.vector(plot, "v(xpll.tap_n)")
    return reference, divided, measure.crossings(time, tap, 0.0)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--form", choices=("whole", "split"), default="split",
                        help="whole: one settling run on transistors; split: settling run with the "
                             "oscillator and divider fitted, and ten cycles on transistors")
    parser.add_argument("--stop", type=float, default=1.5e-6)
    options = parser.parse_args(arguments)
    figures = {}
    try:
        corner = spice.corner_from_env()
        bench = Bench(corner)
        band, vctrl, slope, vmid, points = bench.select_band()
        bench.reference_op(band, vctrl)
        first = bench.first_divided_edge(band, vctrl)
        if options.form == "whole":
            reference, divided, oscillator = edges(bench.settle("settle", band, vctrl, first, options.stop),
                                                   corner["vddl"])
            errors = measure.phase_errors(reference, divided)
            figures["phase_error_ps"] = measure.settled_error(errors) * 1e12
            figures["count_error"] = measure.count_error(oscillator, reference[-11:], RATIO)
            figures["correction_pct"] = measure.correction_pct(errors)
            figures["initial_error_ps"] = errors[0] * 1e12
            figures["cpu_settle_min"] = bench.cpu["settle"] / 60
        else:
            short = bench.settle("short", band, vctrl, first, first + 10.6 / REFERENCE)
            reference, divided, oscillator = edges(short, corner["vddl"])
            errors = measure.phase_errors(reference, divided)
            figures["count_error"] = measure.count_error(oscillator, reference[:11], RATIO)
            figures["correction_pct"] = measure.correction_pct(errors)
            figures["initial_error_ps"] = errors[0] * 1e12
            figures["cpu_short_min"] = bench.cpu["short"] / 60

            fitted = Bench(corner, ("vco", "divider"), fitted_table(points))
            fitted.nodeset = fitted.folder / "initial_fitted.sp"
            kept = [line for line in bench.nodeset.read_text().splitlines()
                    if not line.startswith((".ic v(xpll.xvco.", ".ic v(xpll.xdivider."))]
            fitted.nodeset.write_text("\n".join(kept) + "\n")
            fitted_first = fitted.first_divided_edge(band, vctrl)
            reference, divided, _ = edges(fitted.settle("settle", band, vctrl, fitted_first, options.stop),
                                          corner["vddl"])
            settle_errors = measure.phase_errors(reference, divided)
            figures["phase_error_ps"] = measure.settled_error(settle_errors) * 1e12
            figures["settle_correction_pct"] = measure.correction_pct(settle_errors)
            figures["cpu_settle_min"] = fitted.cpu["settle"] / 60
            np.savetxt(bench.folder / "phase_errors_short.csv", errors,
                       header="phase error per reference cycle, transistors (s)")
            errors = settle_errors
        np.savetxt(bench.folder / "phase_errors.csv", errors, header="phase error per reference cycle (s)")
    except BenchError as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        return 1
    print(f"band = {band}")
    print(f"vctrl_lock_v = {vctrl:.4f}")
    print(f"vmid_v = {vmid:.4f}")
    print(f"kvco_ghz_per_v = {slope / 1e9:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
