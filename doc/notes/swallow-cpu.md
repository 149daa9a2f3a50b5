# Counter cost in simulation time

The chain took 1.1 CPU seconds per simulated nanosecond at a 6.6 ps step, and the swallow counter
alone took about 80 % of it (hand-run decks at tt, with and without the counter). Every kit cell
transistor is a PSP instance evaluated at every step, whether or not it switches, and the first
counter used 56 transistors of logic besides its four flip-flops (a twisted-ring code with a static
decode of S).

The counter now steps through 000, 001, 011, 010 and 100, in which c2 is high in one state, c1 in
two others and c2 low in four. The modulus is then s0·c2 + s1·c1 + s2·(not c2), which is one a22oi
and two nand2, and the next state needs two nor2. The logic is down to 24 transistors and the chain
to 0.88 CPU seconds per nanosecond. The four flip-flops (136 transistors) are most of what is left.

The align hold adds seven flip-flops and four gates (262 transistors), which more than doubles the
counter again. The first blk_swallow deck, which ran the whole chain for 174 ns, took 6.7 CPU-minutes
at tt. The bench now drives the prescaler from a half-rate source, as div2 would, and runs 63 ns at
N = 24 and 41 ns at N = 28.
