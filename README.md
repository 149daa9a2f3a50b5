# bogvco

bogvco is the transmit clock PLL for serial links on IHP SG13G2. It is an integer-N charge-pump
loop that multiplies a 125 MHz reference by N = 2(10 + S), S = 0 to 4, to give 2.5 to 3.5 GHz in
250 MHz steps. The oscillator is Walker's interpolating ECL ring (Walker, A Monolithic High-Speed
Voltage Controlled Ring Oscillator, section 3): a three-stage and a five-stage ring share
inverters, and a Gilbert combiner weights them by C, so that f = 1/((6 + 4C) Td). A converter
turns the control voltage into C, and a three-bit band DAC scales every tail current of the ring.

```
ref (50 ohm) -> pfd -up/dn-> lvlshift -> cp -> lpf -vctrl-> vtoc -C-> combiner
                 ^                                                      |
div <- swallow <- cml2cmos <- div23 <- div2 <- tap <- ring (ecl_inv x5, combiner, band_dac)
                                               tap -> outbuf (enable retimed) -> clk_p, clk_n
bias (beta multiplier) -> every tail, pump unit current, converter, vmid
logic (reference clock): SPI, start-up, band search, lock detect, watchdog
```

## Results

Transistor figures come from the schematic with junction areas and estimated wire loads; nothing
is drawn or extracted yet. Model figures come from the model bench, whose loop gain and
behavioural loop take every parameter from block runs on the schematic at the same corner, with
the oscillator gain measured on transistors at every lock point. Each figure names its bench and
corner. The lock figures use the specification's two-run form: the settling run (0.6 us) has the
oscillator and divider behavioural, fitted at that corner to the open-loop points of the same
bench, with every other block on transistors; the ten-cycle run has every block on transistors,
started at the lock voltage with the reference 1 ns ahead. The phase error of the 0.6 us run is
the tail of its settling, not the static offset.

Every figure in the tables below comes from one `.ci/run` on a clean clone of commit be90338.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Phase error, last 20 reference cycles of the 0.6 us settling run (ps) | 25.4 | 11 | 39.2 | at most 150 | lock bench, settling run (oscillator and divider fitted), schematic |
| Count between divided edges less N, 10 cycles | 0 | 0 | 0 | 0 | lock bench, ten cycles on transistors, schematic |
| Correction of a 1 ns error over 10 cycles (%) | 99.6 | 95.5 | 77.4 | at least 10 | lock bench, ten cycles on transistors, schematic |
| Band and lock vctrl (V) | 4, 1.461 | 5, 1.516 | 3, 1.393 | | lock bench, open-loop runs, schematic |
| Oscillator gain at the lock point (GHz/V) | 2.76 | 2.3 | 2.64 |  | lock bench, open-loop runs, schematic |
| Band cover, C from 0.1 to 0.9 (GHz) | 1.424 to 5.214 | 1.171 to 4.063 | 1.750 to 6.789 | 2.4 to 3.6 inside | osc bench, schematic |
| Smallest overlap of adjacent bands (band) | 0.817 | 0.827 | 0.810 | at least 0.25 | osc bench, schematic |
| Largest Td fit error of a band (%) | 3.41 | 3.22 | 3.87 | at most 10 | osc bench, schematic |
| Loop bandwidth, every band and N that can lock (MHz) | 2.05 to 3.66 (18 points) | 1.79 to 3.18 (18 points) | 2.11 to 4.06 (16 points) | 1.5 to 5 | model bench, loop gain from the oscillator gain measured on transistors at each lock point (model) |
| Phase margin, same points (deg) | 57.2 | 57.6 | 55.1 | at least 50 | model bench, loop gain (model) |
| Cold start, worst of reset at N = 24 and restart at 20, 22, 26 and 28 (us) | 3.2 | 3.46 | 3.3 | at most 5 | model bench, behavioural loop with the logic (model) |
| Loss-of-reference flag, worst of the stops in lock and during a search (periods) | 8.09 | 9.75 | 8.07 | at most 16 | model bench, behavioural loop with the logic (model) |
| Holdover error at clk_p and clk_n, 2 us after the flag (%) | 0.213 | 0.198 | 0.184 | at most 1 | model bench, behavioural loop with the logic (model) |
| Relock, worst of the short outages and one long (us) | 1.49 | 1.34 | 1.49 | at most 3 | model bench, behavioural loop with the logic (model) |
| Behavioural oscillator gain against the measured, worst lock point (%) | 2.49 | 0.72 | 0.70 | at most 5 (bench stops) | model bench (model against schematic) |
| Hold trip, reference lag at N = 24 (ns) | 1.56 | 1.97 | 1.24 | at least 1.1 (own row) | detector bench, schematic |
| Pump stop after the divided edge of a missing reference edge (ns) | 2.06 | 2.79 | 1.54 | at most 3 (own row) | detector bench, schematic |
| Long-pulse report, reference lag (ns) | 0.707 | 0.917 | 0.587 | at least 0.2 (own row) | detector bench, schematic |
| Long-pulse report, divided-clock lag (ns) | 0.686 | 0.932 | 0.571 | at least 0.2 (own row) | detector bench, schematic |
| Hold trip less the larger long-pulse lag (ns) | 0.855 | 1.04 | 0.65 | at least 0.05 (own row) | detector bench, schematic |
| In-lock UP and DN pulse (ns) | 0.616 | 0.877 | 0.456 |  | detector bench, schematic |
| CPU time of the osc bench (min) | 3.53 | 8.54 | 6.34 | 10 budgeted | osc bench, whole |
| CPU time of the lock bench (min) | 14.8 | 21.8 | 20.3 | 15 budgeted | lock bench, whole |
| CPU time of the model bench (min) | 10.6 | 21.4 | 14.8 | 12 budgeted | model bench, whole |
| CPU time of the detector bench (min) | 2.18 | 1.84 | 2.02 | 3 budgeted | detector bench, whole |

