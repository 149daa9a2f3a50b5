# Recovery of the falling-edge flops at the slow corner

The first OpenSTA run on the mapped logic (`make logic-sta`, slow Liberty 1.08 V and 125 °C,
ideal clocks, 8 ns reference) met every data path but failed the recovery check of the flops
clocked on the falling reference edge: -2.44 ns at slow and -0.40 ns at typical. Those flops (the
Gray sample of the divided-edge count and the watchdog's divide-by-4 counter) took their reset
from the rising-edge reset synchroniser. Its one output flop drives about 200 reset pins with no
buffer in the Yosys netlist, so its edge arrives 4.9 ns after the clock at slow, and a release on
a rising edge leaves the falling-edge flops only half a cycle.

The falling-edge flops now release through a synchroniser of their own clocked on the falling
edge, with 18 loads, so each domain's recovery has a whole cycle. The worst slack is now 2.08 ns
at slow and 3.74 ns at typical. The rising-edge synchroniser still drives 185 reset pins
unbuffered. A placed design will buffer that net.
