"""Oscillator bench: band cover, overlap and the Td fit over eight bands and three values of C."""

import pathlib
import sys

import numpy as np

from . import kit, measure, netlist, spice
from .spice import BenchError

ROOT = pathlib.Path(__file__).resolve().parent.parent
WEIGHTS = (0.1, 0.5, 0.9)
BANDS = range(8)
CENTRE = 3.0e9
SWEEP = np.round(np.arange(-0.50, 0.401, 0.03), 3)
STOP = 7.5e-9
SETTLE = 1.5e-9
CYCLES = 6
STEP = 1.0 / (4.5e9 * 50)
RAILS = (0.02, 0.98)
SWEEP_END = "echo sweep end"

# the osc bench needs C at three values only, which 60 mV steps place within 0.0015 at ss
COARSE = SWEEP[::2]


class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.folder = corner["dir"] / "osc"
        self.folder.mkdir(parents=True, exist_ok=True)
        cells = corner["netlist"].read_text()
        pair = netlist.weight_pair(cells)
        self.probes = [f"@q.xvco.xcomb.{name}.qnpn13g2[ic]" for name in pair]
        extra = self.folder / "bench_cells.sp"
        extra.write_text(kit.stdcell_text(["sg13g2_tiehi", "sg13g2_tielo"], cells))
        self.extra = extra
        self.start = None

    def deck(self, name, band, control, loads=True, probes=True, static_taps=False, vctrl=1.5,
             guess=None):
        ties = {"rst_n": 1, "preset": 0, "en": 1}
        ties.update({f"band{bit}": (band >> bit) & 1 for bit in range(3)})
        tie_lines = "\n".join(
            f"xtie_{net} {net} vddl 0 {'sg13g2_tiehi' if value else 'sg13g2_tielo'}"
            for net, value in ties.items())
        return f"""bogvco oscillator bench {name}
.include {self.corner['header']}
.include {self.corner['netlist']}
.include {ROOT / 'spice' / 'vco.sp'}
.include {self.extra}
{f".include {self.start}" if self.start and loads and not static_taps else ""}
{f".include {guess}" if guess else ""}

vcc vcc 0 {{vdd}}
vddl vddl 0 {{vddl}}
{tie_lines}

xbias vcc vddl 0 rst_n vmid ib_dac ib_vtoc ib_cp ib_div2 ib_div23 ib_c2c ib_out bias
* bias outputs of blocks outside this bench, into diodes like their own
xload_cp ib_cp ib_cp 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_div23 ib_div23 ib_div23 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_c2c ib_c2c ib_c2c 0 0 sg13_hv_nmos w=10u l=0.5u ng=1

vctl vctrl 0 {vctrl:.6f}
{self.oscillator(static_taps)}

{self.loads() if loads else self.diodes()}

* 1 Gohm from every node settles the operating point of the idle latch emitters
.options method=trap reltol=1e-4 rshunt=1e9
.control
{self.save_line(loads is False) if probes else ''}
{control}
.endc
.end
"""

    @staticmethod
    def oscillator(static_taps):
        if not static_taps:
            return "xvco vcc vddl 0 vctrl vmid band0 band1 band2 ib_dac ib_vtoc tap_p tap_n rst_n preset vco"
        return """* the tap held at its balance point, where the ring's own operating point puts it
etap_p tap_p 0 poly(1) vcc 0 -0.15 1
etap_n tap_n 0 poly(1) vcc 0 -0.15 1
rload_dac ib_dac 0 40k
rload_vtoc ib_vtoc 0 40k"""

    def save_line(self, everything=False):
        nodes = "all" if everything else "v(tap_p) v(tap_n) v(vmid) v(vctrl)"
        return f"save {nodes} {' '.join(self.probes)}"

    @staticmethod
    def loads():
        return """* tap into the divide-by-2 and the output buffer, wires as in the top level
xw_tap_p tap_p 0 cparasitic c=15f
xw_tap_n tap_n 0 cparasitic c=15f
xdiv2 vcc 0 tap_p tap_n ib_div2 half_p half_n div2
xw_half_p half_p 0 cparasitic c=5f
xw_half_n half_n 0 cparasitic c=5f
xout vcc vddl 0 tap_p tap_n en rst_n ib_out clk_p clk_n outbuf
rclk_p clk_p vcc 50
rclk_n clk_n vcc 50
cpad_p clk_p 0 0.3p
cpad_n clk_n 0 0.3p"""

    @staticmethod
    def diodes():
        return """* the latches of the tap loads have no unique DC state, so the weight runs leave them out
xload_div2 ib_div2 ib_div2 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_out ib_out ib_out 0 0 sg13_hv_nmos w=10u l=0.5u ng=1"""

    def sweep(self, band, vmid, grid=SWEEP):
        """C against vctrl over vmid + grid by two dc sweeps from the middle of the grid outward,
        each carrying its solution from point to point.

        Each half starts from the operating point near vmid rather than from a rail. A half that
        loses its way near C = 0 or 1 at ff can end early without an error, so a short half is
        accepted only when its last point lies on the rail.
        """
        middle = int(np.searchsorted(grid, 0.0))
        step = float(grid[1] - grid[0])
        halves = {"down": (grid[middle - 1], grid[0] - step / 10, -step),
                  "up": (grid[middle], grid[-1] + step / 10, step)}
        share = f"let weight = {self.probes[0]} / ({self.probes[0]} + {self.probes[1]})"
        lines = []
        for half, (start, stop, increment) in halves.items():
            lines += [f"dc vctl {vmid + start:.4f} {vmid + stop:.4f} {increment:.4f}", share,
                      f"write sweep{band}_{half}.raw"]
        name = f"sweep{band}"
        lines.append(SWEEP_END)
        spice.run(self.deck(name, band, "\n".join(lines), loads=False, vctrl=vmid), self.folder, name,
                  tolerate=True, finished=SWEEP_END.split(" ", 1)[1])
        plots = {half: spice.read_raw(self.folder / f"{name}_{half}.raw")[0] for half in halves}
        up, down = plots["up"], plots["down"]
        vctrl = np.concatenate((spice.vector(down, "v(vctrl)")[::-1], spice.vector(up, "v(vctrl)")))
        weight = np.concatenate((spice.vector(down, "weight")[::-1], spice.vector(up, "weight")))
        check_sweep(vctrl - vmid, weight, grid)
        ordered = [(down, index) for index in range(down["v(vctrl)"].size - 1, -1, -1)]
        ordered += [(up, index) for index in range(up["v(vctrl)"].size)]
        self.swept = vctrl.copy()
        self.points = [{key: values[index:index + 1] for key, values in plot.items() if key.startswith("v(")}
                       for plot, index in ordered]
        return vctrl, weight

    def converter(self, band, vmid, grid=SWEEP):
        """The swept converter curve, point by point where the dc sweeps fail."""
        try:
            return self.sweep(band, vmid, grid)
        except BenchError as error:
            print(f"note: {error}; band {band} swept point by point", file=sys.stderr)
            vctrl, weight, _ = self.weight_curve(band)
            return vctrl, weight

    def weight_curve(self, band):
        """C against vctrl from operating points over vmid - 0.5 V to vmid + 0.4 V.

        The ring sits at its balance point, and the latch loads are left out. Each band has its
        own sweep, because the combiner's split moves by up to 0.02 with its tail current.
        """
        spice.run(self.deck("vmid", band, "op\nwrite vmid.raw v(vmid)", loads=False), self.folder, "vmid")
        vmid = float(spice.vector(spice.read_raw(self.folder / "vmid.raw")[0], "v(vmid)")[0])
        lines = []
        for index, offset in enumerate(SWEEP):
            lines += [f"echo sweep point {index}", f"alter vctl dc = {vmid + offset:.4f}", "op",
                      f"let weight = {self.probes[0]} / ({self.probes[0]} + {self.probes[1]})",
                      f"write weight{index}.raw"]
        lines.append(SWEEP_END)
        log = spice.run(self.deck("weight", band, "\n".join(lines), loads=False), self.folder, "weight",
                        tolerate=True, finished=SWEEP_END.split(" ", 1)[1])
        failed = failed_points(log.read_text(errors="replace"), len(SWEEP))
        plots = {index: spice.read_raw(self.folder / f"weight{index}.raw")[0]
                 for index in range(len(SWEEP)) if index not in failed}
        if not plots:
            raise BenchError("no operating point of the sweep converged")

        # a point lost in the sweep gets its own run, started from its nearest neighbour
        lost = set()
        for index in sorted(failed):
            nearest = min(plots, key=lambda other: abs(other - index))
            name = f"weight{index}"
            guess = self.folder / f"{name}.nodeset"
            guess.write_text(spice.nodesets(plots[nearest], ["vctrl"]))
            control = (f"op\nlet weight = {self.probes[0]} / ({self.probes[0]} + {self.probes[1]})\n"
                       f"write {name}.raw")
            try:
                spice.run(self.deck(name, band, control, loads=False, vctrl=vmid + SWEEP[index], guess=guess),
                          self.folder, name)
            except BenchError:
                lost.add(index)
                continue
            plots[index] = spice.read_raw(self.folder / f"{name}.raw")[0]
        kept = kept_points(len(SWEEP), lost, {index: float(spice.vector(plot, "weight")[0])
                                               for index, plot in plots.items()})

        vctrl, weight = [], []
        self.points = []
        for index in kept:
            offset = SWEEP[index]
            plot = plots[index]
            value = float(spice.vector(plot, "v(vctrl)")[0])
            if abs(value - vmid - offset) > 1e-3:
                raise BenchError(f"operating point at vctrl = {vmid + offset:.3f} V not reached")
            vctrl.append(value)
            weight.append(float(spice.vector(plot, "weight")[0]))
            self.points.append({key: values[:1] for key, values in plot.items() if key.startswith("v(")})
        self.swept = np.array(vctrl)
        return np.array(vctrl), np.array(weight), vmid

    def load_state(self):
        """Operating point of the latch loads with the tap held, kept by .ic in the band runs.

        The latches of the divide-by-2 and the retimer have no unique DC state, and together
        with the ring's metastable balance point the loaded oscillator has no reliable
        operating point of its own; with the loads held there, the band runs solve only the
        oscillator and bias.
        """
        spice.run(self.deck("loads", 4, "tran 1p 2p\nwrite loads.raw", probes=False, static_taps=True),
                  self.folder, "loads")
        plot = spice.read_raw(self.folder / "loads.raw")[0]
        held = {key: values[:1] for key, values in plot.items()
                if key.startswith(("v(xdiv2.", "v(xout.", "v(half_", "v(clk_", "v(ib_div2)", "v(ib_out)"))}
        path = self.folder / "loads.ic"
        path.write_text(spice.nodesets(held, card=".ic"))
        self.start = path

    def band(self, band, controls, prefix=None, stop=STOP, settle=SETTLE, cycles=CYCLES):
        """Mean C and frequency at each control voltage, one run each.

        Each point is its own run from its own operating point: an operating point that starts
        from the end of an oscillating run does not converge, and after a step of vctrl the
        converter's mirror pole (about 1.4 ns) and slower parts take tens of ns to settle.
        """
        points = []
        for index, value in enumerate(controls):
            name = f"{prefix or f'band{band}'}_{index}"
            control = (f"tran 1p {stop:.4e} 0 {STEP:.4e}\n"
                       f"let weight = {self.probes[0]} / ({self.probes[0]} + {self.probes[1]})\n"
                       f"write {name}.raw v(tap_p) v(tap_n) weight")
            # the converter's base-current return settles on a node carrying 0.1 uA, and at ff
            # the ring's balance point in band 6 has no operating point from a cold guess, so
            # every node starts from the unloaded operating point nearest this vctrl
            nearest = int(np.argmin(np.abs(self.swept - value)))
            guess = self.folder / f"{name}.nodeset"
            guess.write_text(spice.nodesets(self.points[nearest], ["vctrl"]))
            spice.run(self.deck(name, band, control, vctrl=value, guess=guess), self.folder, name)
            plot = spice.read_raw(self.folder / f"{name}.raw")[0]
            time = spice.vector(plot, "time")
            tap = spice.vector(plot, "v(tap_p)") - spice.vector(plot, "v(tap_n)")
            inside = time >= settle
            weight = float(np.trapezoid(spice.vector(plot, "weight")[inside], time[inside])
                           / (time[inside][-1] - time[inside][0]))
            points.append((weight, measure.frequency(time, tap, 0.0, settle, cycles)))
        return points


