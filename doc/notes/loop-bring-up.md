# Bring-up of the loop from behavioural blocks

The loop was first closed at tt with every block behavioural (d_osc oscillator fitted to
2.7 GHz/V, d_fdiv divider, XSPICE detector with a 170 ps reset, ideal pump, filter and bias). It
settled from the reference 940 ps ahead to 4.2 ps within 1 us, with a 98% correction over the first ten
cycles. With the transistor filter in place of its stand-in it settled to 3.4 ps.

Swapping further blocks one at a time, with the behavioural oscillator and divider still in
place, did not reach a verdict on the loop: those mixed decks failed at the operating point (see
the notes on the loop's operating point and on the behavioural outputs), or, with the transistor
detector, the d_fdiv stand-in stopped after its first output edge. The remaining swaps were
therefore made in the other order. The lock bench's split form runs the transistor detector,
level shifter, pump, filter, bias and output buffer with the oscillator and divider behavioural,
and its ten-cycle run and the whole form run every block on transistors. Each of those runs
locked at tt once the start state was right (see the note on the lock bench's start state).
