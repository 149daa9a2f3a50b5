# Filter sized from the measured oscillator gain

The first filter (3.79 kOhm, 53.9 pF, 3.39 pF) was sized for the 2.7 GHz/V of the loop budget in
the bogvco architecture (Budgets). The lock bench's open-loop runs at tt on the whole transistor
loop measured 2.831, 3.113 and 3.444 GHz in band 4 at vctrl of 1.398, 1.500 and 1.598 V. The
filter was first resized from that 3.07 GHz/V secant (3.59 kOhm, 57.2 pF, 3.58 pF).

The secant is not the gain that the loop sees. The lock bench's own points 30 mV either side of
its lock point (band 4, vctrl = 1.458 V) give 2.58 GHz/V, which put the crossover of the resized
filter at 2.74 MHz. The filter is now sized from that local slope and the pump's charge gain of
46.6 uA (blk_pfdcp, tt) for a 3.2 MHz crossover with C1/C2 = 16 and the zero a factor of four
below the crossover: R = 4.26 kOhm (rppd 1 um by 16.3 um), C1 = 48.1 pF (eight 63.3 um cap_cmim
units) and C2 = 3.00 pF (one 44.7 um unit), with a phase margin of 62.7 degrees before the
detector's sampling delay. These are hand calculations from the schematic figures, not a model
run; the loop model will check the bandwidth over bands, N and corners.
