"""Power bench: the supply current of every block of the transistor PLL in lock at 3.0 GHz."""

import json
import pathlib
import re
import sys

import numpy as np

from . import kit, lock, measure, netlist, spice
from .spice import BenchError

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "power.sp"
CYCLES = 2
AGREEMENT = 0.01
LOCKED = 0.2e-9

# probes of each block; a name ending in _h sits on vcc, one ending in _l on vddl
PROBES = {
    "ring": ["vp_ring_h"],
    "tap": ["vp_tap_h"],
    "dac": ["vp_dac_h", "vp_dac_l"],
    "converter": ["vp_converter_h"],
    "bias": ["vp_bias_h", "vp_bias_l"],
    "divider": ["vp_divider_h", "vp_divider_l"],
    "detector_pump": ["vp_detector_h", "vp_detector_l"],
    "outbuf": ["vp_outbuf_h", "vp_outbuf_l", "vp_load_h"],
    "logic": ["vp_logic_l"],
}

# each probed subcircuit and the one whose circuit it must hold
PROBED = (("pll_probed", "spice/pll_probed.sp", "pll", "spice/pll.sp"),
          ("vco_probed", "spice/vco_probed.sp", "vco", "spice/vco.sp"))


def current(plot, source):
    """Branch current of a voltage source, positive into its first node."""
    for key in (f"i({source})", f"{source}#branch"):
        if key in plot:
            return spice.vector(plot, key)
    raise BenchError(f"no current of {source} in the run")


def mean_over(time, value, start, stop):
    """Time average of value from start to stop, trapezoidal, with both ends interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise BenchError("a mean needs two equal vectors of two points or more")
    if np.any(np.diff(time) <= 0):
        raise BenchError("time does not increase")
    if not stop > start or start < time[0] or stop > time[-1]:
        raise BenchError(f"window {start:.4g} to {stop:.4g} s outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (stop - start))


def window(reference_edges, cycles=CYCLES):
    """Start and end of the first whole reference cycles."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    if reference_edges.size < cycles + 1:
        raise BenchError(f"{reference_edges.size} reference edges, {cycles + 1} needed")
    return float(reference_edges[0]), float(reference_edges[cycles])


