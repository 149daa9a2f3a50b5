# Reference edge before the counter stops

A hold released by the first reference edge after align rose would often end before it had stopped
anything. Align comes from the watchdog, which runs on the divided clock, so it rises near a divided
edge with the counter in 011, and the counter then needs up to one divided period (6.7 ns at N = 24)
to reach 001. A reference edge in that time would clear the hold, and the relock would start at the
phase the outage left. This was found by working the state sequence, before any run.

The release flop `xseen` samples `stopped` (the counter in 001 with `hold_sync` high), not the hold,
so only the first reference edge after the stop releases it. blk_swallow shows a reference edge
between align and the stop that is ignored (ignored_ref_before_stop_24_ns). The timeout counts from
the stop as well, so it runs only while the counter is held.
