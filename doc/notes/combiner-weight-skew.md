# Combiner weight skewed towards the five-stage ring

With equal translinear diodes the ring's frequency fell much faster with C at small C than at
large C. A small weight on the Vx pair moved the frequency by more than its share, and df/dC at
band 4 fell from 2.65 GHz near C = 0.2 to 0.82 GHz near C = 0.8 (first row below). The loop
bandwidth would follow that slope over a range of more than three to one.

The skew comes from the ring's waveforms. The combiner sums two limited, nearly sinusoidal
waveforms, and their phase difference shrinks from about 90° at C = 0 to 60° at C = 1, because the
combiner adds its own delay to both loops. It is not the ohmic drop of the small HBTs: a quad of four
emitters and a lower pair of eight made the skew slightly worse (df/dC from 2.91 to 0.67 GHz), as
their capacitance loads the output and the emitter nodes.

Degenerating the quad, as first planned, did not straighten f(C) either. In a hand-run deck of the
ring (tt, schematic devices with ideal bias currents) emitter resistors of 40 and 100 Ω left the
slopes almost unchanged, and larger ones made the degenerated pair's gain stop following its tail,
which narrowed the range and raised the fit error. The quad is left undegenerated and takes the full
300 mV ring swing.

The X diode is now two devices against one for the Y diode, so the lower pair splits the tail as
Ix : 2·Iy, an offset of V_T·ln 2 that predistorts the weight. Band 4, hand-run deck of the leaf
cells with cx and cy from bench currents and 60 fF across each inverter output (tt, schematic):

| Combiner | f at C = 0.1 / 0.3 / 0.5 / 0.7 / 0.9 (GHz) | df/dC between those points (GHz) | Td fit error |
|---|---|---|---|
| equal diodes | 3.898 / 3.368 / 3.051 / 2.849 / 2.685 | 2.65 / 1.59 / 1.01 / 0.82 | 3.1 % |
| X diode twice the Y diode | 4.091 / 3.663 / 3.295 / 2.995 / 2.745 | 2.14 / 1.84 / 1.50 / 1.25 | 0.4 % |

d ln f/dC is then 0.55, 0.53, 0.48 and 0.44 between the same points, against 0.59, 0.53, 0.45 and
0.40 for f = 1/((6+4C)·Td). The inverter capacitor was raised to 66 fF afterwards to bring band 4
back to 3.1 GHz at C = 0.5.

The converter's C therefore no longer equals the current share of the Vx pair, and the loop must
use df/dC measured on the transistor benches, as it already does.
