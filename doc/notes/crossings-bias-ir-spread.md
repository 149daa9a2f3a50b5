# Swings and the converter's window follow the bias cell

With every block bench fed by the bias cell, `make crossings` (run of 5fa237a, schematic) missed
the converter's window rows at all four crossings. C = 0.1 lies 0.177 to 0.183 V above vmid at
the cold crossings with wcs passives and 0.318 to 0.335 V at the hot crossings with bcs passives,
against 0.229 V at tt and rows of 0.21 to 0.23 V. The same run gives a tap swing of 286 to 532 mV
(360 mV at tt) and an output swing of 311 to 635 mVpp (407 mVpp at tt).

## Cause

The bias cell is a beta multiplier on an rppd, so its current goes as 1/(mu R^2) and spreads
from 14.5 to 33.2 µA over the crossings. Every swing of the IP and the converter's window are
that current, mirrored, times another rppd, so they go as 1/(mu R) and do not hold. The loop's
gain Icp R Kvco keeps the ratio, because the pump follows the same current and the filter's
resistor is rppd, so the bandwidth moves only with df/dC.

## Fix

Not built. A bias output whose current times an rppd is held (a reference voltage across an rppd
of the same kind, mirrored to the tails) would hold the swings and the window. The ring's loads
and sinks, the buffer's swing row (400 mVpp) and the pump's headroom must then be checked again.
The case stands in signoff/pending as crossing-vtoc-window.
