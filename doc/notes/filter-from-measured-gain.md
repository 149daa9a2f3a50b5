# Filter sized from the measured oscillator gain

The first filter (3.79 kOhm, 53.9 pF, 3.39 pF) was sized for the 2.7 GHz/V of the loop budget in
the bogvco architecture (Budgets). It was then resized twice from figures that proved wrong.

- From the 3.07 GHz/V secant of the lock bench's open-loop runs at 1.398, 1.500 and 1.598 V
  (band 4, tt): 3.59 kOhm, 57.2 pF, 3.58 pF. The secant is not the gain that the loop sees at its
  lock point.
- From the 2.58 GHz/V of points 30 mV either side of the lock point: 4.26 kOhm, 48.1 pF, 3.00 pF.
  Those runs had started from the operating point at 1.5 V, and the converter had not settled
  within them (see the note on band selection).

With every open-loop run starting from its own operating point, the lock bench at tt (band 4,
lock point 1.461 V, schematic) measures 2.76 GHz/V. The filter is now sized from that slope and
the pump's charge gain of 46.6 uA (blk_pfdcp, tt) for a 3.2 MHz crossover with C1/C2 = 16 and the
zero a factor of four below the crossover: R = 3.99 kOhm (rppd 1 um by 15.25 um), C1 = 51.6 pF
(eight 65.5 um cap_cmim units) and C2 = 3.22 pF (one 46.3 um unit), with a phase margin of
62.7 degrees before the detector's sampling delay. These are hand calculations from the schematic
figures, not a model run; the loop model will check the bandwidth over bands, N and corners. The
osc bench's df/dC and dC/dV at band 4 give 3.19 GHz/V at C = 0.3 and 2.56 GHz/V at C = 0.5 (tt),
which bracket the lock bench's figure at C near 0.4.