def failed_points(log, count):
    """Sweep points whose operating point failed, from the markers echoed before each."""
    failed = set()
    for index in range(count):
        marker = f"sweep point {index}\n"
        if marker not in log:
            raise BenchError(f"sweep point {index} never ran")
        segment = log.split(marker, 1)[1].split("sweep point ", 1)[0].lower()
        if "failed" in segment or "too small" in segment:
            failed.add(index)
    return failed


def kept_points(count, lost, weights, rails=RAILS):
    """Indices of the sweep that stand, when the points in lost converged in no run.

    Lost points may only lie at the ends of the sweep, beyond a neighbour already on its rail,
    where C no longer moves; a lost point anywhere else fails the bench.
    """
    kept = [index for index in range(count) if index not in lost]
    if not kept or kept != list(range(kept[0], kept[-1] + 1)):
        raise BenchError(f"sweep points {sorted(lost)} converged in no run, inside the curve")
    if kept[0] > 0 and not weights[kept[0]] > rails[1]:
        raise BenchError(f"sweep point {kept[0] - 1} converged in no run and C = {weights[kept[0]]:.3f} "
                         "beside it is not on its rail")
    if kept[-1] < count - 1 and not weights[kept[-1]] < rails[0]:
        raise BenchError(f"sweep point {kept[-1] + 1} converged in no run and C = {weights[kept[-1]]:.3f} "
                         "beside it is not on its rail")
    return kept


