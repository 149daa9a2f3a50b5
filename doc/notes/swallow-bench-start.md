# blk_swallow read a held period as the count

At ff the first blk_swallow run printed n_24 = 36 and then 48 (`signoff sim signoff/bogvco.toml
blk_swallow --corner ff`, schematic). The counter has no reset, so its power-up state, and with it
the times of the divided edges, moved between corners. At ff the second edge of the count fell after
align had risen, so the count measured a held period.

The bench now starts every flip-flop of the cell cleared (`.ic` on the slave latch, as the lock bench
does), so the divided edges fall within a fraction of a nanosecond of each other at every corner, and
the count starts from 1 ns.
