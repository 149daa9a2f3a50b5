# Operating point of the osc bench at ff, band 6

At ff the osc bench stopped at band 6, C = 0.1 (vctrl = 1.746 V): the transient's operating point
failed through gmin and source stepping, and the thermal node of a resistor went to NaN on the
way. The band runs started from a guess that held only the converter's and the bias cell's nodes,
so the ring's balance point at that band's tail current was left to the solver, which found no
way to it from a cold start.

The C sweep of each band already solves the unloaded ring, converter and bias at every vctrl, and
all its points converged at ff. Each band run now takes every node of the swept point nearest its
vctrl as its guess, with the latch loads held as before. The failing point then ran in 19 s and
gave 6.20 GHz at C = 0.101 (osc bench at ff, schematic, a run of that one deck).
