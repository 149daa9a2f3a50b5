# Power bench reference phase

The first try found the first divided edge in the power run itself: the run stopped at that
edge, the reference's delay was set to the next divided edge one period later, and the run was
resumed. The loop did not lock. With no reference edge at the first divided edge, the detector
held DN for a whole reference period, the ring slowed and the divided edges came 0.17, 0.73 and
1.08 ns after the reference edges that followed (hand run of the filled deck at tt, schematic).

The bench now runs twice from the same start in one ngspice session. The first run, 5 ns long
with the reference held low, measures the first divided edge (near 2.7 ns at tt). The second
starts again with the reference's mid-swing on that edge, and the bench fails unless every
divided edge of the measured cycles lies within 0.2 ns of its reference edge. This costs one more
operating point and 5 ns of transient, where the lock bench's own first-edge run takes 14 ns
(about 1.2 CPU-minutes at tt).

A version that stopped the first run at the edge with `stop when` had to clear the stop with
`delete all` before the second run, which also cleared the deck's `.save` list, so the second run
wrote every node (a 190 MB raw file). The fixed 5 ns run needs no stop.
