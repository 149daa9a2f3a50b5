# Converter input current at 125 °C

The converter's input current was expected to be worst at −40 °C, where the current gain of a
bipolar transistor is usually lowest. In the kit's npn13G2 models the gain falls with temperature
instead. A DC sweep of one npn13G2 (Nx = 1) at 58 µA and V_CB = 0 gives:

| HBT model | −40 °C | 27 °C | 125 °C |
|-----------|--------|-------|--------|
| hbt_typ   | 1483   | 796   | 478    |
| hbt_wcs   | 839    | 449   | 268    |
| hbt_bcs   | 2750   | 1479  | 892    |

With the plain pair, blk_vtoc (schematic, with the base current return removed from a copy of the
netlist) drew up to 74 nA into vctrl at tt, 210 nA at ss and 22 nA at ff. The ss corner broke the
100 nA limit of the holdover budget.

A replica now returns the base current. M8 copies a sixth of the collector current of Q1 into Q3,
whose emitter current is set by M9 and M10. The base current of Q3 flows through M11 and is
mirrored six times larger into vctrl by M12. blk_vtoc (schematic) gives at most 8.8 nA at tt,
3.8 nA at ss and 9.5 nA at ff over vctrl = 1.2 to 1.8 V, and 24 nA with slow models at −40 °C.
Q3 runs at V_CB ≈ 0.45 V, where weak avalanche trims its base current, so the return stays a little
short of the base current of Q1 and the net current flows into the cell.
