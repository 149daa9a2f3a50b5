# Converter tail filter not charged within reset

The first tail filter was 50 kΩ of rhigh and 16 pF of cap_cmim, bypassed by a 1u/0.45u sg13_hv
nMOS while `rst_n` is low. The start-up run of blk_vtoc first began from the operating point at
time zero, where the ideal 20 µA of `ib` already held the gate line at its final voltage, so the
run showed the tail settled at reset release and tested nothing. Started from zero with `uic`,
the same run gave the tail 14 % low at release at tt (schematic). The gate line charges from the
20 µA of `ib` alone, which takes about 0.7 µs for 16 pF, and then settles through 1/gm of M1 and
the switch.

The filter is now 100 kΩ and 8 pF (the pole stays near 200 kHz). With the 1u switch the tail was
still 1.46 % low at release at ss and 125 °C, where 1/gm of M1 and the switch's resistance come to
about 19 kΩ. A 4u switch settles it, but its charge on opening left the tail 0.74 % low at the end
of the preset wait at ff. An 8u/0.45u dummy with its drain and source on the gate line and its
gate on `rst_n` took most of that charge back (0.24 % at worst), but with it the oscillator
bench's operating point at vmid + 0.34 V in band 3 (tt) failed gmin and source stepping and then
ran for 19 CPU-minutes in ngspice's transient operating point without finishing. The same point
converged with either the filtered converter or the filtered DAC alone, and with the dummy
removed. The dummy is out. blk_vtoc (schematic) gives the tail within 0.29 % at release and
0.74 % at the end of the preset wait at tt, ss and ff, inside the 1 % that the search needs.
