# CPU time of the detector's lag sweep

The first form of the lag sweep wrote the two swept copies of the pfd cell into the same include
as the pump bench's single copy, so the pump runs carried three detectors and took 1.0 CPU minute
each instead of 0.3. The copies now have their own include, read by the detector deck alone.

The sweep of 34 cycles, 100 ps a cycle up to 3.15 ns of lag, took 3.5 CPU minutes at tt with two
copies and their level shifters. The run now stops once the hold has set (a `stop when` on
hold_late), the last of the three outputs to set, which brings it to 0.9 to 1.1 CPU minutes at tt
with the cell's hold bound at 0.75 ns.
