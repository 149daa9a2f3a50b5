# Output buffer

The output buffer (cell `outbuf`) drives the CML clock off chip and gates it with `en`. It is built
from npn13G2 current-mode stages with rppd loads, and every tail is an sg13_hv_nmos mirrored from the
20 µA that the bias cell sources into `ib`.

## Ports

| Port | Direction | Function |
|---|---|---|
| vcc | supply | 2.5 V |
| vddl | supply | 1.2 V, used only by the inverters of the enable and clear level shifts |
| gnd | supply | 0 V, substrate of every npn13G2 and rppd body |
| in_p, in_n | in | tap clock, CML at vcc and vcc − 0.3 V |
| en | in | enable, vddl CMOS, asynchronous to the clock |
| rst_n | in | clears both retimer flops to closed while low, vddl CMOS, level-shifted to 2.5 V inside the cell |
| ib | in | 20 µA bias, held near 0.8 V by the diode M1 |
| clk_p, clk_n | out | output clock with 50 Ω back-termination to vcc |

## Design

The tap clock enters through two emitter followers (Q1, Q2, Nx = 1), so the tap buffer sees only
two small bases. The followers shift the clock down by one V_BE to `clock_p` and `clock_n`, which
drive the lower pairs of four latches and of the predriver.

`en` is turned into a CML level by a kit inverter and an sg13_hv_nmos pair with 7.4 kΩ loads and a
40 µA tail. Two master-slave flip-flops retime it. Both take the falling edge of the clock, so the
output of the second flop (`gate`) moves about 45 ps after a falling edge (tt) and is then still for
the rest of the period. The first flop gives a metastable sample a full period to resolve.

`rst_n` clears both flops to closed. A kit inverter and a cross-coupled sg13_hv pair shift it to
`clear_h`, at vcc while `rst_n` is low, and an sg13_hv nMOS on each latch then carries the latch's
whole tail into its closed output and lifts the tail above the clock pair. The flops therefore
hold the gate closed from power-up, with or without a tap clock, until `rst_n` rises.

The predriver is a series-gated AND with a 1 mA tail. The clock steers the tail between the gate
pair and a cascode (Q29). Both paths end on `drive_p` while the clock is low, so a change of the
gate during the low phase cannot reach the output. With the gate low, `drive_p` stays low in
both clock phases and the output rests with clk_p low and clk_n high. The cascode keeps the
collector of Q31 at one V_BE, which keeps every npn13G2 in the cell below 1.4 V of V_CE at ff.

The predriver drives the output pair (Q32, Q33, Nx = 4) directly. Its 8 mA tail flows into 50 Ω on
chip and 50 Ω outside in parallel, which gives 200 mV per side and 400 mVpp differential. Emitter
followers between the predriver and the output pair were left out because they would put about
2 V across the off transistor of the pair at ff.

## Sizes

| Stage | Devices | Current | Load |
|---|---|---|---|
| bias diode | M1, 10u/1u | 20 µA | |
| enable level shift | M2, M3 10u/0.45u, M4 2 units | 40 µA | 7.4 kΩ |
| input followers | Q1, Q2, M5, M6 12 units each | 240 µA each | |
| four latches | Nx = 1, 6 units each | 120 µA each | 2.5 kΩ |
| retimer clear | M13, M14 10u/0.45u, M15, M16 1.5u/0.4u, M17 to M20 2u/0.45u | a latch tail each while `rst_n` is low | |
| predriver | Nx = 1, M11 50 units | 1.0 mA | 300 Ω |
| output pair | Nx = 4, M12 376 units | 8.0 mA | 50 Ω |

A unit is one 10u/1u finger of sg13_hv_nmos, equal to the diode. The output sink has 376 rather
than 400 fingers because its drain sits near 1.5 V against 0.8 V on the diode. The gates on `ib`
add up to about 17 pF, so the line needs about 0.7 µs to charge from the 20 µA at power-up.

## Results

All figures come from the schematic, with kit wire loads, in the testbench blk_outbuf. The tap
clock comes from a bench CML pair with rppd loads, `en` from a kit buffer, and each output sees
50 Ω to vcc and 0.3 pF. `en` is toggled 16 times, with its edges stepping through the clock period
in sixteenths (eight enables and eight disables). The swing is the smallest settled level, taken
halfway through each pulse, high minus low. The current is taken from vcc, external loads included.

| Corner | Clock | Narrowest pulse (period) | Swing (mVpp) | Current (mA) |
|---|---|---|---|---|
| tt | 3.0 GHz | 0.489 | 400 | 9.98 |
| tt | 3.6 GHz | 0.486 | 415 | 9.96 |
| tt | 2.4 GHz | 0.491 | 395 | 9.99 |
| ss | 3.0 GHz | 0.488 | 433 | 9.84 |
| ss | 3.6 GHz | 0.485 | 445 | 9.83 |
| ss | 2.4 GHz | 0.491 | 415 | 9.86 |
| ff | 3.0 GHz | 0.489 | 382 | 10.16 |
| ff | 3.6 GHz | 0.487 | 388 | 10.15 |
| ff | 2.4 GHz | 0.492 | 383 | 10.17 |

The 2.4 and 3.6 GHz rows set the deck's parameter `freq` with the `--at` option of `signoff sim`.

Hand runs of the same deck outside the sign-off command gave a narrowest pulse of at least 0.483 of
a period at 3.6 GHz for slow models at −40 °C and 2.375 V, fast models at 125 °C and 2.375 V, and
both device sets against the opposite passives. At ss and 3.6 GHz the gate settles 0.27 of a period
before the next rising edge. In a hand-run AC deck (tt) each input loads the tap buffer with about
4 fF at 3 GHz, wire load included.

A copy of the testbench with a single enable edge was bisected to within 10 fs of the point where
the first output pulse moves by one cycle (tt, 3.0 GHz). The first flop then stays metastable for
about 150 ps and its slave passes a partial pulse, but the second flop and the output stay clean.
The narrowest output pulse in that run is 0.488 of a period.

## Limitations

The output bench clocks the buffer from the ring on transistors and judges the no-runt row. Its
power-up case counts any output edge before the first enable as a pulse of zero width, so the
case with `rst_n` low now feeds that row.

The emitter followers pull down with their sink current only, so `clock_p` and `clock_n` fall in
about 65 ps against 27 ps for the rising edge (tt, 3.0 GHz). The predriver restores edges of about
20 ps at the output.
