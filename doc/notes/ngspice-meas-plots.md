# Measured values lost between transient runs

A bench that ran several transients in a `while` loop and measured the tap swing and supply current
inside one pass of it stopped with `Error: RHS "(tap_hi - tap_lo)/1m" invalid` when it printed
them after the loop. Each `tran` opens a new plot, and `meas` stores its result in the plot that is
current at the time, so the values were no longer visible once the next run had started.

blk_vco now creates its result vectors before the first run and assigns their elements inside the
loop. A vector made before any analysis lives in the constant plot and is reached from every later
plot.
