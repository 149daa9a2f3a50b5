# In-lock pulse at ss with bcs passives

The reset path was designed for an in-lock pulse of 0.4 to 0.8 ns. At ss with bcs passives
(125 C, 2.375 V, 1.14 V) the pulse is 0.80 ns on blk_pfdcp and 0.86 ns on the detector bench;
at ff with wcs passives (-40 C, 2.625 V, 1.26 V) it is 0.42 and 0.44 ns (``make crossings``,
schematic). The reset delay spans 140 to 268 ps over the crossings, a ratio of 1.9, set by the
kit's logic. The window of 0.4 to 0.8 ns has a ratio of 2, so moving the delay would trade the
slow end for the fast one with a few picoseconds to spare.

No row judges the pulse's width. The hold and the long-pulse report judge edge order, and on the
detector bench the report sets only at lags of 0.58 ns or more at every crossing, so it stays
clear at the static phase error. The
delay was left as it is, and the case is listed as pending.