| Logic figure | Value | Limit | Run |
|---|---|---|---|
| Failed checks of the logic bench | 0 | 0 | logic bench (Verilator around its per-slot loop model) |
| Named checks run | 46 | at least 8 | logic bench |
| Outputs unknown after reset | 0 | 0 | logic bench, Icarus reset test |
| CPU time, build included (min) | 0.74 | | logic bench |
| Worst setup slack, slow Liberty, ideal clocks (ns) | 2.075 | at least 0 | `make logic-sta` on the Yosys netlist, run outside CI (doc/logic.rst) |

Both planted faults are caught: the watchdog counting only from the hold (logic bench) and the
detector's hold stage started by UP instead of DN (detector bench, row detector_pump_stop). That
CI run took about 26 minutes on eight cores with nothing else running, and ended SIGNOFF OPEN with
22 of 30 specification items passed and every failing item on `signoff/pending`. Its benches took
128 CPU minutes, and with the logic bench, the two faults' reruns and the build about 137, against
the 200 budgeted for the whole of CI. The lock bench at ss and ff and the model bench at ss and ff
are over their budgets of 15 and 12 minutes, which `signoff/pending` lists. The pump code is 3 at
N = 22 and 26 and 4 at the other N, so that the bandwidth at ff stays below 4.2 MHz. The least
bandwidth, 1.79 MHz at ss, lies inside the specification's 1.5 to 5 MHz but just below the
design's aim of 1.8 MHz.

The converter and the band DAC are the unfiltered cells. Their filtered tail lines met their own
block benches but stopped the model bench's converter sweep at ff, so they were taken out again
(doc/notes/tail-filters-ff-hang.md), and `signoff/pending` lists both.

The whole loop on transistors at tt (lock bench with `--form whole`, run once outside CI in the
first loop) took 76.7 CPU minutes for its 1.5 us settling run and 83.7 minutes in all, so CI uses
the two-run form. Its phase error over the last 20 cycles was 25.2 ps, the pump's static offset,
which the fitted divider of the two-run form hides; `signoff/pending` lists that.

Rows not yet built or met are listed with their reasons in `signoff/pending`. The stretch row of
model agreement is printed as not measured until the lock bench compares the model with the
transistors. The power row has no bench yet; the block benches at tt give about 6.1 mA for the
ring, combiner and DAC, 1.0 mA for the tap buffer, 3.1 mA for the divider chain, 10 mA for the
output buffer with its 50 ohm loads and 0.35 mA for the bias (schematic, blk_vco, blk_divider,
blk_outbuf and blk_bias).

![Tuning curves at tt](doc/plots/tuning_tt.png)

![Lock transient at tt](doc/plots/lock_tt.png)

![Cold start at tt, model](doc/plots/cold_start_tt.png)

## Use

Two commands set everything up on a fresh machine and run the work. The first runs the main job,
the closed loop on transistors at the typical corner, and prints its figures. The second runs the
tests.

```
make lock
make test
```

`make osc` runs the oscillator bench, `make detector` the detector bench and `make
detector-crossings` its runs at N = 20 and 28 and at the two crossings, `make model` builds the Verilog-A oscillator and the
logic's library for the behavioural loop, `make logic` lints the logic and maps it to the kit's
cells, `make logic-sta` times the mapped logic with OpenSTA, `make signoff` runs the whole sign-off and `make pending` prints what is not met or not
built yet.

## Tools

The project needs the `signoff` command, which judges every row of the specification from the
project's benches. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means that every failing item is listed in `signoff/pending` with its reason. It also needs
ngspice 45, xschem, GNU make, Python 3.11 with the packages in `requirements.txt`, Verilator 5,
Icarus Verilog 13, Yosys with read_slang, OpenVAF, g++, and the IHP SG13G2 kit under `$PDK_ROOT`
(default `/opt/pdk`).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one schematic and symbol each |
| spice/ | the oscillator, divider and top level above the leaf cells |
| rtl/ | the logic (SystemVerilog) and its synthesis script |
| tb/ | the logic bench, its loop model and the Icarus reset test |
| bogvco/ | bench scripts, measurements and the loop gain (Python) |
| benches/blocks/, benches/model/ | block testbenches for design work, and the model bench's block decks |
| model/ | Verilog-A oscillator, behavioural loop, logic wrapper for d_cosim, stand-ins of the blocks |
| signoff/ | sign-off configuration, the copied limits, the pending list |
| doc/ | cells and interfaces, logic, design review, notes on design failures, plots |
| tests/ | pytest tests of the measurement code |
