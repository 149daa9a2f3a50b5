# Pump bench: charge lost at a coarse time step

The pump bench's transient takes most of its CPU time loading the PSP models at each time
point, and with a 20 ps largest step that step sets the number of points. Larger steps were
tried at ff, mismatch sample 1 (schematic, deck run by hand, seven offsets held two cycles):

| Method, largest step | Charge gain (uA) | Change within a pair (fC) | Zero-charge offset (ps) | ngspice CPU (s) |
|---|---|---|---|---|
| gear, 20 ps | 48.8 | 0.21 | 48.6 | 38.2 |
| trap, 20 ps | 48.9 | 0.20 | 46.7 | 38.6 |
| gear, 50 ps | 42.4 | 0.76 | 49.7 | 27.3 |
| gear, 100 ps | 39.9 | 0.74 | 46.3 | 24.1 |
| trap, 50 ps | 51.8 | 0.83 | 44.1 | 23.6 |
| trap, 100 ps | 57.2 | 0.95 | 30.9 | 18.9 |

Above 20 ps the pulses' charge is no longer resolved: the gain moves by up to 17 % and the two
cycles of one offset differ by four times as much. The bench keeps gear with a 20 ps largest
step and takes its CPU saving from fewer cycles (five offsets instead of seven).
