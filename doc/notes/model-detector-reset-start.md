# Behavioural detector's reset stuck at start-up

The model bench at ss found no lock at N = 26, with vctrl unmoved from the preset for the whole
run. The behavioural detector's reset node had risen 2.4 ns into the run and never fell: UP and DN
both rose for a moment at the start, before clr was high, and the reset gate, an XSPICE and gate
with the in-lock pulse as its rise delay and 5 ps as its fall delay, rose after clr had already
cleared them. No input of the gate changed again, so it stayed high and held both flip-flops
cleared. At tt the start went the other way and the loop ran.

The reset is now the and of UP, DN and their copy delayed by the pulse width (equal delays both
ways), so it falls as soon as either flip-flop is cleared. The align hold's time-out buffer got
equal delays both ways for the same reason. A rerun of the ss start with the new detector gave
UP and DN pulses from the first cycle after clr fell.
