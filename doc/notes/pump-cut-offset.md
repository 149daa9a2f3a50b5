# Static offset from the fast off path's switches

The four series switches of the pump's fast off path moved the detector's zero-charge point. In
the detector bench's reference-late sweep (N = 24, schematic), the net charge into the filter per
cycle was taken over each cycle and the lag at which it crosses zero found by interpolation
between the 50 ps steps. With 4u output cuts on both sides (`mku` pMOS, `mkd` nMOS) it crossed at
−13.6 ps at tt, −29.6 ps at ss and −37.4 ps at ff (the reference ahead of div), against +13.2 ps
at tt with the pump of the first loop (main at f10e20e) in the same bench. The lock bench at tt
(`signoff sim signoff/bogvco.toml lock --corner tt`, schematic) then settled at 43.2 ps, against
0.27 ps in the CI figures of the first loop's cells. The static currents at 1.5 V (UP 50.10 µA,
DN 49.38 µA at tt, from `op`) differ by 1.5 % against 1.0 % before, which does not account for it.

Runs at tt outside signoff with one part of the path replaced by a zero-volt source found the
cause:

| Pump | Zero-charge lag at tt |
|---|---|
| first loop's pump | +13.2 ps |
| 4u output cuts, 2u source cuts | −13.6 ps |
| without the output cuts | +16.2 ps |
| without the source cuts | −13.3 ps |
| `mku` 8u, two fingers | +48.1 ps |
| `mkd` 2u | +50.6 ps |
| `mku` 6u, two fingers | +23.1 ps |

The output cuts set the balance, because each adds its on-resistance and a node to its branch,
and the pMOS is the weaker of the two at equal width. `mku` is now 6u in two fingers against
4u for `mkd`, which puts the zero-charge lag near that of the first pump: +23.1 ps at tt, +8.8 ps
at ss and −16.8 ps at ff in the signoff runs (`signoff sim signoff/bogvco.toml detector --corner
tt,ss,ff`). The lock bench at tt now settles at 2.54 ps, with a count error of 0 and a
correction of 99.87 % over the first ten cycles. Without output cuts the pump stop at tt was
3.42 ns, so they stay.
