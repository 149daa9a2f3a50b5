# Band steps with the tail line filter

The unfiltered band DAC drives the ring's seven tail gates from its master's 1/gm of about 2.5 kΩ
at code 4. A first run of blk_dac on the unfiltered cell (schematic, tt), with a code every 8
reference cycles, showed vtail settling with a time constant of about 15 ns and left the 7-to-0
step 2.3 % from its final tail current after 64 ns. The search never takes that step in 8 cycles, but the filter capacitor
of 32 pF would make every step about five times slower through the same master.

The whole DAC now runs at eight times its first current (the ib_dac diode's copy, the pMOS
mirror, the legs and the master are eight times wider at the same lengths), so the master's
1/gm is about 0.3 kΩ. With a 20u/0.45u bypass switch the 3-to-1 step, the largest relative step
at the low codes, was still 1.15 % off after 64 ns at tt. The switch is now 40u, and a 20u dummy
on the opposite phase takes back most of its charge when the preset falls. The extra current is
about 0.5 mA at code 4 from vcc.
