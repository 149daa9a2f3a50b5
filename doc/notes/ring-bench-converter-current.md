# The ring bench's converter current

The ring bench (blk_vco) fed the combiner's diodes from two fixed sources, 60 uA in all, split by
C. That was the converter's output when the bench was written. The converter was later run at
four times its current and its output mirrors at twice the pair's current, so that it now gives
24 times its bias input (488 uA at tt from the bias cell's 20.4 uA), and the combiner's diode
resistor was shortened for that current. The bench kept 60 uA, so its ring ran with the
combiner's diodes an eighth of the current that the IP gives them, and its figures were no
longer those of the IP's ring. Nothing compared the bench's ring with the vco subcircuit that
the same deck runs.

The bench now takes its stand-in current from the bias cell, 24 times the bias cell's ib_vtoc,
split by C, so that it follows the bias current at every crossing as the converter does. It
prints the difference between the ring at C = 0.5 and the vco subcircuit at vmid (stand_in_pct),
and the crossing row crossing_vco_stand_in holds that difference within 2 % at tt and at the
four crossings.
