# Converter mirror pole inside the loop bandwidth

With 160u/4u output mirrors the converter's transconductance fell by 3 dB at 8.4 MHz and lagged by
24° at 3.2 MHz (tt, hand-run deck), which would take a large share of the loop's phase margin. Three
long gates on each mirror node loaded a weak-inversion diode.

The mirrors now use L = 1 µm. blk_vtoc (schematic) gives a 129 MHz bandwidth and 1.7° of lag at
3.2 MHz at tt, and 2.0° at ss. The shorter gates raise the flicker noise of Ix − Iy at 10 kHz from
7.2 to 12.8 pA/√Hz, an offset at which the loop suppresses the converter's noise.
