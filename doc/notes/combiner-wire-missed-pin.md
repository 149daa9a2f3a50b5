# A wire that missed its pin in the combiner redraw

In the first wired drawing of the combiner, the wire meant for the base of Q9 (the y diode) ended
20 units to the left of the pin. The npn13G2 symbol has its base 20 units left of the instance
point, and the wire had been placed as if it were 40. xschem gave the base a net of its own
(net1) and exited with status 10, so `make netlists` failed and removed the combiner's netlist.

Q9 was moved so that its base lands on the wire's end. `python3 -m bogvco.netlist` then found no
device line changed against the netlists from before the redraw, and tests/test_netlist.py now
fails on any net that xschem named itself in a cell netlist.
