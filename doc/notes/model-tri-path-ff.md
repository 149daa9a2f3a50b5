# Negative tri path at ff in the model bench

The model bench at ff stopped with "tri_delay of -6.18e-11 s is out of range" (whole CI run of
2601b88). The pump's fast off path switches at a tri level below mid-swing, so at ff the pump's
current falls through half its peak 62 ps before tri crosses vddl/2, and the measured tri path is
negative. The behavioural loop's buffer cannot run early.

Fix: the model takes a tri path below 11 ps at 11 ps (the buffer's pump_edge / 2 plus 1 ps) and
prints a note, so the model's pump stops at most 73 ps later than the cell's, the pessimistic side
for holdover. A tri path below -1 ns still stops the bench. The CI run of be90338 passed at ff with
holdover 0.184 %.
