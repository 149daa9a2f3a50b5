# Static offset from the fast off path's switches

The four series switches of the pump's fast off path move the detector's zero-charge point. In
the detector bench's reference-late sweep at tt (`signoff sim signoff/bogvco.toml detector`,
schematic), the net charge into the filter per cycle crosses zero at about −14 ps of reference
lag (the reference ahead of div), from +1.30 fC at −36 ps to −1.57 fC at +13 ps. The same run
outside signoff with the pump of the first loop (main at f10e20e) crosses zero at about +13 ps
(3.07 fC at −36 ps, 0.00 fC at +13 ps). The new pump gives about 1.6 fC more DN charge per cycle
at zero lag. Its static currents at 1.5 V (UP 50.10 µA, DN 49.38 µA at tt, from `op`) differ by
1.5 % against 1.0 % before, which does not account for it, so the shift is in the switching of
the inner nodes that the switches add (`up_k`, `dn_k`, `up_m`, `dn_m`).

In the lock bench at tt (`signoff sim signoff/bogvco.toml lock --corner tt`, schematic), the
settled phase error is now 43.2 ps, against 0.27 ps in the CI figures of the first loop's cells, still inside
the 150 ps limit. No fix is applied yet. The static phase error row (pump bench with mismatch
samples) is not built, so its total with mismatch is not known; the switches' sizes and places
are the levers.
