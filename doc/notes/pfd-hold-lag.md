# Hold flop trips on a 1 ns reference lag

The detector bench's case of a reference 1 ns late with the hold armed sets the hold at tt
(hold_lag_1ns_v = 1.2 V), and also at ff and at ss with −40 °C. Its lag sweep sets the hold from
0.80 ns of lag at tt, 1.15 ns at ss, 0.60 ns at ff and 0.65 ns at ss with −40 °C (blk_pfdcp,
schematic). Only ss passes. The design review of the first loop asks that a 1 ns lag
in lock leaves the hold clear at every corner.

The hold's trip bound was taken as the delay of its clock line (1.75 ns at tt). DN, however,
rises about 0.3 ns after the divided edge (flop and output buffer) and lasts the lag plus the
in-lock pulse (0.55 ns at tt), and the hold samples it through the a21o. At 1 ns of lag DN is
still high when the hold is clocked, so the flop takes a late reference edge for a missing one.

A longer hold line would move the trip past 1 ns of lag at tt and ff, but the kit delay cells
are about twice as slow at ss as at ff, and tri_set_ns at ss is already 2.96 ns against the
3 ns that the holdover budget allows from the divided edge. No fix is applied yet. Two ways
remain: a hold delay whose spread over corners is smaller than that of the kit delay cells (for
example an rppd and cap_cmim stage), or counting the 3 ns from the start of the pump current,
which begins about 0.6 ns after the divided edge at tt, rather than from the edge itself.

The long-pulse report is not affected: `wide` sets at every lag where the hold sets, so the
lock rule sees the pulse before the hold does.

The fix judges edge order instead of width. The hold sets when DN is high without UP at the end
of an rppd and cap_cmim stage started by DN (10.4 kΩ and 131 fF), and the kit delay cells are gone
from the cell. The detector bench (`signoff sim signoff/bogvco.toml detector`, schematic) sets the
hold from 1.56 ns of reference lag at tt, 1.97 ns at ss and 1.24 ns at ff, so a reference 1 ns
late leaves it clear at the three corners; the crossings are in the cells document.
