# First kick inside the ring's start-up

The first noise budget at tt gave 42 ps of jitter from the ring at C = 0.1, against 1.7 ps at
C = 0.5. The sensitivity of inverter 1's output read -1.48e15 rad/C at one phase, fifty times
the other points.

The ring run starts from the operating point at the balance point, and the tap's first three
periods were 195, 173 and 14 ps short of the steady period. The first kick came five periods
after the start, so the line fitted through the crossings before it took in the third period,
and the step at the kick absorbed the start-up.

The kicks now begin after eight periods of free running, and a kick whose crossings leave the
fitted line and step by more than 0.2 ps stops the bench instead of giving a figure. The same
run then gave 2.98 ps from the ring at C = 0.1 (noise budget at tt, run by hand on the model
bench's block figures).
