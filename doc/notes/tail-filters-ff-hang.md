# Filtered tail lines hang the converter sweep at ff

The converter with its filtered tail mirror (100 kohm rhigh, 8 pF, bypassed while rst_n is low) and
the band DAC with its filtered vtail (89 kohm, 24 pF, bypassed while preset is high, twelve times
its first current) passed their own block benches at tt, ss and ff and the osc bench at tt. With
both in the oscillator, the model bench at ff (`signoff sim signoff/bogvco.toml model --corner ff`)
did not finish within its 30 minutes: in the upward converter sweep of band 4, the point at
vctrl = 1.653 V failed Newton, gmin and source stepping, and ngspice fell back to its transient
operating point, which ran the free ring for the whole of its transient and did not end. The sweep
of the same band with the unfiltered cells reaches the same point without the fallback.

Cause: not found. The same class of failure was met in the osc bench at tt, where a dummy switch
on the converter's rst_n made one operating point of band 3 run for 19 CPU minutes; that dummy was
removed. An `optran` command in the sweep's control block, to shorten the fallback, made ngspice
exit with a segmentation fault.

Fix: none yet. The filtered cells were taken out of the design, so the converter and band DAC on
the schematic are the unfiltered ones, and the review rows of the two tail lines stay open. The
next attempt must find the operating point that fails, for example by the sweep's iteration count
at each point, before the cells go back in.
