# Converter and combiner diodes above their noise share

The noise budget's first run at tt (the budget run by hand on the model bench's block figures at
tt, schematic, before the change below) gave 2.44 to 2.68 ps from the converter, 1.93 to 2.82 ps
from the combiner (its node and its split together) and 0.44 to 0.59 ps from the bias cell through
vmid, at the lock points nearest C = 0.1, 0.5 and 0.9. The plan gives 2.0 ps to the converter, the
combiner's diodes, the converter's tail and vmid together. Referred to vctrl at 1 MHz at C = 0.9,
the converter's output mirror M7 and its diode M6 gave about 15 nV/rtHz each and the Y diode Q9
about 16 nV/rtHz, with the mirrors in weak inversion at 30 uA and the diodes at the pair's own 60
uA.

Attempt 1, reverted: the output mirrors copied their diodes four times (M4 and M6 40u/1u, M5 and
M7 160u/1u, M8 one sixth of M6), so the diodes ran at 240 uA and the mirrors at 0.75 uA a square,
and R9 was a quarter as long to hold the diodes' level. blk_vtoc kept C within 1e-4 and the input
current within 10 nA, with Q1's largest forward V_BC at 0.246, 0.354 and 0.096 V at tt, ss and ff
and the converter's lag at 3.2 MHz at 3.2, 3.8 and 2.8 degrees. At C = 0.9 (model bench at tt,
schematic) M7 and Q9 fell to 7.6 and 8.3 nV/rtHz, and the budget (then at twelve kicks a node and
16 bias points) gave 2.15 to 2.50 ps from the converter, 0.86 to 1.96 ps from the split and 0.43
to 0.53 ps from vmid. The converter, the split and vmid together still exceeded 2.0 ps at every C.
At ff the model bench then failed in its block runs: the converter's dc sweeps ended early in
bands 1 and 4, and the operating point of the oscillator deck that the point-by-point sweep starts
from did not converge in band 1, where the same deck with the former cells converges (both run by
hand on the model bench's ff deck). The change was reverted, so the cells and the budget's figures
are those before it.

What attempt 1 left is the converter's own core: the mirror diode M6 (15 nV/rtHz), Q1 (11.7), the
emitter resistor R1 (10.5) and the emitter sink M2 (10). A lower gm in the mirror diodes (longer
gates or source resistors) would cut M6, but it lowers Q1's collector, whose forward V_BC already
reaches 0.354 V at ss against the 0.43 V at which its base current rises by 1 %, and it moves the
mirror pole into the loop's phase margin (3.8 degrees of lag at 3.2 MHz at ss after attempt 1). A
second attempt must first hold the oscillator deck's operating point at ff.
