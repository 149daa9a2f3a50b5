# Detector, level shifter, pump and filter

The reference and the divided clock meet in a reset-type phase-frequency detector (`pfd`) of kit
sg13g2 flip-flops at vddl. Its UP and DN pulses are shifted to 2.5 V by two matched channels
(`lvlshift`) and steer the two currents of a sg13_hv charge pump (`cp`) between the filter node
vctrl and a dump node that a follower holds at vctrl. The filter (`lpf`) is a series rppd and
cap_cmim from vctrl to gnd with a second cap_cmim across. The pump also holds the preset follower
that drives vctrl to vmid during start-up.

## Ports

| Cell | Ports, in `.subckt` order |
|---|---|
| pfd | vddl gnd ref div arm clr off up dn tri hold wide |
| lvlshift | vcc vddl gnd up dn up_h up_hb dn_h dn_hb |
| cp | vcc vddl gnd up_h up_hb dn_h dn_hb tri preset icp0 icp1 icp2 vmid ib vctrl |
| lpf | vctrl gnd |

`tri`, `preset` and `icp0` to `icp2` are vddl CMOS, shifted inside the pump. `ib` takes the 20 µA
of the bias cell into the pump's own diode and sits near 0.83 V at tt.

## Design

### Detector

Each flip-flop has D tied to vddl. An a21oi of the two outputs and `clr`, and a dlygate4sd2 cell,
reset both about 200 ps after the later edge at tt, or while `clr` is high, so the shorter pulse
always reaches full swing and the pump sees it. Both outputs are buffered by buf_2 cells.

The hold and the long-pulse report judge edge order with two nor2b gates of the flop outputs (DN
without UP, UP without DN), each at the end of an rppd and cap_cmim stage that its own pulse
starts and that a pMOS precharges while the pulse is low. The hold stage (10.4 kΩ, 131 fF) is
started by DN. Its end, DN without UP and `arm` form the match, which drives `tri` at once and
clocks the hold flop (D at vddl, reset only by `clr`). `tri` is the hold, `off` or the match. The
long-pulse stages (10.4 kΩ, 54 fF) clock one flop on each side, and `wide` is their OR until
`clr`. The cells manual and the notes on the stage and div's high time and on the pump stop at ss
give the reasons and the figures.

### Level shifter

Each channel has two vddl inverters driving the wide sg13_hv pull-downs (10u/0.45u) of a weak
cross-coupled pMOS latch (1.5u/0.4u). The latch node that falls does so fast and the one that rises
does so slowly, so after one output inverter each output rises early and falls late. The two
channels are identical and equally loaded by the pump.

### Pump

The pump current is mirrored from the 20 µA in `ib`. A finger is 0.8 µm by 2 µm and carries
1.25 µA. The diode has 16 fingers, drawn 5 % wide because the output devices sit at a higher
drain voltage. Each current is a base of 20 fingers (25 µA) plus segments of 5, 10 and 20 fingers
whose gates are switched between the mirror gate and gnd by the code bits, so Icp = (4 + code) ·
6.25 µA. The DN sink is one such set. The UP source is a pMOS mirror (40u/1u, 1:1) fed by a second
identical set. Its diode sits near 1.5 V, as the DN set does at vctrl = 1.5 V, so the two currents
match there.

Each current first passes a static pair of switches that sends it to the dump while `tri` or
`preset` is high (the fast off path of the note on it opens series switches before these move), then a steering pair to vctrl or to the dump. The DN pair is driven straight from
`dn_h` and `dn_hb`. The UP pair is driven through one inverter per side, which turns the early edges
of `up_h` and `up_hb` into early falls, so both pairs turn on before they turn off. The UP
inverters are sized to load the level shifter as the DN switch gates do.

The dump follower is a five-transistor amplifier with a 100 µA tail and wide input devices (40u/0.5u)
in unity gain, with 0.6 pF on the dump. It can source and sink the 68.75 µA of code 7.

The preset follower is a two-stage amplifier from vmid with an 80 µA tail, a 40u/1u pMOS output,
an 80 µA sink and 3 pF of Miller capacitance. It is biased only while `preset` is high. Its output
reaches vctrl through a pMOS switch (MSW), so that outside preset neither the amplifier nor its
compensation touches vctrl, and the switch opens on the fast edge of the preset level shifter.

### Filter

