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

The datasheet (doc/datasheet.rst) gives the IP's pins, registers, electrical characteristics at
every corner, timing and plots.

Transistor figures come from the schematic with junction areas and estimated wire loads, except
for the ring's two leaf cells, ecl_inv and combiner. These are drawn in Magic, clean in the kit's DRC deck
and in the project's wide-line spacing check, and matched by LVS in their own configuration (signoff/ring.toml), and every bench of the loop
simulates them from their extracted layouts, with each MOS device's fingers joined into one
device (doc/layout.rst). Model figures come from the model bench, whose loop gain, noise budget
and behavioural loop take every parameter from block runs on the schematic at the same corner,
with the oscillator gain measured on transistors at every lock point. The lock figures use the
specification's two-run form: the settling run (0.6 us) has the oscillator and divider
behavioural, fitted at that corner to the open-loop points of the same bench, with every other
block on transistors; the ten-cycle run has every block on transistors, started at the lock
voltage with the reference 1 ns ahead. The settling run's phase error carries the static offset
that the pump shows in the ten transistor cycles in place of its own, since the fitted divider's
ideal edge hides it. Random jitter is an estimate from .noise and the impulse sensitivity
function, never a transient figure.

Every figure in the tables below comes from one `.ci/run` on a clean clone of commit 8c33ad6
(schematic, with ecl_inv and combiner extracted, unless marked model).

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Phase error, last 20 reference cycles of the 0.6 us settling run, with the transistors' static offset (ps) | 50.2 | 52.6 | 19.7 | at most 150 | lock bench, settling run (oscillator and divider fitted) with the offset of the ten transistor cycles, schematic |
| Static offset of the transistor pump in the loop (ps) | -28.0 | -25.1 | 19.7 |  | lock bench, ten cycles on transistors, schematic |
| Count between divided edges less N, 10 cycles | 0 | 0 | 0 | 0 | lock bench, ten cycles on transistors, schematic |
| Correction of a 1 ns error over 10 cycles (%) | 85.3 | 92.1 | 93.2 | at least 10 | lock bench, ten cycles on transistors, schematic |
| Model against transistors, same 1 ns step, largest difference (% of the step) | 11.8 | 13.8 | 5.88 | at most 20 (stretch) | lock bench, behavioural loop against ten cycles on transistors |
| Band and lock vctrl (V) | 4, 1.469 | 5, 1.504 | 3, 1.424 | | lock bench, open-loop runs, schematic |
| Oscillator gain at the lock point (GHz/V) | 3.24 | 2.30 | 2.84 |  | lock bench, open-loop runs, schematic |
| Band cover, C from 0.1 to 0.9 (GHz) | 1.398 to 5.043 | 1.151 to 3.966 | 1.719 to 6.503 | 2.4 to 3.6 inside | osc bench, schematic |
| Smallest overlap of adjacent bands (band) | 0.671 | 0.690 | 0.656 | at least 0.25 | osc bench, schematic |
| Largest Td fit error of a band (%) | 3.97 | 3.84 | 4.45 | at most 10 | osc bench, schematic |
| Loop bandwidth, every band and N that can lock (MHz) | 1.62 to 4.12 (19 points) | 1.90 to 3.43 (17 points) | 1.99 to 4.51 (15 points) | 1.5 to 5 | model bench, loop gain from the oscillator gain measured on transistors at each lock point (model) |
| Phase margin, same points (deg) | 55.1 | 56.9 | 54.4 | at least 50 | model bench, loop gain (model) |
| Random jitter 10 kHz to 20 MHz at C = 0.1, 0.5, 0.9 (ps rms, estimate) | 3.83, 3.32, 3.18 | 3.67, 3.23, 2.86 | 3.86, 3.44, 3.25 | at most 6 (4 stretch) | model bench, noise budget: estimate from .noise and the impulse sensitivity function (model) |
| Jitter points: C as run, band and N at C = 0.1, 0.5, 0.9 | 0.100, 0.500, 0.898; 2 and 24, 3 and 20, 5 and 22 | 0.100, 0.500, 0.899; 4 and 24, 5 and 20, 7 and 20 | 0.101, 0.500, 0.900; 1 and 26, 2 and 22, 3 and 22 | C within 0.02 (own row) | model bench, ring on transistors at each point (schematic, ring cells extracted) |
| Jitter points: ring frequency less N x 125 MHz (%) | -1.09, +0.59, -0.54 | +0.59, +0.04, +4.15 | -1.02, +0.14, +0.43 |  | model bench, ring on transistors at each point |
| Reference spur (dBc) | -58.8 | -57.7 | -60.7 | at most -35 (stretch) | model bench, pump ripple in lock and the measured oscillator gain (model) |
| Cold start, worst of reset at N = 24 and restart at 20, 22, 26 and 28 (us) | 3.20 | 3.20 | 3.30 | at most 5 | model bench, behavioural loop with the logic (model) |
| Loss-of-reference flag, worst of the stops in lock and during a search (periods) | 8.21 | 9.61 | 8.17 | at most 16 | model bench, behavioural loop with the logic (model) |
| Holdover error at clk_p and clk_n, 2 us after the flag (%) | 0.227 | 0.245 | 0.593 | at most 1 | model bench, behavioural loop with the logic (model) |
| Relock, worst of the short outages and one long (us) | 1.49 | 1.49 | 1.49 | at most 3 | model bench, behavioural loop with the logic (model) |
| Behavioural oscillator gain against the measured, worst lock point (%) | 1.08 | 0.84 | 1.48 | at most 5 (bench stops) | model bench (model against schematic) |
| Static phase error, 12 mismatch samples, least to greatest (ps) | -52.7 to 7.5 | -70.3 to 30.1 | 12.9 to 56.3 | -150 to 150 | pump bench, untrimmed, fixed seeds, schematic |
| Narrowest output pulse through enable, disable and loss of reference (period) | 0.465 | 0.462 | 0.470 | at least 0.40 | output bench, buffer clocked by the ring, schematic |
| Power from both supplies at 3.0 GHz, 50 ohm per side (mW) | 58.0 | | | at most 80 (tt) | power bench, whole PLL locked, schematic |
| Hold trip, reference lag at N = 24 (ns) | 1.56 | 1.97 | 1.24 | at least 1.1 (own row) | detector bench, schematic |
| Pump stop after the divided edge of a missing reference edge (ns) | 2.06 | 2.78 | 1.54 | at most 3 (own row) | detector bench, schematic |
| Long-pulse report, reference lag (ns) | 0.707 | 0.917 | 0.587 | at least 0.2 (own row) | detector bench, schematic |
| Long-pulse report, divided-clock lag (ns) | 0.736 | 0.924 | 0.571 | at least 0.2 (own row) | detector bench, schematic |
| Hold trip less the larger long-pulse lag (ns) | 0.826 | 1.04 | 0.65 | at least 0.05 (own row) | detector bench, schematic |
| Long-pulse report, aligned cycles until it falls after a 1.46 ns lead (cycles) | 1 | 1 | 1 | at most 1 (own row) | detector bench, schematic |
| In-lock UP and DN pulse (ns) | 0.613 | 0.876 | 0.444 |  | detector bench, schematic |
| Loop filter resistance (kohm) | 3.988 | 4.462 | 3.567 | 2.9 to 6.2 (own row) | filter bench, schematic |
| Loop filter zero (kHz) | 773.6 | 628.5 | 961.1 | 390 to 1150 (own row) | filter bench, schematic |

