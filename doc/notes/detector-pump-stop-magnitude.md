# Pump stop judged on the current's magnitude

A detector check that shares no code with the project judged the pump's current on its
magnitude with every late kick counted and gave a pump stop of 2.64 ns at ff, where the detector
bench gave 1.54 ns (Design review of the architecture, section "Review of the built IP"). Both
lie within the row's 3 ns.

## Measurement

The detector bench already judged the magnitude and took the last crossing of 10 %, but only
over a fixed 6 ns after the divided edge. Nothing checked that the current had settled inside that
span or that the record reached it, and a current still on at 6 ns gave 6 ns. Its on value was the
mean current from 1.35 to 1.55 ns after the edge, which at ff holds `tri`'s rise (1.39 ns) and the
81.5 µA spike of the cut. The model's pump-off delay (`pump_stop` in the block figures) took the
first fall of the signed current through half of its DN peak, so a later kick of either sign was
never seen.

Both now take the last time the current's magnitude lies at or above 10 % of its on value, the
mean DN current over the 0.2 ns that end 0.2 ns before `tri` rises. The detector bench judges up
to the next divided or reference edge or the record's end, whichever comes first (7.87 to 8.00 ns
here), and fails on a window shorter than 6 ns or a garbled record. The block figures judge to
the record's end and fail unless the current stays below 10 % for the last 2 ns of it. The unit
tests hold a known ramp, a late kick of either sign after the first dip below 10 %, two kicks of
unequal size in both orders, a kick at the window's end, a short record and a garbled one.

Detector bench, schematic, N = 24, `signoff sim signoff/bogvco.toml detector --corner X`, one
corner at a time on one core. tt, ss and ff ran at commit 5c3fe3e, the two crossings at 5dab822,
whose change to the bench only rejects garbled records. "Before" is the previous measurement
applied to the same waveforms.

| Point | Pump stop before (ns) | Pump stop now (ns) | On value before / now (µA) | CPU (min) |
|---|---|---|---|---|
| tt | 2.062 | 2.062 | 46.0 / 46.0 | 1.80 |
| ss | 2.790 | 2.784 | 43.2 / 45.3 | 1.88 |
| ff | 1.544 | 1.544 | 45.0 / 46.4 | 1.85 |
| ss, −40 °C | 2.820 | 2.819 | 46.7 / 47.2 | 2.27 |
| ff, 125 °C, 2.375 V, 1.14 V | 1.789 | 1.789 | 44.4 / 43.9 | 1.64 |

The model bench was not run again with the new measurement of the pump-off delay.

## Cause of the difference

The figure at ff does not move, because the bench's waveform holds no kick above 10 % after the
cut. From 1.6 to 2.7 ns after the edge the current stays within 1.5 µA (3.2 % of 46.4 µA) and
carries −0.8 fC. The other check's 2.64 ns lies on div's falling edge (2.65 ns after the rising
one), and is reproduced by the trapezoidal rule. Copies of the bench's missing-edge run at ff,
run by hand with ngspice, gave:

| Divided clock | Integration, largest step | Pump stop (ns) | Peak after the cut (µA) | CPU (s) |
|---|---|---|---|---|
| counter flop (the bench) | gear, 20 ps | 1.54 | 1.5 | in the bench |
| counter flop | gear, 2 ps | 1.53 | 1.5 | 99 |
| counter flop | trapezoidal, 100 ps | 2.46 | 14.3 | 10 |
| counter flop | trapezoidal, 20 ps | 2.44 | 6.2 | 15 |
| counter flop | trapezoidal, 10 ps | 1.53 | 4.5 | 26 |
| counter flop | trapezoidal, 5 ps | 1.53 | 1.7 | 44 |
| pulse source through 50 Ω | gear, 20 ps | 1.54 | 1.5 | 13 |
| pulse source through 50 Ω | trapezoidal, 20 ps | 2.63 | 14.2 | 13 |

The pulse source is `pulse(0 vddl 0.17n 80p 80p thigh-80p period)` through 50 Ω in place of the
counter flop, the stimulus that the other check describes. With the trapezoidal rule and 20 ps
steps the current changes sign on nearly every step after the cut (0.89 of the steps from 1.6 to
2.7 ns), as in the earlier note on trapezoidal ringing in the detector bench's pump stop. The
ringing ends at the next source breakpoint, which is div's falling edge when div comes from a
source, and the counter clock's corner 0.2 ns earlier when it comes from the flop. At 10 ps steps
it still rings, at 4.5 µA, just below the 4.6 µA level. It carries no net charge: from 1.6 to
2.7 ns the net charge lies between −0.78 and −0.82 fC in every run, while the magnitude of the
20 ps trapezoidal run with the pulse source integrates to 12.7 fC. The 2 ps gear run shows no
narrow kick that the bench's 20 ps steps could have stepped over.

![Pump current after a missing reference edge at ff](../plots/pump_stop_ff.png)

The plot (`python3 -m bogvco.plots --corner ff --plots pump_stop --stop LABEL=FOLDER ...`) shows
the bench's run and the two pulse-source runs. The other check's deck and waveform were not
available, so its integration method is inferred from the match, not read. The bench keeps gear
in the missing-edge run, and its 1.54 ns at ff stands.
