# Power bench time step

The power bench's run with a largest time step of 13.3 ps (25 steps a cycle at 3.0 GHz) stopped
at 2.63 ns with "timestep too small" in the output buffer's output-stage npn13G2 (xout.xq33),
after the VBIC model's temperature limiting function received NaN from its self-heating node. The
same deck with 6.67 ps (50 steps a cycle) ran to its end (hand runs of the filled deck in the
bench's folder at tt, schematic, about 21 s to the failure).

The bench keeps 50 steps a cycle of 3.0 GHz. The failure was not looked into further, so a
coarser step can't be taken to save CPU time.