| Logic figure | Value | Limit | Run |
|---|---|---|---|
| Failed checks of the logic bench | 0 | 0 | logic bench (Verilator around its per-slot loop model) |
| Named cases run | 51 | at least 8 | logic bench |
| Outputs unknown after reset | 0 | 0 | logic bench, Icarus reset test |
| Worst setup slack, slow Liberty, ideal clocks (ns) | 2.075 | at least 0 | `make logic-sta` on the Yosys netlist, run outside CI (doc/logic.rst) |

Power at tt by block, from the same run (power bench, whole PLL locked at 3.0 GHz with 50 ohm per
side, ecl_inv and combiner extracted): output buffer with its loads 26.5 mW, ring and combiner
15.0, divider chain 8.1, tap buffer 2.5, band DAC 2.2, converter 1.9, bias 0.87, detector and
pump 0.84, logic stand-in below 0.001, in all 58.0 mW.

The noise budget (model bench, estimate from .noise and the impulse sensitivity function) gives
every source by corner and C in the datasheet; the reference path, the detector and the dividers
are in it, each under 0.4 ps. The converter now runs at four times its current (doc/noise.rst,
the note on the converter's diode noise).

| Other figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Drawn ring at band 7 and C = 0.1 (GHz) | 5.043 | 3.965 | 6.497 | at least 3.6 | ring bench, signoff/ring.toml, extracted |
| Logic routing violations, setup and hold slack (ns) | 0, 3.350, 0.102 | | | 0, at least 0, at least 0 | flow bench, stock OpenROAD flow, worst of slow and fast Liberty with a 5 % derate |
| Failed checks of the C bring-up code (17 cases) | 0 | | | 0 | bringup bench, C by DPI-C against the logic and the loop model |

Both drawn cells have zero DRC errors in the kit's deck and in the wide-line spacing check of `make widespace`, which the deck does not report, and an LVS match in the same run (doc/layout.rst).

| Bench CPU (min) | tt | ss | ff | Budget |
|---|---|---|---|---|
| osc | 3.69 | 5.74 | 6.64 | 10 |
| lock | 12.70 | 14.27 | 15.74 | 15 |
| model, whole | 16.91 | 22.67 | 22.14 | 17 |
| model, of which the noise budget | 5.32 | 7.31 | 5.38 | 5 |
| detector | 3.25 | 2.51 | 2.85 | 3 |
| output | 1.58 | 1.95 | 2.16 | 3 |
| filter | 0.004 | 0.004 | 0.004 |  |
| pump, 12 samples (sum) | 7.72 | 8.34 | 8.79 | 12 a corner |
| power | 3.74 | | | 8 |
| logic | 0.88 | | | |
| flow | 4.61 | | | |
| bring-up | 0.26 | | | |
| ring (signoff/ring.toml) | 0.47 | 0.34 | 0.49 | |

The three planted faults are caught: the watchdog counting only from the hold (logic bench), the
detector's hold stage started by UP instead of DN (detector bench, row detector_pump_stop) and the
loop filter's zero resistor drawn twice its length (filter bench, row filter_resistance; it moves
the model's least margin from 56.3 to 37.4 degrees and its greatest bandwidth from 3.68 to 5.66
MHz at tt in one model bench run outside CI, doc/model.rst), and so are the bring-up driver taking
a clear busy bit as lock (bringup bench) and an open tail strap in ecl_inv's layout (LVS of
signoff/ring.toml). That CI run took 33.2 minutes on eight cores with nothing else running and
180.5 CPU minutes in all (178.5 user, 2.0 system), within the 200 budgeted. It ended SIGNOFF PASS
for both configurations, with 35 of 35 specification items and 4 of 4 faults passed in bogvco and
2 of 2 and 1 of 1 in ring. The run of aae160e, whose design differs from this one only in the
combiner's base bars, took 235 CPU minutes, with its osc bench at 1.21 to 1.42 times the CPU of
this one, so the CPU time of this machine moves by that much from run to run. In this run the
lock bench at ff, the model bench at ss and ff, the noise budget at every corner and the detector
bench at tt are over their own budgets, which `signoff/pending` lists.

