# Prescaler never divided by three

The first divider run counted N = 20 at S = 2 and 3.0 GHz instead of 24 (hand-run copy of the
blk_divider deck, tt, schematic). The counter toggled mod, but the prescaler stayed at ÷2.

The modulus enters the second master as the CML level x, made by an sg13_hv switch (gate on mod)
between a 3 kΩ rppd and a sink. At 2 µm the switch could not carry the sink current with 1.2 V on
its gate, so the sink fell into triode at 0.12 V and x only reached 2.277 V against a vref of 2.288
V. The second master never saw a clear "mod high".

The switch is now 6 µm by 0.45 µm and the load 3.5 kΩ. With mod high, x sits 0.30 V below vcc and
0.13 V below vref at tt, and the switch source stays at 0.25 V, so the sink keeps its current
(operating point of div23 alone, schematic).
