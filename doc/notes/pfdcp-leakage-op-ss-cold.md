# blk_pfdcp stops at ss and -40 °C on the bias cell

In `make crossings` (run of 5fa237a, schematic) blk_pfdcp ran to its end at tt and at three
crossings, but at ss_cold (ss, -40 °C, wcs passives, 2.375 V) the operating point of its leakage
step failed. That step holds the static pump copy with tri and DN high and its output forced to
1.1, 1.5 and 1.9 V, each point an `op`. gmin stepping, source stepping and the transient operating
point failed at the first of them, with ngspice naming the reference input's node. signoff voids
a run with any ngspice error, so no figure of blk_pfdcp at ss_cold was kept, and the row
crossing_pfdcp_hold_clear has no value at any point. The earlier crossing run, with the bench's
ideal 20 µA in place of the bias cell, ran at ss_cold.

## Cause and fix

Not traced yet. The band DAC's shifters had a second state that stopped operating points at this
corner, and the pump's level shifters are of the same cross-coupled form, so they are the first
suspect. The bench's other runs at this corner (in-lock pulse, long pulse, hold, preset) finished
before the step failed. The case stands in signoff/pending as crossing-pfdcp-ss-cold.
