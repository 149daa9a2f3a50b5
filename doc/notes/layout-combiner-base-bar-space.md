# Combiner's base bars closer than M1.e

The combiner's x_n and y_n base bars (and x_p and y_p on the right) run side by side on Metal1
from the cell's edge, 0.5 and 0.6 um wide. They were drawn 0.20 um apart over 15.45 um, which
breaks M1.e (0.22 um beside a line wider than 0.3 um over a run of more than 1.0 um) at
(7.725, 19.5) and (42.275, 19.5). The kit's KLayout deck, which signoff's drc runs, reported no
violation: its M1.e measures Metal1 against its own sized copy with shielding on, and the two
bars' facing edges are the copy's own, so no pair is found.

The y bars and their risers to Q4 and Q3 now start at 19.62 um, 0.22 um above the x bars, and
nothing else in the cell moved. `make widespace` (layout/widespace.py) checks M1.e, M1.f, Mn.e and
Mn.f on both cells with shielding off and finds no violation. It runs in CI after `make layout`,
and the row tool-drc-wide-space in signoff/pending records the deck's gap.
