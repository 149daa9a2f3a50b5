# blk_pfdcp stops at ss and -40 °C on the bias cell

In `make crossings` (run of 5fa237a, schematic) blk_pfdcp ran to its end at tt and at three
crossings, but at ss_cold (ss, -40 °C, wcs passives, 2.375 V) the operating point of its leakage
step failed. That step held the static pump copy with tri and DN high and its output forced to
1.1, 1.5 and 1.9 V, each point an `op`. gmin stepping, source stepping and the transient operating
point failed at the first of them, with ngspice naming the reference input's node. signoff voids
a run with any ngspice error, so no figure of blk_pfdcp at ss_cold was kept, and the row
crossing_pfdcp_hold_clear had no value at any point. The earlier crossing run, with the bench's
ideal 20 µA in place of the bias cell, ran at ss_cold.

## Cause

Not traced to a device. Each `op` solved the whole deck from nothing, with the static copy's
control inputs already high. The pump's level shifters hold a weak cross-coupled latch, of the
form that gave the band DAC's shifters a second state at this corner, and are the first suspect.
The bench's transients at the same corner, which start from the copy's quiet state, all ran.

## Fix

The leakage step is one transient from the quiet state: tri and DN rise at 10 ns, the output is
held at 1.5, 1.1 and 1.9 V for 300 ns each, and the current is averaged over the last 20 ns of
each. It runs at ss_cold and tt (commit 7544ff8), and every other figure at tt is unchanged. The
transient's figure is an upper bound that still holds settling current: -0.511 nA at 1.9 V at tt
with 300 ns steps, -2.06 nA with a first try of 100 ns steps, against -0.000 nA from the
operating point. The level shifters were not changed.
