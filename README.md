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

Figures come from the schematic with junction areas and estimated wire loads; nothing is drawn or
extracted yet. Each names its bench and corner. The lock figures use the specification's two-run
form, because the whole loop on transistors took 77 CPU minutes for 1.5 us at tt (below): the
settling run has the oscillator and divider behavioural, fitted at that corner to the open-loop
points of the same bench, with every other block on transistors; the ten-cycle run has every
block on transistors, started at the lock voltage with the reference 1 ns ahead.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Phase error, last 20 reference cycles (ps) | 0.87 | 16.6 | 12.4 | at most 150 | lock bench, settling run (oscillator and divider fitted) |
| Cycle count less N, 10 cycles | 0 | 0 | 0 | 0 | lock bench, ten cycles on transistors |
| Correction of a 1 ns error over 10 cycles (%) | 99.2 | 90.1 | 89.2 | at least 10 | lock bench, ten cycles on transistors |
| Band and lock vctrl (V) | 4, 1.461 | 5, 1.517 | 3, 1.401 | | lock bench, open-loop runs |
| Oscillator gain at the lock point (GHz/V) | 2.76 | 2.23 | 3.04 | | lock bench, open-loop runs |
| Band cover, C from 0.1 to 0.9 (GHz) | 1.425 to 5.209 | 1.170 to 4.062 | 1.752 to 6.786 | 2.4 to 3.6 inside | osc bench |
| Smallest overlap of adjacent bands (band) | 0.668 | 0.688 | 0.655 | at least 0.25 | osc bench |
| Largest Td fit error of a band (%) | 4.23 | 4.04 | 4.81 | at most 10 | osc bench |
| CPU time of the lock bench (min) | 20.3 | 24.4 | 25.8 | | lock bench, whole |
| CPU time of the osc bench (min) | 11.6 | 19.4 | 18.3 | | osc bench, whole |

Each column comes from one `signoff sim signoff/bogvco.toml BENCH --corner CORNER` run of the osc
and lock benches, five of them sharing the eight cores. The lock bench prints its CPU time as
`cpu_min` and the osc bench likewise. The whole of CI (`.ci/run` on a clean clone, eight cores)
took 26.2 minutes and 121 CPU minutes, and its osc and lock benches gave the same figures.

The cycle count is weaker than its row suggests. It counts oscillator cycles in each reference
cycle of a run that starts at the lock voltage, so it reads 24 while the loop holds its phase and
would not show a wrong modulus. Counting tap cycles between divided-clock edges is listed in
`signoff/pending` until it is built.

The whole loop on transistors at tt (lock bench with `--form whole`, run once outside CI) took
76.7 CPU minutes for its 1.5 us settling run and 83.7 minutes in all, so CI uses the two-run form.
That run still had an earlier start state, which pulled vctrl 40 mV off at t = 0; its phase error
over the last 20 cycles was 25.2 ps and its cycle count error 0, and its correction over the first
ten cycles is not a valid figure (see the note on the lock bench's start state).

Rows not yet built or met are listed with their reasons in `signoff/pending`. The stretch row of
model agreement is printed as not measured until the loop model is built. The power row has no
bench yet; the block benches at tt give about 6.1 mA for the ring, combiner and DAC, 1.0 mA for the
tap buffer, 3.1 mA for the divider chain, 10 mA for the output buffer with its 50 ohm loads and
0.35 mA for the bias (schematic, blk_vco, blk_divider, blk_outbuf and blk_bias).

![Tuning curves at tt](doc/plots/tuning_tt.png)

![Lock transient at tt](doc/plots/lock_tt.png)

## Use

Two commands set everything up on a fresh machine and run the work. The first runs the main job,
the closed loop on transistors at the typical corner, and prints its figures. The second runs the
tests.

```
make lock
make test
```

`make osc` runs the oscillator bench, `make signoff` the whole sign-off and `make pending` prints
what is not met or not built yet.

## Tools

The project needs the `signoff` command, which judges every row of the specification from the
project's benches. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means that every failing item is listed in `signoff/pending` with its reason. It also needs
ngspice 45, xschem, GNU make, Python 3.11 with the packages in `requirements.txt`, and the IHP
SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one schematic and symbol each |
| spice/ | the oscillator, divider and top level above the leaf cells |
| bogvco/ | bench scripts and measurements (Python) |
| benches/blocks/ | block testbenches for design work |
| model/ | behavioural stand-ins of the blocks |
| signoff/ | sign-off configuration, the copied limits, the pending list |
| doc/ | cells and interfaces, logic, design review, notes on design failures, plots |
| tests/ | pytest tests of the measurement code |
