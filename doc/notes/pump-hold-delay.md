# Hold flop delay at ss

With six dlygate4sd3 cells between div and the hold flop's clock, blk_pfdcp (schematic) gave
tri_set_ns = 3.42 at ss, 2.40 at tt and 1.76 at ff. The architecture's holdover budget lets the
pump run for at most 3 ns after a missing reference edge.

The kit delay cells are 40 % slower at ss (125 °C, 1.14 V) than at tt, and the flop and the OR
gate add about 0.3 ns.

The chain now has five cells. tri_set_ns is 2.93 at ss, 2.06 at tt and 1.50 at ff. The flop
samples DN 1.75 ns after the divided-clock edge at tt, against 0.39 ns to 0.76 ns of DN pulse at
lock over the three corners, which leaves room for the static phase error.
