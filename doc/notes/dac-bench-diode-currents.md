# Combiner headroom in blk_dac at the hot crossings

blk_dac gave the combiner's tail sink 0.075 V below V_DS,sat at ff with 125 C and 2.375 V, and
0.137 V below it at ss with bcs passives (125 C, 2.375 V), against 0.096 V above it at tt
(``make crossings``, schematic). At both crossings the bias cell gives 31 and 33 uA, so every
tail grows by about 1.5 times and the sink's V_DS,sat with it.

The bench feeds the combiner's translinear diodes from two fixed 30 uA sources, so the diode line
(the diodes' current through the 7.7 kohm rppd) stays where it is at tt while the tail current
grows. In the IP the converter feeds the diodes, and its 60 uA tail is mirrored from the same
bias cell, so the diode line and the tail node rise together.

A copy of the deck that drives the diodes from the converter cell at vmid (C = 0.5), fed by the
bias cell's ``ib_vtoc``, keeps the sink 0.125 V above V_DS,sat at ss with bcs passives and 0.161 V
at ff with 125 C, and 0.093 V and 0.115 V at ss and ff (``signoff sim benches/crossings.toml
blk_dac``). At tt that deck reached no operating point: gmin and source stepping and the
transient operating point failed on the converter's input transistor. With the converter's inputs
on a 1.5 V source in place of the bias cell's vmid, gmin and source stepping failed at tt too, and
that run was stopped during its transient operating point. The bench therefore keeps its fixed diode currents,
and the combiner's headroom at the hot crossings with the converter in place stands as a hand run
of that copy, listed as pending until the deck converges at tt.