def check_sweep(offsets, weight, grid=SWEEP):
    """A swept curve on a grid about vmid, whose missing ends lie beyond a rail."""
    offsets = np.asarray(offsets, dtype=float)
    weight = np.asarray(weight, dtype=float)
    if offsets.ndim != 1 or offsets.shape != weight.shape or offsets.size < 3:
        raise BenchError("converter sweep garbled: unequal vectors or fewer than three points")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(weight))):
        raise BenchError("converter sweep holds a value that is not finite")
    first = int(np.argmin(np.abs(grid - offsets[0])))
    points = grid[first:first + offsets.size]
    if points.size != offsets.size or np.max(np.abs(offsets - points)) > 1e-3:
        raise BenchError("converter sweep is off its grid")
    if first > 0 and not weight[0] > RAILS[1]:
        raise BenchError(f"converter sweep ended at {offsets[0]:+.3f} V with C = {weight[0]:.3f}, short of its rail")
    if first + offsets.size < grid.size and not weight[-1] < RAILS[0]:
        raise BenchError(f"converter sweep ended at {offsets[-1]:+.3f} V with C = {weight[-1]:.3f}, short of its rail")


def controls_for(vctrl, weight, targets):
    """vctrl that gives each C, and dC/dV there, from the swept curve."""
    order = np.argsort(weight)
    results = []
    for target in targets:
        if not weight.min() <= target <= weight.max():
            raise BenchError(f"C = {target} lies outside the swept {weight.min():.3f} to {weight.max():.3f}")
        value = float(np.interp(target, weight[order], vctrl[order]))
        slope = float(np.interp(value, vctrl, np.gradient(weight, vctrl)))
        results.append((value, slope))
    return results


