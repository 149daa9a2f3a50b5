# Hold stage started by div races its falling edge

The first edge-order detector started the hold's rppd and cap_cmim stage on div itself: a
precharge pMOS and a discharge nMOS with div on both gates, as the plan draws it. A copy of the
blk_divider deck run at tt for N = 20, 24 and 28 (not kept in the project) gave the counter's
output high for 3.16, 2.63 and 3.39 ns and low for 4.84, 5.37 and 4.61 ns, which is 8, 8 and
12 ring cycles high. The divided clock is therefore high for only 2.67 ns at N = 24, not low for
4 ns.

In the detector bench's missing-edge run at ss (schematic, that run alone from a copy of
benches/detector.sp with inner nodes saved, ss models at 125 °C), the stage crossed vddl/2 at 2.1 ns and div fell at 2.65 ns while
the node still sat just below the inverter's threshold. The precharge then started again, so the
clock of the hold flop was a runt that peaked at 1.0 V. At a slower point the hold would not be
clocked at all and a missing reference edge would go unseen.

The stage is now started by DN (the buffered output of the DN flop), which the divided edge sets
and which stays high until the reset, or for ever when the reference edge is missing. The stage
precharges while DN is low, about 7 ns of every cycle in lock. The judgement is unchanged: the
hold sets only when DN is high without UP at the end of the stage. The same change was made to
both long-pulse stages (DN and UP). A small nMOS from the stage node to ground, gated by the
stage's own inverter output, makes the slow ramp give a sharp edge.
