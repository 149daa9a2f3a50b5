# Pump code per N from the measured oscillator gain

With the pump at code 4 (50 µA) for every N, the model bench at ff (schematic, Kv measured at each
lock point) gave 4.31 MHz in band 1 at N = 22 and 4.22 MHz in band 2 at N = 26, above the 4.2 MHz
upper end of the design aim (1.8 to 4.2 MHz). Both lock points sit at low C (0.33 and 0.31), where
the measured Kv is highest (3.90 and 4.49 GHz/V). At tt and ss every lock point lay between 2.17
and 3.68 MHz.

The loop gain follows the lock point's C, not N, but the bring-up code only knows N, and the pump
code is the lever that it sets. N = 22 and 26 are the ratios whose lock points reach lowest in C
at ff, so their pump runs at code 3 (43.75 µA nominal). The same ff block figures with that table
give 2.10 to 4.05 MHz and at least 55.0° of margin. The lowest points at the other corners fall by
about 12 % with it, which leaves them above 1.8 MHz (tt 2.31 MHz in band 6 at N = 26 before the
change, ss 2.33 MHz in band 7 at N = 22).
