# Output bench start at ff

The first version of the output bench ran every deck with reltol=1e-4 and a cold operating point.
At ff the first search run (band 4, vctrl 1.5 V) reached its operating point, but the ring's start
from it stopped 0.43 ns in with a time step too small at a combiner transistor. The same deck ran
through with reltol=1e-3 (as the lock bench uses), with gear integration, or with abstol=1e-11.
The bench now uses reltol=1e-3. At tt the narrowest pulse moved from 0.4630 to 0.4653 of a period
with that change.

The next search run (band 3 at vmid, 1.5575 V) then failed its operating point through gmin and
source stepping, with a resistor's temperature at NaN, as the osc bench met in band 6 at ff. Every
run now starts from the node voltages of the run before it, read from the initial transient
solution that ngspice prints in its log, with vctrl and the filter's inner node left to their
`.ic`. The search at ff then ran its five runs and ended in band 2 at 1.5356 V (output bench at
ff, schematic).

With that, the bench ran at tt, ss and ff, but its first operating point failed at fast models,
125 °C and 2.375 V (a crossing outside the corners) with the deck's 1 Gohm shunt on every node, as
blk_outbuf's did. Without the buffer it converged, and with a 1 Tohm shunt it converged with the
buffer. With 1 Tohm the first operating point then failed at ff instead, and once the band search
went through band 4 at vmid, band 3 at ff failed from that run's operating point as well. No
single shunt or start served every point tried. A run whose operating point fails is now run
again from the next start of a ladder: the last run's operating point with the shunt that served
last, the same with the other shunt, then a cold start with each. At ff the search then needed one
retry (band 3 from band 4 at vmid, converged with 1 Tohm) and ended in band 2 at 1.5354 V.