The twelve mismatch samples of the pump bench give other figures than in the run of e32cfff with
the same seeds. The pfd cell gained five kit cells, which changes the netlist that each sample is
drawn over; that this alone moves the draws is likely but was not checked by a run.

The whole loop on transistors was run once outside CI at each corner (`make lock-whole`): at tt
over 0.6 us its last 20 cycles lie within 6.9 ps of the two-run form (49.1 CPU minutes), at ff
over 0.3 us within 6.0 ps (43.9), and at ss over 0.6 us 10.3 to 14.6 ps from the two-run form
(53.6, schematic cells), all on the pfd cell before its long-pulse report took the last cycle;
doc/model.rst and the note on the lock's static offset give them. The block benches ran once at the four crossings on the bias cell
(`make crossings`, run of 5fa237a, and the detector bench and blk_pfdcp again on the cells of
118ad73, doc/crossings.rst); the cases still open there are on
`signoff/pending`.

![Tuning curves at tt, osc bench, CI run of 8c33ad6, schematic with ecl_inv and combiner extracted](doc/plots/tuning_tt.png)

![Lock transient at tt, lock bench, CI run of 8c33ad6, schematic with ecl_inv and combiner extracted](doc/plots/lock_tt.png)

![Cold start at tt, model bench, CI run of 8c33ad6, model](doc/plots/cold_start_tt.png)

