# vmid taken straight from the filter

vmid was first taken straight from the filter, an 800 kΩ rppd and 20 pF of cap_cmim behind the
divider, with the bypass across the resistor. In a hand-run copy of blk_bias without the follower
(schematic, 1 µs ramp), vmid at reset release was 10 mV above its settled value at tt and 14 mV at
ss, and it then drifted away with the 16 µs time constant of the filter.

The converter's reference base current flows through the filter resistor once the bypass opens.
It also changes with the converter's split, by up to 48 µA/β. With the current gains in the note
on the converter input current at 125 °C (796 at tt, 268 at ss), that is 60 nA and 180 nA, which
move vmid by 48 mV and 143 mV through 800 kΩ.

A pMOS source follower now sits after the filter and carries the base current, so the filter
resistor sees only a gate. vmid at release is within 1 mV of its settled value at tt, ss and ff
for all three ramps of blk_bias (schematic).
