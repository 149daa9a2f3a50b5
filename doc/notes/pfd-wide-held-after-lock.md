# Long-pulse report held after lock

The pfd cell's two long-pulse flops were clocked only by the end of their rppd and cap_cmim
stage, and a stage ends only while its pulse stays high. The in-lock pulse is shorter than the
stage at every corner, so once the loop had settled neither flop was clocked again and `wide`
kept the last sample until `clr`. The logic raises `clr` only at a sequence start or a watchdog
event, and its lock rule needs `wide` low for four windows. A start whose acquisition set `wide`
with one sign and settled from the other side therefore never locked.

The behavioural detector had clocked the same flops at every divided and reference edge, so its
`wide` cleared in every cycle of lock and no model run showed the fault. With the model's flops
clocked only while the pulse is still high, the model bench at ff (run of 1b1a1aa, model on
schematic block figures) did not lock within 5 us after the restart to N = 26. A detector bench run with the divided edge
1.46 ns ahead for three cycles after `clr` and nine aligned cycles after them left `wide` high to
the end at tt and ff (run of 1b1a1aa, schematic; it cleared at ss, where the aligned pulse just
outlasts the stage).

The cell now has a report flop that takes the OR of the long-pulse flops on an and2 of the UP and
DN flops' Q_N outputs, which rises as each cycle's later pulse ends. The same and2 holds the
long-pulse flops clear between pulses through a nor2 with `clr`, so `wide` is the report of the
last completed cycle and falls at the end of the first short one. The detector bench's clear run
gives one aligned cycle at tt, ss and ff (CI run of aae160e, schematic), and the model's detector
follows the cell.

A first version clocked the report at the start of the reset (an inverter on rstb). In a cycle
whose lag lies just above the bound, the long-pulse flop resolves up to 0.27 ns after its clock,
later than the reset's start, so the report missed three 50 ps steps of lag and the DN bound moved
from 0.71 to 0.86 ns at tt (detector bench on that version, not committed, schematic). The end of the pulses comes about half a reset later and moves the
bounds by one step at most.
