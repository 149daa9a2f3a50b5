# Slow level shift in the CML-to-CMOS converter

The first converter put the comparator inputs at 0.65 V, which left its tail sink in triode at 0.1
V, and the lv pMOS loads at 2 µm dropped 0.72 V, so the input pair ran out of drain voltage. A
shorter shift resistor (0.8 V common mode) and 6 µm loads fixed both.

The modulus loop then measured 0.70 ns at tt (blk_divider, 3.6 GHz, S = 4, schematic), most of it
between the prescaler output and the converter output. Each shift resistor (7.3 kΩ) drove the drain
of a 50 µm sink, an estimated 30 fF, so the time constant was near 200 ps. Sizing the sink for less
current does not help, because the resistor grows as the drain shrinks.

A 100 fF cap_cmim now bypasses each shift resistor, and the comparator tail has ten units (about 170
µA). The loop came down to 0.47 ns at tt and 0.63 ns at ss. Raising the first inverter's pMOS from 2
µm to 3 µm then moved the duty at 900 MHz from 53.0, 51.4 and 54.6 % (tt, ss, ff) to 51.2, 49.2 and
52.9 %.
