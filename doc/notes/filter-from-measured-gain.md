# Filter sized from the measured oscillator gain

The first filter (3.79 kOhm, 53.9 pF, 3.39 pF) was sized for the 2.7 GHz/V of the loop budget in the bogvco architecture (Budgets). The lock
bench's open-loop runs at tt, band 4, on the whole transistor loop measured 2.831, 3.113 and
3.444 GHz at vctrl of 1.398, 1.500 and 1.598 V, which is 3.07 GHz/V near the lock point
(schematic). With the pump's charge gain of 46.6 uA from blk_pfdcp at tt, the first filter put
the crossover at 3.36 MHz.

The filter is now sized from those measured figures for a 3.2 MHz crossover with C1/C2 = 16 and
the zero a factor of four below the crossover: R = 3.59 kOhm (rppd 1 um by 13.7 um),
C1 = 57.2 pF (eight 69 um cap_cmim units) and C2 = 3.58 pF (one 48.8 um unit), with a phase
margin of 62.7 degrees before the detector's sampling delay (hand calculation, not a model run).
