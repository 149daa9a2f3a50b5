# Pump bench: charge resolved only at a tight tolerance

The pump bench's transient spends most of its CPU time loading the PSP models at each time
point. The first form ran at ngspice's default tolerance (reltol 1e-3) with a 20 ps largest
step, which fixed the number of points. Larger steps were tried to save time, at ff, mismatch
sample 1 (schematic, the deck with seven offsets held two cycles, run by hand in that sample's
run folder):

| Method, reltol, largest step | Charge gain (uA) | Zero-charge offset (ps) | ngspice CPU (s) |
|---|---|---|---|
| gear, 1e-3, 20 ps | 48.8 | 48.6 | 38.2 |
| trap, 1e-3, 20 ps | 48.9 | 46.7 | 38.6 |
| gear, 1e-3, 50 ps | 42.4 | 49.7 | 27.3 |
| gear, 1e-3, 100 ps | 39.9 | 46.3 | 24.1 |
| trap, 1e-3, 50 ps | 51.8 | 44.1 | 23.6 |
| trap, 1e-3, 100 ps | 57.2 | 30.9 | 18.9 |

At the default tolerance the pulses' charge is not resolved once the step exceeds 20 ps. With
the deck of five offsets the tolerance was then tightened instead (gear throughout, same
sample folders, by hand):

| Sample | reltol, largest step | Zero-charge offset (ps) | ngspice CPU (s) |
|---|---|---|---|
| ff 1 | 1e-3, 20 ps (the bench's first 12-sample run) | 45.1 | |
| ff 1 | 3e-4, 100 ps | 49.0 | 24.3 |
| ff 1 | 1e-4, 20 ps | 50.7 | 54.8 |
| ff 1 | 1e-4, 50 ps | 50.6 | 37.7 |
| ff 1 | 1e-4, 100 ps | 50.9 | 36.3 |
| ff 1 | 1e-4, 200 ps | 50.9 | 32.6 |
| ff 1 | 1e-5, 50 ps | 52.0 | 86.5 |
| tt 8 | 1e-3, 20 ps (the bench's first 12-sample run) | -23.2 | |
| tt 8 | 3e-4, 100 ps | -28.0 | 22.2 |
| tt 8 | 1e-4, 200 ps | -20.3 | 30.2 |
| tt 8 | 1e-4, 500 ps | -20.5 | 30.6 |
| tt 8 | 1e-5, 50 ps | -18.3 | 65.7 |

These runs had an ideal 20 uA in place of the bias cell, which the bench now holds. At reltol
1e-4 the figure no longer depends on the step and lies within about 2 ps of the run
at 1e-5, while the default tolerance was 3 to 6 ps away and 3e-4 up to 8 ps. The bench runs at
reltol 1e-4 with a 200 ps largest step. The machine was shared with other runs, so the CPU
times compare only within one table.
