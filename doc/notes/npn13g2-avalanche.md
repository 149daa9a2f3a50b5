# npn13G2 base current at V_CB above 0.5 V

A first estimate of the current gain, with the collector at 2.5 V and the base at 1.5 V, gave base
currents flowing out of the base at most corners. Read as gain, they came out between 400 and 5000
with the wrong sign.

The VBIC model of npn13G2 includes weak avalanche, whose current leaves through the base. It grows
quickly above V_CB ≈ 0.5 V. At 58 µA in hbt_bcs at −40 °C it cancels the whole base current near
V_CB = 0.7 V.

Current gain is now measured at V_CB = 0, where the converter's input transistor runs when its
current is largest. Any bench that sums npn13G2 base currents must hold V_CB at its operating value.
