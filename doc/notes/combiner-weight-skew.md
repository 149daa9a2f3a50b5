# Combiner weight skewed towards the five-stage ring

With equal translinear diodes and the combiner's lower pair at one emitter each, the ring's
frequency fell much faster with C at small C than at large C. A small weight on the Vx pair moved
the frequency by far more than its share, and d ln f/dC ran from about 1.1 near C = 0 to 0.3 near
C = 1 (hand-run deck at tt, schematic devices with ideal tail currents).

Two causes were found. An npn13G2 with one emitter drops about 25 mV in its series resistances at
1 mA (V_BE is 0.79 V at 0.1 mA and 0.87 V at 1 mA at tt, against 60 mV for the exponential law).
The heavily loaded side of the lower pair then takes less than its share, so the split is
compressed towards 0.5. Eight emitters in the lower pair and four in the quad remove most of this.
The rest of the skew is in the ring itself. The combiner sums two limited, nearly sinusoidal
waveforms, and their phase difference shrinks from about 90° at C = 0 to 60° at C = 1, because the
combiner adds its own delay to both loops.

Degenerating the quad, as first planned, did not straighten f(C). Emitter resistors of 40 and 100 Ω
left the slopes almost unchanged, and larger ones made the strongly degenerated pair's gain stop
following its tail, which narrowed the range and raised the fit error. The quad is therefore left
undegenerated and takes the full 300 mV ring swing.

The X diode is now two devices against one for the Y diode, so the lower pair splits the tail as
Ix : 2·Iy, an offset of V_T·ln 2 that predistorts the weight. Band 4, hand-run deck of the leaf
cells with cx and cy from bench currents (tt, schematic):

| X : Y diode area | f at C = 0.1 / 0.3 / 0.5 / 0.7 / 0.9 (GHz) | df/dC between those points (GHz) | Td fit error |
|---|---|---|---|
| 1 : 1 | 3.807 / 3.220 / 2.870 / 2.668 / 2.536 | 2.93 / 1.75 / 1.01 / 0.66 | 3.0 % |
| 2 : 1 | 3.969 / 3.549 / 3.117 / 2.795 / 2.579 | 2.10 / 2.16 / 1.61 / 1.08 | 1.9 % |

The converter's C therefore no longer equals the current share of the Vx pair, and the loop must
use df/dC measured on the transistor benches, as it already does.