def slopes(weights, frequencies):
    """df/dC at each point, central differences inside, one-sided at the ends."""
    return np.gradient(np.asarray(frequencies, dtype=float), np.asarray(weights, dtype=float))


def main():
    try:
        corner = spice.corner_from_env()
        bench = Bench(corner)
        bench.load_state()
        curves = []
        controls = []
        spice.run(bench.deck("vmid", 4, "op\nwrite vmid.raw v(vmid)", loads=False), bench.folder, "vmid")
        vmid = float(spice.vector(spice.read_raw(bench.folder / "vmid.raw")[0], "v(vmid)")[0])
        for band in BANDS:
            vctrl, weight = bench.converter(band, vmid, COARSE)
            targets = controls_for(vctrl, weight, WEIGHTS)
            controls.append(targets)
            curves.append(bench.band(band, [value for value, _ in targets]))
    except BenchError as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        return 1

    rows = []
    intervals = []
    fits = []
    for band, (points, targets) in enumerate(zip(curves, controls)):
        weights = np.array([point[0] for point in points])
        frequencies = np.array([point[1] for point in points])
        if np.any(np.diff(frequencies) >= 0):
            print(f"note: band {band} frequency is not monotonic in C", file=sys.stderr)
        intervals.append((frequencies.min(), frequencies.max()))
        fits.append(measure.fit_delay(weights, frequencies))
        for (target, (value, dcdv)), c, f, dfdc in zip(zip(WEIGHTS, targets), weights, frequencies,
                                                        slopes(weights, frequencies)):
            rows.append((band, target, c, value, f, dfdc, dcdv))

    try:
        low, high = measure.cover(intervals, CENTRE)
        shares = measure.overlaps(intervals)
    except BenchError as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        return 1

    with open(bench.folder / "curves.csv", "w") as stream:
        stream.write("band,c_target,c,vctrl,f_hz,dfdc_hz,dcdv_per_v\n")
        for row in rows:
            stream.write(",".join(f"{value:.6g}" for value in row) + "\n")

    print(f"cover_low_ghz = {low / 1e9:.4f}")
    print(f"cover_high_ghz = {high / 1e9:.4f}")
    for share in shares:
        print(f"overlap = {share:.4f}")
    for delay, error in fits:
        print(f"fit_error_pct = {error:.3f}")
    print(f"vmid_v = {vmid:.4f}")
    for band, delay_error in enumerate(fits):
        print(f"td_b{band}_ps = {delay_error[0] * 1e12:.3f}")
    for band, target, c, value, f, dfdc, dcdv in rows:
        label = f"b{band}_c{round(target * 10)}"
        print(f"f_{label}_ghz = {f / 1e9:.4f}")
        print(f"dfdc_{label}_ghz = {dfdc / 1e9:.4f}")
        print(f"dcdv_{label}_per_v = {dcdv:.4f}")
    print(f"cpu_min = {spice.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
