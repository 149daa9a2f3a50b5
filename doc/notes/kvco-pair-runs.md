# Oscillator gain from stepped and paired runs

The loop gain at band ends first came from band 4's curve scaled to each band, which gave Kvco 14
to 30 % high there. The measured gain was then tried as one transient per band with vctrl stepped
15 mV at a time through its lock points (band 4 at tt, schematic, hand-run decks of the model
bench's oscillator runs, step 4.44 ps).

The step did not settle within a useful time. After a step from 1.412 to 1.427 V the frequency made
30 % of its change in 0.6 ns, 93 % in 3.7 ns and 99.8 % of its early final value in 6.8 ns, the
converter's mirror pole, and a slower part went on for tens of ns. A run that starts from its
operating point also drifts by -0.2 % over 30 ns at constant C, as the ring's slow nodes follow the
start of the oscillation. Each level would have needed well over 10 ns, about 13 CPU-seconds.

Each side of a lock point is now its own run from its own operating point, and both runs are
measured over the same window, so the start-up drift is common to them and drops out of the
difference. For the same two voltages the difference was:

| Window (ns) | 1 to 4 | 4 to 8 | 8 to 12 | 10 to 20 | 20 to 30 |
|---|---|---|---|---|---|
| f(1.427 V) - f(1.412 V) (MHz) | 37.46 | 37.64 | 37.67 | 37.80 | 37.90 |
| C(1.427 V) - C(1.412 V) | -0.02155 | -0.02163 | -0.02172 | -0.02178 | -0.02185 |

df/dC stayed between -1.733 and -1.740 GHz in every window, so the slow part is the converter's,
and the dc sweep's dC (-0.02174) lies within it. The window of the model bench (1.2 to 4.2 ns) reads
the gain about 1 % below the 30 ns value. With the largest time step at 5.56 and 6.67 ps instead of
4.44 ps the 1 to 4 ns difference read 37.66 and 37.74 MHz, so the runs keep the osc bench's 4.44 ps.
The crossings alone, interpolated over seven or more cycles, err by about 10 ppm of f, below 0.1 %
of the 15 mV step.

A lock point estimated from the scaled curve can miss the pair of runs; the pair is then run again
centred on the lock point interpolated from the first, at most twice.
