# Pump bench: offsets off centre at ss and ff

The bench places the reference edges at fixed offsets from the counter flop's clock edge, so
the offsets that it measures at the detector's inputs carry the flop's clock-to-output delay.
With one delay for every corner, taken at tt, the measured offsets in the first 12-sample runs
(`signoff sim signoff/bogvco.toml pump` at tt, ss and ff, schematic) lay 86 ps later at ss
and 65 ps earlier at ff than at tt. At ss the most negative offset was -154 ps, so a sample
with a zero below that would have ended the run without a figure instead of a value beyond the
limit.

The deck now takes the divided edge's delay after the clock edge for each corner from those runs
(0.234, 0.321 and 0.170 ns at tt, ss and ff), so the five offsets lie within a few picoseconds
of -200 to +200 ps at every corner.
