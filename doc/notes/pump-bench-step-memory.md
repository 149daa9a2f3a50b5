# Pump bench: the cycle after an offset step

The first form of the pump bench gave each offset one reference cycle and stepped the offset
by 80 ps a cycle, from the most negative to the most positive. At ff, mismatch sample 1
(schematic, with an ideal 20 uA in place of the bias cell that the bench now holds), the zero-charge offset came out at 48.2 ps in the bench's run
(`signoff sim signoff/bogvco.toml pump --corner ff`), with the offsets rising, and at 42.7 ps
from the same deck with the offsets falling, run by hand in that sample's run folder. At
the offsets next to zero the net charge differed by about 0.25 fC between the two orders, so
each cycle carries part of the charge of the cycle before it.

In lock every cycle follows one of the same offset, so each offset is now held for two cycles
and only the second is kept. The same deck with pairs of cycles (seven offsets, 100 ps apart)
gave 48.7 ps rising and 46.4 ps falling, and the change between the two cycles of one offset is
printed as `pair_change_fc`.