| Element | Device | Value |
|---|---|---|
| R | rppd 1u × 14.4u | 3.79 kΩ |
| C1 | 8 × cap_cmim 67u × 67u | 53.9 pF |
| C2 | cap_cmim 47.5u × 47.5u | 3.39 pF |

C1 is eight equal units because one cap_cmim cell is limited to 8 pF. R keeps the 1 µm width of
the converter's degeneration resistor. Each value is one device parameter, to be resized from the
measured oscillator gain.

## Sizes

| Device | Size | Reason |
|---|---|---|
| xrdly | dlygate4sd2_1 | 185 ps reset delay with the NAND at tt |
| RH, CH | rppd 0.5u × 20u, cap_cmim 9.3u × 9.3u | hold trip above 1.1 ns of lag at ff, pump stop within 3 ns at ss |
| RWD, CWD, RWU, CWU | rppd 0.5u × 20u, cap_cmim 6u × 6u | long-pulse bound about 0.6 ns of lag at tt |
| MNF1 | 20u/0.45u, 4 fingers | pulls `offn` down from `tri` at 1.14 V within about 0.2 ns at ss |
| MKU, MKD | 6u/0.4u in two fingers, 4u/0.45u | output cuts, small so little charge is left behind, and set against each other for the zero-charge lag |
| MKU2, MKD2 | 2u/0.4u, 2u/0.45u | source cuts |
| MNA, MNB (level shifter) | 10u/0.45u, 2 fingers | 1.14 V of gate drive at ss against the latch |
| MPA, MPB (level shifter) | 1.5u/0.4u | weak latch |
| MB0 | 13.4u/2u, 16 fingers | 20 µA diode |
| MDN*, MUR* | 0.8 µm by 2 µm fingers, 20 + 5/10/20 | code steps of 6.25 µA |
| MPR, MPS | 40u/1u, 4 fingers | UP source with headroom up to vctrl = 1.9 V at ss |
| MSUO, MSUD | 8u/0.4u, 2 fingers | triode when on |
| MSDO, MSDD | 8u/0.45u, 2 fingers | cascode when vctrl is high |
| MFT | 64u/2u, 80 fingers | 100 µA dump follower tail |
| MST, MSK | 51.2u/2u, 64 fingers | 80 µA preset tail and sink |
| MSO | 40u/1u, 4 fingers | twice MS4 at twice its current |
| MSW | 20u/0.4u, 4 fingers | small drop at 400 µA of preset current |
| CC | cap_cmim 44.7u × 44.7u | 3 pF |

## Testbench

blk_pfdcp drives `ref` and `div` from 125 MHz sources with 100 ps edges through 50 Ω into the
detector, which drives the level shifter, the pump (code 4, 20 µA into `ib`, vmid at 1.5 V) and
the filter. A zero-volt source between pump and filter measures the charge. The preset holds vctrl
at vmid until 14 ns. The cycles at 28, 36, 44, 52 and 60 ns have div offsets of 0, +100 ps,
−100 ps, +1 ns and −1 ns (positive means that div lags). The hold is armed at 64 ns, the reference
edge at 76 ns is left out and `clr` is pulsed at 88 ns. A second pump with its own level shifter
has its output held by a source and is stepped through UP and DN at 1.1, 1.5 and 1.9 V. A third
pump with its own filter, held at 0 V through 100 MΩ, is preset at 100 ns.

| Figure | Meaning |
|---|---|
| up_width_ps_*, dn_width_ps_* | detector pulse widths at vddl/2, for each offset |
| charge_fc_* | net charge into the filter over the 8 ns cycle of each offset |
| charge_gain_ua | charge difference between +1 ns and −1 ns, over 2 ns |
| reset_delay_ps | later output rising to the reset falling |
| reset_width_ps | reset low time with aligned edges |
| shift_delay_ps, shift_skew_ps | up to up_h rising, and its difference from dn to dn_h |
| hold_before_miss_v | highest hold voltage while armed with every edge present |
| hold_set_ns, tri_set_ns | div edge of the missing cycle to hold and to tri |
| hold_after_clr_v | hold after the `clr` pulse |
| preset_settle_ns | preset rising to the last time vctrl is 5 mV from vmid |
| preset_error_mv, preset_c1_error_mv | vctrl less vmid, and the C1 node less 1.5 V, 1 µs after preset |
| icp_up_ua, icp_dn_ua, mismatch_pct | static currents at 1.5 V and their difference over their mean |
| icp_*_change_pct_1v1, _1v9 | change of each current at 1.1 V and 1.9 V, relative to 1.5 V |
| leak_na_1v1, _1v5, _1v9 | current into vctrl with `tri` and DN high, from the operating point |

