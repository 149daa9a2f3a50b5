# Preset settling through the filter

With a 40 µA tail, a 10u/1u output device, a 20 µA sink and 2 pF of Miller capacitance, the preset
follower took 825 ns at tt to bring vctrl within 5 mV of vmid from 0 V through the whole filter
(hand-run, schematic). vctrl overshot to 1.53 V and then came down with the C1 charging current.

Two things were slow. The first stage slewed the Miller capacitor from vcc with 20 µA, so the
output device only turned on about 100 ns after the preset rose. Later, as the current through R
into C1 fell with a 205 ns time constant, the voltage across the switch and the output device
changed, and the first stage had to carry the Miller current for it. That needed an input error
of 10 to 15 mV.

The tail is now 80 µA, the input pair and loads 20u/1u, the output device 40u/1u with an 80 µA
sink, MSW 20u and the Miller capacitor 3 pF. blk_pfdcp (schematic) gives preset_settle_ns of 543
at tt, 715 at ss and 425 at ff.
