# Divider sinks above their ratio

The first divider drew 4.2 mA from vcc against about 3 mA planned (hand-run copy of the blk_divider
deck, tt, schematic). The sg13_hv mirrors at l = 0.5 µm give 20.3 µA a unit at 0.8 V but 25 µA at
1.7 V, so the follower sinks, whose drains sit one V_BE below vcc, ran 25 % high. Their unit count
was cut from 8 to 6, and the reference sink was sized from its measured current. An l of 1 µm holds
the ratio within 10 % from 0.3 V to 1.7 V but needs four times the gate area on each bias pin, so
the shorter device was kept.
