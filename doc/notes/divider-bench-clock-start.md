# blk_divider transients stopped at ff with wcs passives

At ff with wcs passives (-40 C, 2.625 V, 1.26 V) the 2.5 GHz and 3.6 GHz transients of
blk_divider stopped 50 ps after the start with "timestep too small" in the bench's clock driver,
an npn13G2 pair whose bases the pulse sources drive through 50 ohm (``make crossings``). The
3.0 GHz run and the duty run of the same deck finished. A hand run of the 2.5 GHz case alone
stopped in the same place, so the sequence of runs in the deck is not the cause.

The pulse sources started their first edge at time 0, on the operating point. With that edge at
100 ps the hand run finished, and it also finished with gear integration in place of trap. The
bench's clock now starts at 100 ps, which moves every edge by the same amount and leaves the
measures, which start at 2.5 ns, as they were. The bench then runs at tt, ss, ff and ff with wcs
passives (``signoff sim -j 2 benches/crossings.toml blk_divider --corner tt,ss,ff,ff_wcs``), with
the tt figures unchanged to five digits.
