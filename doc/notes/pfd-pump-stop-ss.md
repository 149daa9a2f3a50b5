# Pump stop at ss

The detector bench measures the time from the divided edge of a missing reference cycle until the
pump current into the filter stays below 10 % of its on value, against 3 ns. It holds the
stage's delay, the edge-order gates, `tri` and the pump's fast off path together (design review,
W5). The stage's rppd and cap_cmim product spreads from 1.66 ns at ff (bcs, −40 °C) to 2.54 ns
at ss (wcs, 125 °C) for the same drawn sizes (kit models, `op` and `ac` on one device each), a
ratio of 1.53, so the trip lag at ff, which must stay above 1.1 ns, sets the delay at ss.

| Attempt | Trip lag at ff | Pump stop at ss |
|---|---|---|
| 1: stage on div, hold flop fed by `dn` and `up` through nor2b and a21o, `tri` from the flop through or2, source cuts only | 1.07 ns | 3.55 ns |
| 2: both cuts, edge order from the flops ahead of the buffers, one inverter after the stage, `tri` straight from the stage's match (nand3 and nand2) without waiting for the hold flop | 1.22 ns | 3.19 ns |
| 3: stage on the DN flop's output (see the note on the stage and div's high time), 182 fF | 1.19 ns | 3.23 ns |
| 4a: stage switches on the buffered outputs, so the flops carry less load, and the hold flop clocked by the match itself (D tied high), which takes the a21o and the setup time out of the trip | 1.59 ns | 3.34 ns |
| 4b: as 4a with the stage's capacitor cut from 182 to 131 fF | 1.24 ns | 2.81 ns |

All figures are whole runs of benches/detector.sp outside signoff, on the schematic at N = 24 (tt models at
27 °C, ss at 125 °C, 2.375 V and 1.14 V, ff at −40 °C, 2.625 V and 1.26 V). The signoff runs of
the final cell are in the cells document.

The last attempt meets both bounds, because the trip lag no longer carries the hold flop's
input gate and setup time, while the pump path never carried the flop's clock to output. The
gap from the trip lag to the pump stop is 0.82 ns at ss and 0.31 ns at ff in the signoff runs
(`signoff sim signoff/bogvco.toml detector --corner tt,ss,ff`), whose missing-edge run uses gear
integration (see the note on trapezoidal ringing in the detector bench).
