# Long-pulse bound below the in-lock pulse when cold

With the DN sampler clocked after three of the hold line's five dlygate4sd3 cells (and the UP
sampler after three matching cells), blk_pfdcp (schematic) at ss with slow models, −40 °C,
2.375 V and vddl 1.14 V sets `wide` at zero offset. The in-lock pulse is 731 ps there and the
bound, taken in the lag sweep, is already passed at zero lag (746 ps of DN in that cycle). At tt
and ff `wide` sets from 150 ps of lag and at ss from 250 ps. The lock rule would never be met at
the cold slow crossing, which is the failure that finding F5 of the design review describes.

From tt to the cold slow crossing the in-lock pulse, set by the reset path (flop reset, a21oi,
dlygate4sd2 and output buffer), grows by 33 % (550 to 731 ps), while the delay line grows by
only 14 % (hold trip 1.98 to 2.27 ns), so a bound taken from the line loses its margin there.
Three cells also leave only 150 ps of lag at tt and ff, against the 150 ps of static phase error
that F5 counts in the in-lock pulse.

No fix is applied yet. Clocking both samplers after four cells would add about 0.3 ns (tt) to the
bound. The hold's trip at −40 °C (650 ps of lag, 1380 ps of DN) then leaves little room above it,
so the bound and the hold delay have to be set together (see the note on the hold lag).

A second attempt clocks both samplers after four cells (branch work, not in the cell yet). The
detector bench (schematic) then sets `wide` from 500 ps of lag at tt, 750 ps at ss and 400 ps at
ff, against hold trips from 800, 1150 and 600 ps, so bound < trip still holds at the three
corners with more room above the in-lock pulse. At the cold slow crossing the bench's operating
point did not converge with the fourth cell, so the crossing itself is not yet shown.

The fix is the same edge-order judgement on both sides with a shorter stage (10.4 kΩ and 54 fF,
one on DN and one on UP), so the bound no longer depends on the in-lock pulse: at zero offset UP
and DN are both high and neither side is ever high alone for long. The detector bench
(`signoff sim signoff/bogvco.toml detector`, schematic) sets the report from 0.71 ns (DN side) and
0.69 ns (UP side) of lag at tt, 0.92 and 0.93 ns at ss and 0.59 and 0.57 ns at ff, each at least
0.65 ns below the hold's trip; the crossings are in the cells document.