![Phase noise by source at ff and C = 0.1, the largest total jitter, model bench, CI run of 8c33ad6, model, estimate from .noise and the impulse sensitivity function](doc/plots/phase_noise.png)

## Use

Two commands set everything up on a fresh machine and run the work. The first runs the main job,
the closed loop on transistors at the typical corner, and prints its figures. The second runs the
tests.

```
make lock
make test
```

`make layout` draws the ring's two cells from their Magic scripts, `make widespace` checks their
wide-line spacing, `make merged` extracts them and
joins each device's fingers, and `make layout-plots` renders them. `make osc` runs the oscillator bench, `make detector` the detector bench and `make
detector-crossings` its runs at N = 20 and 28 and at the two crossings, `make pump` the pump bench,
`make crossings` every block bench at the four crossings, `make lock-whole CORNER=X` the whole loop
on transistors, and `make phase-noise-plot` draws the phase noise by source. `make model` builds
the Verilog-A oscillator and the logic's library for the behavioural loop, `make logic` lints the
logic and maps it to the kit's cells, `make logic-sta` times the mapped logic with OpenSTA, `make flow`
takes the logic through the stock OpenROAD flow, `make bringup-bench` builds the C bring-up code's
bench, `make datasheet RUN=folder COMMIT=hash` fills the datasheet's tables from a run, `make
signoff` runs the whole sign-off and `make pending` prints what is not met or not built yet. Any
bench runs alone with `signoff sim signoff/bogvco.toml BENCH --corner X`.

## Tools

The project needs the `signoff` command, which judges every row of the specification from the
project's benches. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means that every failing item is listed in `signoff/pending` with its reason. It also needs
ngspice 45, xschem, GNU make, Python 3.11 with the packages in `requirements.txt`, Verilator 5,
Icarus Verilog 13, Yosys with read_slang, OpenVAF, g++, Magic, KLayout with its Python module
(`$PYTHON_EXE`), OpenROAD with its flow scripts (`$FLOW_HOME`, default `/opt/orfs/flow`), and
the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one schematic and symbol each |
| spice/ | the oscillator, divider and top level above the leaf cells, and their copies with a supply probe on each block for the power bench |
| layout/ | Magic scripts of the ring's two cells, the script that writes the kit's devices, the finger joiner and the renderer |
| rtl/ | the logic (SystemVerilog) and its synthesis script |
| flow/ | the OpenROAD flow's configuration, constraints and script for the logic |
| sw/ | C bring-up code |
| tb/ | the logic bench, its loop model, the Icarus reset test and the bring-up bench |
| bogvco/ | bench scripts, measurements, the loop gain and the noise budget (Python) |
| benches/ | the decks of the detector, pump, output, power and filter benches; osc/ the oscillator bench's decks, noise/ the noise budget's, model/ the model bench's block decks, blocks/ block testbenches for design work; crossings.toml, the crossing corners run outside CI |
| model/ | Verilog-A oscillator, behavioural loop, logic wrapper for d_cosim, stand-ins of the blocks |
| signoff/ | sign-off configuration, the copied limits, the pending list |
| doc/ | cells and interfaces, logic, the model, the noise budget, the crossings, design review, notes on design failures, plots |
| tests/ | pytest tests of the measurement code, and the planted faults in tests/faults/ |
