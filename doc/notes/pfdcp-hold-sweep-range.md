# blk_pfdcp hold sweep at ss and -40 C

blk_pfdcp swept the lag by 50 ps a cycle over 40 cycles, up to 2.0 ns. At ss with -40 C the
hold trips at 2.06 ns (detector bench at that crossing), so the hold never set in the sweep, the
measure of its first rise found nothing, and the deck printed the long-pulse sweep's stale cycle
as the hold's lag (950 ps). signoff voided the run for the failed measure (``make crossings``).

The sweep now runs 50 cycles, to 2.5 ns. At ss with -40 C the hold then trips at a lag of
2050 ps, and every other figure of that run and of the run at tt equals the earlier one. At ss and
ff the hold trips at 1950 and 1200 ps (``signoff sim -j 2 benches/crossings.toml blk_pfdcp --corner
ss_cold,tt,ss,ff``).
