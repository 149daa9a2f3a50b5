# Converter collectors pulled into saturation

With 40u/4u sg13_hv_pmos diodes as collector loads, the collector of Q1 fell to 1.19 V at
vctrl = 1.8 V, a forward V_BC of 0.6 V (tt, hand-run deck). The diode needed 1.31 V of V_SG at
58 µA, while the base of Q1 reaches 1.8 V.

The mirrors now run in weak inversion (60u/1u in six fingers), so the collector stays near
vcc − 0.9 V at the largest current. Saturation is taken as the forward V_BC at which the base
current of a 58 µA npn13G2 rises by 1 %: 0.58 V at 27 °C (hbt_typ), 0.43 V at 125 °C (hbt_wcs) and
0.68 V at −40 °C (hbt_bcs). blk_vtoc (schematic) gives a largest V_BC of 0.19 V at tt, 0.28 V at ss
and 0.05 V at ff over vctrl = 1.2 to 1.8 V, and 0.41 V with slow models at −40 °C, where the limit
is 0.71 V.

A level-shifted mirror (an emitter follower between collector and gate) would hold the collector
higher, but its pMOS reaches the edge of saturation at the smallest currents, because the follower's
V_BE is close to the pMOS threshold.