def check_lock(reference_edges, divided_edges, start, stop, limit=LOCKED):
    """Phase error of every divided edge in the window; a larger one than limit fails."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    inside = reference_edges[(reference_edges >= start) & (reference_edges <= stop)]
    errors = measure.phase_errors(inside, divided_edges)
    worst = float(np.max(np.abs(errors)))
    if worst > limit:
        raise BenchError(f"not in lock: phase error up to {worst * 1e12:.0f} ps in the measured cycles")
    return errors


def block_powers(plot, start, stop, vdd, vddl):
    """Mean power of each block and from both supplies in mW, over start to stop.

    The blocks must add up to the supplies' own total within AGREEMENT, so a block off its probe
    or a probe counted twice fails.
    """
    time = spice.vector(plot, "time")
    volts = {"h": vdd, "l": vddl}
    powers = {}
    for block, probes in PROBES.items():
        total = 0.0
        for probe in probes:
            total += volts[probe[-1]] * mean_over(time, current(plot, probe), start, stop)
        powers[block] = 1e3 * total
    # a supply source's current is negative while it delivers power
    supplies = -1e3 * (vdd * mean_over(time, current(plot, "vcc"), start, stop)
                       + vddl * mean_over(time, current(plot, "vddl"), start, stop))
    if supplies <= 0:
        raise BenchError(f"the supplies deliver {supplies:.4g} mW")
    summed = sum(powers.values())
    if abs(summed - supplies) > AGREEMENT * supplies:
        raise BenchError(f"blocks add up to {summed:.4f} mW, the supplies deliver {supplies:.4f} mW")
    return powers, supplies


def definitions(paths):
    """Ports and body lines of every subcircuit in the files."""
    found = {}
    for path in paths:
        # netlist.subckt reads the ports from the .subckt line alone
        text = re.sub(r"\n\+", " ", pathlib.Path(path).read_text())
        for name in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I):
            found[name.lower()] = netlist.subckt(text, name)
    return found


def leaves(found, cell, nets, path=""):
    """Instances below cell that no file defines, as (path, cell, nets, parameters)."""
    if cell not in found:
        raise BenchError(f"subcircuit {cell} not defined")
    ports, lines = found[cell]
    if len(ports) != len(nets):
        raise BenchError(f"{cell} has {len(ports)} ports, {len(nets)} given")
    mapping = dict(zip(ports, nets))
    result = []
    for line in lines:
        fields = line.lower().split()
        name = fields[0]
        plain = [field for field in fields[1:] if "=" not in field]
        parameters = tuple(field for field in fields[1:] if "=" in field)
        if name.startswith("x"):
            if not plain:
                raise BenchError(f"{cell}: instance {name} has no subcircuit")
            nodes, child = plain[:-1], plain[-1]
        else:
            nodes, child, parameters = plain[:2], name[0], tuple(plain[2:]) + parameters
        named = [mapping.get(node, f"{path}{node}") for node in nodes]
        if child in found:
            result += leaves(found, child, named, f"{path}{name}.")
        else:
            result.append((f"{path}{name}", child, tuple(named), parameters))
    return result


def supply_of(net):
    """Probed supply net to the supply that it is cut from."""
    for supply in ("vcc", "vddl"):
        if net.startswith(f"{supply}_"):
            return supply
    return net


def check_probed(root=ROOT):
    """Each probed subcircuit holds exactly the circuit of its original, with only the supply
    nets of its blocks split."""
    for probed, probed_path, original, original_path in PROBED:
        shared = [root / "spice" / "divider.sp", root / "spice" / "vco.sp", root / "spice" / "vco_probed.sp"]
        found = definitions(shared + [root / original_path, root / probed_path])
        original_ports = found[original][0]
        probed_ports = found[probed][0]
        if [net for net in probed_ports if supply_of(net) == net] != \
                [net for net in original_ports if net not in ("vcc", "vddl")]:
            raise BenchError(f"{probed}: ports other than the supplies differ from {original}")
        want = sorted(leaves(found, original, original_ports))
        have = sorted((path, cell, tuple(supply_of(net) for net in nets), parameters)
                      for path, cell, nets, parameters in leaves(found, probed, probed_ports))
        if want != have:
            missing = sorted(set(want) - set(have))
            extra = sorted(set(have) - set(want))
            raise BenchError(f"{probed} differs from {original}: missing {missing[:3]}, extra {extra[:3]}")


def deck_text(corner, cells, start, levels):
    text = spice.fill(DECK.read_text(), {"HEADER": corner["header"], "NETLIST": corner["netlist"], "CELLS": cells,
                                         "ROOT": ROOT, "START": start, "LEVELS": levels, "CYCLES": CYCLES},
                      source=DECK.name)
    ports, lines = netlist.subckt(text, "logic_ties")
    for line in lines:
        if line.split()[1].lower() not in ports:
            raise BenchError(f"tie cell {line.split()[0]} drives a net that leaves the stand-in unconnected")
    return text


def start_file(bench, vctrl):
    """The lock bench's start state with the filter at the lock point; the tie cells sit one
    level down in this deck, and their own operating point is left to the run."""
    kept = [line for line in bench.start.read_text().splitlines() if not line.startswith(".ic v(xtie_")]
    kept.append(f".ic v(vctrl)={vctrl:.6f} " + " ".join(
        f"v(xpll.xfilter.{node})={vctrl:.6f}" for node in bench.filter_nodes()))
    path = bench.folder / "power_start.sp"
    path.write_text("\n".join(kept) + "\n")
    return path


def main():
    try:
        check_probed()
        corner = spice.corner_from_env()
        bench = lock.Bench(corner, folder="power")
        band, vctrl, _, _, _ = bench.select_band()
        bench.start_state(band, vctrl)

        cells = bench.folder / "power_cells.sp"
        cells.write_text(kit.stdcell_text(["sg13g2_tiehi", "sg13g2_tielo"], bench.defined))
        text = deck_text(corner, cells, start_file(bench, vctrl), lock.levels(band, off=0))
        spice.run(text, bench.folder, "power", cpu=bench.cpu)
        plot = spice.read_raw(bench.folder / "power.raw")[0]

        time = spice.vector(plot, "time")
        reference = measure.crossings(time, spice.vector(plot, "v(ref)"), 0.5 * corner["vddl"])
        divided = measure.crossings(time, spice.vector(plot, "v(div)"), 0.5 * corner["vddl"])
        start, end = window(reference)
        errors = check_lock(reference, divided, start, end)
        powers, total = block_powers(plot, start, end, corner["vdd"], corner["vddl"])
        cycles = [block_powers(plot, left, right, corner["vdd"], corner["vddl"])[1]
                  for left, right in zip(reference[:CYCLES], reference[1:CYCLES + 1])]
        np.savetxt(bench.folder / "power_cycles.csv", np.column_stack([cycles, errors[:CYCLES]]),
                   header=f"band {band}, vctrl {vctrl:.4f} V; power from both supplies (mW) and phase "
                          "error (s), one row a reference cycle")
        (bench.folder / "power_cpu.json").write_text(json.dumps(bench.cpu, indent=1))
    except BenchError as error:
        print(f"power bench failed: {error}", file=sys.stderr)
        return 1
    print(f"total_mw = {total:.4g}")
    for block, value in powers.items():
        print(f"power_{block}_mw = {value:.4g}")
    print(f"cpu_min = {spice.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
