# blk_pfdcp hold sweep at ss and -40 C

blk_pfdcp sweeps the lag by 50 ps a cycle over 40 cycles, up to 2.0 ns. At ss with -40 C the
hold trips at 2.06 ns (detector bench at that crossing), so the hold never set in the sweep, the
measure of its first rise found nothing, and the deck printed the long-pulse sweep's stale cycle
as the hold's lag (950 ps). signoff voided the run for the failed measure (``make crossings``).

The fix is a longer sweep, at least 50 cycles for 2.5 ns. It was not made: the deck takes 12 to
15 CPU-minutes a run, and the detector bench, which CI runs, measures the same trip at every
corner and crossing.