## Results

From the schematic, with kit wire loads, in blk_pfdcp.

The detector rows below predate the long-pulse samplers, `clr` in the reset gate, the edge-order
stages and the fast off path, and blk_pfdcp was not rerun on the current cells. The cells manual
gives the detector bench's figures of the current cell.

| Figure | tt | ss | ff |
|---|---|---|---|
| up_width_ps_0 / dn_width_ps_0 | 536 / 535 | 757 / 755 | 389 / 388 |
| charge_fc_0 | 1.15 | 1.41 | 2.15 |
| charge_fc_p100 | 6.09 | 6.57 | 6.79 |
| charge_fc_m100 | −3.41 | −4.48 | −3.19 |
| charge_fc_p1000 | 48.6 | 48.7 | 49.8 |
| charge_fc_m1000 | −44.7 | −44.2 | −45.0 |
| charge_gain_ua | 46.6 | 46.4 | 47.4 |
| reset_delay_ps | 185 | 262 | 135 |
| reset_width_ps | 477 | 669 | 347 |
| shift_delay_ps | 333 | 538 | 219 |
| shift_skew_ps | −18.6 | −24.7 | −14.2 |
| hold_before_miss_v | 0.021 | 0.019 | 0.024 |
| hold_set_ns | 1.96 | 2.80 | 1.44 |
| tri_set_ns | 2.06 | 2.93 | 1.50 |
| hold_after_clr_v | 0.000 | 0.000 | 0.000 |
| preset_settle_ns | 543 | 715 | 425 |
| preset_error_mv | 0.48 | 1.65 | 0.03 |
| preset_c1_error_mv | −20.9 | −50.0 | −6.6 |
| icp_up_ua / icp_dn_ua | 50.47 / 49.96 | 49.34 / 48.93 | 52.09 / 51.25 |
| mismatch_pct | 1.01 | 0.85 | 1.61 |
| icp_up_change_pct_1v1 / _1v9 | 0.19 / −0.63 | 0.26 / −1.73 | 0.18 / −0.48 |
| icp_dn_change_pct_1v1 / _1v9 | −1.48 / 0.15 | −0.75 / 0.06 | −2.18 / 0.64 |
| leak_na_1v1 / _1v5 / _1v9 | 0.000 / 0.000 / 0.000 | 0.084 / 0.062 / 0.038 | 0.000 / 0.000 / 0.000 |

The charge follows the sign of the offset with no dead zone. Near zero the slope is 46 to 59 fC/ns
depending on the side and corner, against the 46 µA of charge_gain_ua. The dynamic gain is 7 % below the
static current because each pulse loses part of its edges in the switches. The loop model should
take charge_gain_ua, not icp_up_ua.

A hand-run operating point of the pump alone (schematic, tt, 1.5 V) gave 25.4 / 25.1 µA at code 0
and 69.1 / 68.6 µA (UP / DN) at code 7, within 1.6 % of (4 + code) · 6.25 µA at every code.

## Limits and open points

No mismatch run was made, so the static phase error under mismatch is not known. The crossings of
the specification's ranges were not run. The preset leaves the C1 node 21 mV (tt) to 50 mV (ss)
short of vmid 1 µs after it starts, because C1 charges through R with a 205 ns time constant. vctrl
falls by about that much when the preset opens, unless the preset lasts longer. The dump follows
vctrl within 16 mV while both currents flow to the dump, and falls 60 to 80 mV below it while one
current alone flows to vctrl for a long time (hand-run operating point, tt, code 4), which only
happens during acquisition. The hold flop samples DN 1.75 ns after the divided-clock edge at tt,
less than the 2 ns of the bogvco architecture (Operation), so that tri comes within the 3 ns of its budget (Budgets) at
ss. Opening the preset puts 44 fC (tt) to 50 fC (ss) into the filter, 9.5 mV on C2 at once and
0.8 mV after sharing with C1 (hand-run copy of the bench's chain, schematic), which the loop then
removes.
