# Band steps with the tail line filter

The unfiltered band DAC drives the ring's seven tail gates from its master's 1/gm of about 2.5 kΩ
at code 4. A first run of blk_dac on the unfiltered cell (schematic, tt), with a code every 8
reference cycles, showed vtail settling with a time constant of about 15 ns and left the 7-to-0
step 2.3 % from its final tail current after 64 ns. The search never takes that step in 8 cycles,
but a filter capacitor of 32 pF would make every step several times slower through the same
master.

Three attempts followed, each with the bypass closed and blk_dac's search steps 8 cycles apart
(schematic):

| Attempt | DAC current | Filter | Bypass switch | Worst search step after 64 ns |
|---|---|---|---|---|
| 1 | 8 times | 50 kΩ, 32 pF | 20u/0.45u | 1.15 % (3 to 1) at tt |
| 2 | 8 times | 50 kΩ, 32 pF | 40u/0.45u, 20u dummy | 0.47 % at tt, 1.39 % (1 to 0) at ss |
| 3 | 12 times | 89 kΩ, 24 pF | 60u/0.45u, 30u dummy | 0.15 % at ss |

At ss and 125 °C the band bit reaches the leg switches about 7 ns after the code changes, and the
bypass switch's drop (about 10 mV while it charged the capacitor) was a large share of the drive, so the master's current and the switch were both raised. The
capacitor was cut to 24 pF with the resistor raised to 89 kΩ, which keeps the resistor's thermal
noise above the filter's pole (it goes as 1/(R·C²)) equal to that of 50 kΩ and 32 pF. The whole
DAC (the ib_dac diode's copy, the pMOS mirror, the legs and the master) is twelve times wider at
the same lengths, which costs about 0.8 mA more from vcc at code 4.
