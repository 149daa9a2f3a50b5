# blk_dac operating points at ff and at ss with -40 °C

The first blk_dac held the running ring's copy, its DAC included, on a supply at 0 V outside the
df/dvtail runs. At ff every operating point of the deck failed (gmin and source stepping, then the
transient operating point), and one run spent over 7 CPU-minutes in them. With the copy's DAC on
vcc and only the ring's cells unpowered, and 1 Tohm from every node, the deck runs at tt, ss and
ff in 2 to 3 CPU-minutes.

At ss with -40 °C the deck still reaches no operating point. Without the ring's copy it does, but
the band shifters' cross-coupled latches then land on either state at code 7, so an operating point
does not show the code. The range and the combiner's headroom at that point were taken from a
transient from zero instead (see the cells manual). The first cut's latches land on either state
there too. Its whole deck at that point was stopped before it finished.
