# Combiner headroom in blk_dac at the hot crossings

blk_dac gave the combiner's tail sink 0.075 V below V_DS,sat at ff with 125 °C and 2.375 V, and
0.137 V below it at ss with bcs passives (125 °C, 2.375 V), against 0.096 V above it at tt
(`make crossings`, schematic). At both crossings the bias cell gives 31 and 33 µA, so every tail
grows by about 1.5 times and the sink's V_DS,sat with it.

## Cause

The bench fed the combiner's translinear diodes from two fixed 30 µA sources, so the diode line
(the diodes' current through the 7.7 kΩ rppd) stayed where it was at tt while the tail current
grew. In the IP the converter feeds the diodes, and its tail is mirrored from the same bias cell,
so the diode line and the tail node rise together.

## Fix

The bench drives the diodes from the converter cell, fed by the bias cell's `ib_vtoc`, with
vctrl set from the bias cell's vmid. A first copy of the deck so built reached no operating point
at tt, and the case stayed listed. With the level shifters of the band DAC changed (see the note
on blk_dac's operating points) and the sink's three points taken from one transient, the deck runs
at every corner and crossing. At ff with 125 °C the sink keeps 0.276 V above V_DS,sat at its worst
point (C near 0.9), against 0.188 V at tt (`signoff sim -j 5 benches/crossings.toml blk_dac
--corner tt,ss,ff,ss_cold,ff_hot`, schematic, commit 0d66550). The crossings manual gives the
other crossings.
