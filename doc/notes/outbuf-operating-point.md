# blk_outbuf operating point at fast, hot, low supply

With fast models at 125 °C and 2.375 V the operating point of blk_outbuf failed after gmin and
source stepping ("Transient op failed, timestep too small"). The same netlist converged at tt, ss,
ff and slow models at −40 °C. The likely cause is that one emitter pair of each latch carries no
current at DC, so its emitter node is held only by junction leakage. More gmin or source steps,
or a nodeset on the latch outputs, did not help.

The deck sets `rshunt=1e12`, which puts 1 TΩ from every node to ground. It draws at most 2.5 pA
and leaves the figures unchanged to four digits at the corners that converged without it.
