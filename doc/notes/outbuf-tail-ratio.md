# Output buffer tail above 8 mA

With 400 unit fingers on the output sink the tail carried 8.5 mA (tt), and each output swung
212 mV instead of 200 mV. The sink's drain sits at about 1.56 V while the diode on `ib` sits at
0.81 V, and the 1 µm long sg13_hv_nmos still gains about 6 % over that step.

The sink now has 376 fingers and carries 8.0 mA at tt, 7.9 mA at ss and 8.2 mA at ff (operating
point of blk_outbuf, schematic).
