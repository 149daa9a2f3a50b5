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
behavioural loop take every parameter from block runs on the schematic at the same corner. Each
figure names its bench and corner. The lock figures use the specification's two-run form: the
settling run has the oscillator and divider behavioural, fitted at that corner to the open-loop
points of the same bench, with every other block on transistors; the ten-cycle run has every block
on transistors, started at the lock voltage with the reference 1 ns ahead.

Every figure in the tables below comes from one `.ci/run` on a clean clone of commit 9a14a09.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Phase error, last 20 reference cycles (ps) | 0.27 | 14.7 | 13.7 | at most 150 | lock bench, settling run (oscillator and divider fitted), schematic |
| Count between divided edges less N, 10 cycles | 0 | 0 | 0 | 0 | lock bench, ten cycles on transistors, schematic |
| Correction of a 1 ns error over 10 cycles (%) | 98.9 | 93.1 | 82.2 | at least 10 | lock bench, ten cycles on transistors, schematic |
| Band and lock vctrl (V) | 4, 1.461 | 5, 1.516 | 3, 1.394 | | lock bench, open-loop runs, schematic |
| Oscillator gain at the lock point (GHz/V) | 2.76 | 2.30 | 2.64 | | lock bench, open-loop runs, schematic |
| Band cover, C from 0.1 to 0.9 (GHz) | 1.425 to 5.209 | 1.170 to 4.062 | 1.752 to 6.786 | 2.4 to 3.6 inside | osc bench, schematic |
| Smallest overlap of adjacent bands (band) | 0.668 | 0.688 | 0.655 | at least 0.25 | osc bench, schematic |
| Largest Td fit error of a band (%) | 4.23 | 4.04 | 4.81 | at most 10 | osc bench, schematic |
| Loop bandwidth, every band and N that can lock (MHz) | 2.00 to 3.37 (19 points) | 2.73 to 3.39 (18) | 2.63 to 3.93 (16) | 1.5 to 5 | model bench, loop gain (model) |
| Phase margin, same points (deg) | 57.3 | 57.0 | 57.0 | at least 50 | model bench, loop gain (model) |
| Cold start, worst of reset at N = 24 and restart at 20 and 28 (us) | 2.75 | 2.75 | 3.07 | at most 5 | model bench, behavioural loop with the logic (model) |
| Loss-of-reference flag, worst of four stops (periods) | 13.1 | 13.1 | 13.1 | at most 16 | model bench, behavioural loop (model) |
| Holdover error at clk_p and clk_n, 2 us after the flag (%) | 0.150 | 0.176 | 0.1505 | at most 1 | model bench, behavioural loop (model) |
| Relock, worst of three short outages and one long (us) | 1.54 | 1.39 | 1.60 | at most 3 | model bench, behavioural loop (model) |
| CPU time of the lock bench (min) | 22.7 | 28.2 | 27.4 | | lock bench, whole |
| CPU time of the osc bench (min) | 11.8 | 19.8 | 18.2 | | osc bench, whole |
| CPU time of the model bench (min) | 7.0 | 11.5 | 13.4 | | model bench, whole |

| Logic figure | Value | Limit | Run |
|---|---|---|---|
| Failed checks of the logic bench | 0 | 0 | logic bench (Verilator around its per-slot loop model) |
| Named checks run | 29 | at least 8 | logic bench |
| Outputs unknown after reset | 0 | 0 | logic bench, Icarus reset test |
| CPU time, build included (min) | 0.57 | | logic bench |

The planted logic fault (the watchdog counting only from the hold, not from lor) is caught by the
logic bench. The whole of that CI run took 28.6 minutes (1714 s) on eight cores, with nothing
else running, and ended SIGNOFF OPEN with 17 of 25 specification items passed and every failing
item on `signoff/pending`. The model bench at ff takes 13.4 CPU minutes, over its 12-minute
budget, which `signoff/pending` lists. The lock bench's two final runs go side by side, so its
wall time is about its CPU time less the shorter of them, the ten-cycle run, which took 5.8, 6.3
and 7.5 CPU minutes at tt, ss and ff in that run.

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

`make osc` runs the oscillator bench, `make model` builds the Verilog-A oscillator and the
logic's library for the behavioural loop, `make logic` lints the logic and maps it to the kit's
cells, `make signoff` runs the whole sign-off and `make pending` prints what is not met or not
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
