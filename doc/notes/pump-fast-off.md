# Fast pump off path

The pump first stopped only through the level shifter of `tri` inside the cell and the static
dump switches, which took 1.1 to 3.0 ns after the hold (design review, P5). A fast path now turns
`tri` into `offn` and `off_h` in the 2.5 V domain with one wide sg13_hv pull-down and one skewed
inverter. Three placements of its switches were tried in the detector bench's missing-edge run
(schematic, that run alone from a copy of benches/detector.sp with inner nodes saved, at tt and
ss).

| Switches | Pump stop at tt | What went wrong |
|---|---|---|
| in the sources' drains only | 3.80 ns | with the sources cut, the falling `en_h` of the slower dump switches pulled `dn_s` down by coupling, and vctrl recharged it through the still-closed output switches (13 µA rebound) |
| between the dump switches and the output switches only | 4.05 ns | the cut DN sink pulled `dn_s` to ground; when the dump switches closed later, `dn_s` jumped to the dump node and the dump follower's input pair kicked vctrl (10 µA) |
| both | 2.59 ns | clean, the current stays within 2.3 µA after the cut |

A fourth try put pMOS switches right at vctrl, driven by `off_h`, so that no inner node of the
pump stays on vctrl after the cut. The rising `off_h` coupled through their overlap capacitance
into vctrl (115 µA for about 0.1 ns) and the current rang until 3.82 ns at ss, so that placement
was dropped.

These runs used the trapezoidal rule, whose ringing in the filter current (see the note on it in
the detector bench) may have lengthened the tails.

The cell keeps both cuts: output switches between the dump switches and `msuo`/`msdo` (6u for
UP, 4u for DN, see the note on the static offset), and 2u switches in the drains of `mps` and of
the DN sinks. The output switches are small, so little charge is left on `dn_k` to be drawn from
vctrl once they open.
