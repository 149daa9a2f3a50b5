# Divider chain

The divider (`spice/divider.sp`, subcircuit `divider`) divides the tap clock by N = 2·(10 + S). A
CML ÷2 (`div2`) feeds a CML ÷2/3 prescaler (`div23`), whose output is turned into a 1.2 V clock by
`cml2cmos` and counted by the pulse-swallow counter (`swallow`). The counter sets the modulus for S
of every five prescaler cycles, so the prescaler divides by 10 + S and the chain by N. Every tail is
an sg13_hv_nmos mirrored from the 20 µA that the bias cell sources into the cell's `ib` pin. A unit
is one 10u/0.5u finger, equal to the diode on the pin.

## Ports

| Cell | Ports, in order |
|---|---|
| div2 | vcc gnd in_p in_n ib out_p out_n |
| div23 | vcc gnd in_p in_n mod ib out_p out_n |
| cml2cmos | vcc vddl gnd in_p in_n ib out |
| swallow | vddl gnd pre s0 s1 s2 align ref mod div |

| Net in `divider` | From | To | Level |
|---|---|---|---|
| half_p, half_n | div2 | div23 clock | CML |
| pre_p, pre_n | div23 | cml2cmos | CML, pre_p rises when the first prescaler flop falls |
| pre | cml2cmos | counter clock | vddl CMOS |
| mod | counter | div23 | vddl CMOS, high for ÷3 |

## Design

`div2` is a master-slave CML flip-flop with its inverted output fed back. The clock reaches the
lower pairs through two emitter followers, which drop it one V_BE below the data levels. Each latch
has a 0.4 mA tail and 740 Ω loads.

`div23` holds two such flip-flops on the same follower pair, with 0.3 mA tails and 1 kΩ loads. The
first master computes d1 = nor(q1, q2) and the second d2 = q1·mod. Both are single-level NOR
latches: two npn in parallel on one side of the data pair and one on a reference, `vref`, at half
the swing below vcc. With mod high the flops cycle through three states, and with mod low through
two. The decision falls on the clock edge that ends the state with q1 high, and the same edge makes
q1 fall. `pre_p` is q1 inverted, so the counter clocks just after each decision, and the new modulus
has two prescaler input periods (1.11 ns at 3.6 GHz) to reach the next one.

The modulus is switched in the tail of a small CML stage, not in the latch tails. An sg13_hv switch
on `mod` steers 85 µA into a 3.5 kΩ rppd, which makes the level `x` for the second master. Steering
the master's own tail would need the complement of mod as well, and the flip-flop's Q_N moves one
inverter ahead of Q, which would leave both tail switches off for that time and let the held state
decay. The stage adds about 30 ps to the modulus loop at tt.

`cml2cmos` shifts its input down with emitter followers and 7.3 kΩ rppd, each bypassed by a 100 fF
cap_cmim, to about 0.8 V. An lv nMOS pair with a pMOS mirror load at about 170 µA compares the two
sides, and two inverters square the result. The first inverter's 3:1 ratio centres the duty.

`swallow` uses kit cells only. The four counter flip-flops have RESET_B tied high, so the cell has
no reset pin. The align hold that the cell also holds is described in the cell reference (Cells and
interfaces, pulse-swallow counter). The counter steps through five codes, each unused code goes to a used one at the next
clock, and `mod` comes straight from a flip-flop's Q.

| State c2 c1 c0 | Next | In the modulus for |
|---|---|---|
| 000 | 001 | s2 |
| 001 | 011 | s2 |
| 011 | 010 | s1, s2 |
| 010 | 100 | s1, s2 |
| 100 | 000 | s0 |
| 101, 110, 111 (unused) | 010, 100, 010 | |

The modulus flop takes s0·c2 + s1·c1 + s2·(not c2), which is high for exactly S of the five states
when S is 0 to 4. `div` is c1, which rises once a cycle and is high for two of the five counter
states.

## Sizes

| Stage | Devices | Current | Load |
|---|---|---|---|
| div2 followers | Nx = 1, 6 units each | 150 µA each | |
| div2 latches (2) | Nx = 1, 20 units each | 0.4 mA each | 740 Ω |
| div23 followers | Nx = 1, 6 units each | 150 µA each | |
| div23 latches (4) | Nx = 1, 15 units each | 0.3 mA each | 1.0 kΩ |
| div23 reference | 3 units | 85 µA | 2.0 kΩ, 40 fF to vcc |
| div23 modulus level | switch 6u/0.45u, 5 units | 85 µA | 3.5 kΩ |
| cml2cmos shift | Nx = 1, 5 units each | 100 µA each | 7.3 kΩ with 100 fF |
| cml2cmos comparator | lv nMOS 4u, lv pMOS 6u, 10 units | 170 µA | |

The sinks at l = 0.5 µm run about 25 % above their ratio when their drain sits one V_BE below vcc,
so the follower sinks have six units where 7.5 would be the nominal count.

## Results

All figures come from the schematic, with kit wire loads, in the testbench blk_divider. The clock
comes from a pulse source through 50 Ω into a bench npn pair with 300 Ω rppd loads, S from kit
buffers, and `div` drives the clock pin of a kit dfrbp_1 and 8 fF of wire. The vcc current includes
the three 20 µA bias currents. The prescaler current is the vcc current less a static copy of
`cml2cmos` and the bias currents. The modulus loop runs from the div23 clock edge that ends a ÷3
state sequence to `x` crossing `vref`, at 3.6 GHz with S = 4, and the slack is what is left of the
two input periods. The duty is that of `pre` at 900 MHz (3.6 GHz, S = 0).

| Figure | tt | ss | ff |
|---|---|---|---|
| div period at 3.0 GHz, S = 2 (ns) | 8.001 | 8.001 | 8.001 |
| N at 2.5 GHz, S = 0 | 20.00 | 20.01 | 20.00 |
| N at 3.6 GHz, S = 4 | 28.01 | 28.01 | 28.00 |
| vcc current (mA) | 3.06 | 3.02 | 3.16 |
| vddl current (mA) | 0.31 | 0.28 | 0.33 |
| div2 and div23 current (mA) | 2.80 | 2.76 | 2.89 |
| modulus loop (ns) | 0.49 | 0.65 | 0.38 |
| modulus slack (ns) | 0.62 | 0.46 | 0.73 |
| cml2cmos duty (%) | 51.1 | 49.1 | 52.9 |

The table is from `signoff sim signoff/bogvco.toml blk_divider --corner X` with the align hold in
`swallow` and `align` low. Against the counter without it, the modulus loop grew by 10 to 20 ps at
tt and ss, because `pre` now clocks six flip-flops, and the vddl current by about 0.03 mA. The
testbench takes 2.5 to 3.9 CPU-minutes (tt 2.8, ss 2.5, ff 3.9) for 65 ns of simulation in four
runs, against 78 s at tt before the align hold. The chain alone, with its own modulus loop closed
and a 6.6 ps step, took 0.88 CPU seconds per simulated nanosecond at tt and 1.16 s at ss before the
align hold (hand-run decks); the counter's flip-flops take most of that time, and the align hold
more than doubles them (see the note on the counter's simulation cost).

A hand-run deck of `swallow` alone, started from each of the eight codes, reached the five-state
cycle after one clock in every case and set mod for two of five states with S = 2 (tt).

## Limitations

Only tt, ss and ff were run. The crossings of the corners, mismatch and the input sensitivity of
`div2` were not simulated. S above 4 is not decoded as a count: 5 and 7 give ÷3 in every state and 6
gives four states.
