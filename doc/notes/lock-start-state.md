# Start state of the lock bench

Three faults were met before the lock bench started its loop cleanly.

- The hold flop is bistable at DC. A start state taken with `off` high came up with the hold set,
  so `tri` stayed high and the loop never corrected. The start state is now taken with `clr` high
  and the detector's flip-flops cleared by `.ic` on their slave latch nodes.
- The start state was taken at vctrl = 1.5 V and the loop was started at its lock point of
  1.46 V. Released at t = 0, the nodes held near 1.5 V pulled vctrl up by 40 mV within 0.5 ns,
  and the phase error grew from 950 ps to -1.6 ns before the loop turned it round (tt, whole
  transistor run, correction -66% over ten cycles). The start state is now taken at the lock
  point itself.
- The divided clock started high in one block group's operating point and low in another's, so
  the detector's DN flip-flop saw a rising edge at t = 0 and pulled vctrl down for 8 ns before
  the first reference edge. The counter's flip-flops are now cleared too, which holds div low in
  every group, and the fitted oscillator at the divided rate starts low (d_osc init_phase = 0).

The whole loop also has no reliable operating point of its own (see the note on the loop's
operating point). The start state is therefore stitched from four block groups (oscillator,
divider, detector with pump and filter, output buffer), each solved with the bias cell and with
the other blocks held by static stand-ins, and every later run holds all nodes there by `.ic`, so
that its own operating point only solves the devices' inner nodes.
