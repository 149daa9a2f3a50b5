# Filtered tail lines hang the converter sweep at ff

The converter with its filtered tail mirror (100 kohm rhigh, 8 pF, bypassed while rst_n is low) and
the band DAC with its filtered vtail (89 kohm, 24 pF, bypassed while preset is high, twelve times
its first current) passed their own block benches at tt, ss and ff and the osc bench at tt. With
both in the oscillator, the model bench at ff (`signoff sim signoff/bogvco.toml model --corner ff`)
did not finish within its 30 minutes: in the upward converter sweep of band 4, the point at
vctrl = 1.653 V failed Newton, gmin and source stepping, and ngspice fell back to its transient
operating point, which ran the free ring for the whole of its transient and did not end.

Cause: ngspice 45 turns its transient operating point (`optran`) on by default, with 100 ns steps
over 10 us, as the last fallback of every operating point. In a deck with the ring, a transient of
10 us with the ring running takes hours. The unfiltered cells met the same fallback at ff in five
sweep points of the CI run of be90338 (sweep0 to sweep6 of the model and osc benches' folders),
where the ring happened to stay at its balance point and the fallback returned after seconds, so
the hazard was there before the filters, and those points carried a transient state, not a solved
operating point.

Fix: every run of bogvco's own (bogvco/spice.py) switches the fallback off in its start-up file
(`optran 1 1 1 0 10u 0`, a step of zero deselects it), so a point that fails Newton, gmin and
source stepping fails at once. The converter sweeps then read the points that converged: a run
whose control block reached its closing echo is read even though ngspice exits 1 after a failed
analysis, a swept half that ends short is taken point by point, and a point that converges in no
run may only lie at an end of the sweep beyond a neighbour already on its rail (osc.kept_points).
With the filtered cells back in, the model bench at ff ran in 14.1 CPU minutes with every row met
(sim run of e84e99d).
