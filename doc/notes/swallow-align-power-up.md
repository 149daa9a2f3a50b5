# Align hold armed at power-up

In the first align hold the arming flip-flop's Q was the hold itself. In blk_divider at tt (`signoff
sim signoff/bogvco.toml blk_divider --corner tt`, schematic, align low), the 3.6 GHz run found one
divided edge in its 19 ns and failed its period measure. The first divided edge came at 16.1 ns,
the timeout's time, which a set `xarm` at the operating point explains: nothing clears `xarm` while
align is low, and the counter has no reset.

The hold is now `xarm`'s Q and align (a kit and2), so there is no hold while align is low, whatever
state `xarm` powers up in. The logic holds align low through reset. A reset of `xarm` on align low
was not used, because its release would meet the clock edge of the same align rise.
