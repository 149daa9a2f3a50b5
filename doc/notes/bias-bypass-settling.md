# vmid bypass too slow at ss

With the follower in place but the filter still at 800 kΩ and 20 pF, a hand-run start-up deck
(schematic, ss, 125 °C, 10 ns supply ramp) left vmid 5.9 mV below its final value at reset release.

While `rst_n` is low, the filter capacitor charges from the divider through the bypass switch.
The divider's 8 kΩ source and 20 pF gave a time constant of about 0.24 µs at ss, too long for
1 µs of reset.

The capacitor is now 10 pF and the resistor 1.6 MΩ, which keeps the pole near 10 kHz and halves the
time constant. blk_bias (schematic, ss) gives vmid_error_fast_mv = −0.64.
