# vmid follower noise from its current source

The first vmid follower was a 40u/1u pMOS fed by a 20 µA mirror unit from vbp. A hand-run noise
deck (schematic, tt) gave 28 nV/√Hz at 1 MHz and 18 nV/√Hz at 3 MHz on vmid. Weighted as in
blk_bias, that is an estimated 1.9 ps of jitter, nearly all of the 2.0 ps that the converter and
vmid share.

The mirror carried the current noise of the beta multiplier core, and the follower turned it into
voltage through its 1/gm of about 5 kΩ.

The follower now runs at about 100 µA from a 10 kΩ rppd load, and MF is 400u/0.5u so that it
works in weak inversion. blk_bias (schematic, tt) gives 3.3 nV/√Hz at 3.16 MHz and an estimated
0.37 ps. The resistor load costs supply rejection (−24 dB at 1 MHz) and 0.25 mW.
