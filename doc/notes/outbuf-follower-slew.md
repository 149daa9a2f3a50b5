# Slow falling edges after the output buffer's input followers

In blk_outbuf (schematic, tt, 3.0 GHz) the level-shifted clock `clock_p` rose in 27 ps (20 to 80 %)
but fell in 80 ps, and at 3.6 GHz with slow models at −40 °C its falling side was a ramp that
reached the low level only at the end of the half period. Each follower pulls down only with its
160 µA sink, into about 70 fF (from the slew): the bases of five lower pairs, the 150 µm clock route
and the drain of the sink itself.

The followers now run at 240 µA (12 units). The latch tails were cut from 160 µA to 120 µA with
2.5 kΩ loads to keep the retimer and predriver near 2.0 mA. The fall time is now 65 ps. The output
edges are restored by the predriver and stay near 20 ps, and the gate still settles 0.27 of a
period before the rising edge at ss and 3.6 GHz.
