Ring cell layouts
=================

The ring's two leaf cells, ecl_inv and combiner, are drawn by one short Magic script each
(``layout/ecl_inv.tcl`` and ``layout/combiner.tcl``). The scripts place the kit's own devices and
draw every wire, contact and label with plain boxes. No router, generator library or schematic
writer takes part. ``make layout`` rebuilds both cells into ``build/layout/CELL.gds``, and the
GDS is never committed.

The devices come from two sources. ``layout/devices.py`` writes the kit's KLayout PCells
(sg13_hv_nmos tail, sg13_hv_pmos band switches, rppd resistors, cap_cmim) and the kit's npn13G2
cell from ``sg13g2_pr.gds`` into ``build/layout/CELL_devices.gds``, one cell for each distinct
device. The Magic script reads that file after ``gds readonly true``, so the devices reach the
written GDS exactly as the kit drew them, and Magic only adds the wiring. Shared steps (the
loads, band switches, band lines and cap above the npn13G2 rows, via staircases and port labels)
are in ``layout/draw.tcl``.

Cells
-----

========  ============  ==========  ===================================================
Cell      Size (um)     Area (um2)  Devices
========  ============  ==========  ===================================================
ecl_inv   50 x 41.7     2085        npn13G2 pair (two kit cells for each Nx = 2 device), tail
                                    sg13_hv_nmos 259/0.9 um in 37 fingers, two rppd loads,
                                    six sg13_hv_pmos band switches with their rppd, one
                                    cap_cmim 6.6 x 6.6 um
combiner  50 x 52.7     2635        npn13G2 quad, C pair, three diodes (Q7 and Q8 on cx, Q9 on
                                    cy), rppd degeneration R9 of 1 x 3.67 um laid flat under
                                    the tail's left end, the same tail, loads, switches and a
                                    cap_cmim 5.1 x 5.1 um
========  ============  ==========  ===================================================

The areas are the lvs check's ``CELL.area_um2`` (``signoff run signoff/ring.toml``).

Floorplan
---------

Both cells are stacked the same way from the bottom: the gnd rail over a substrate contact strip,
the tail transistor with its gate line (vtail) across the whole cell, the npn13G2 rows, the
collector bars and the resistor feet, the resistors, the band lines on Metal3, the band switches
in one NWell with a common thick-oxide marker, and the vcc rail over its n-tap strip. The
npn13G2 cells abut at a pitch of 6.7 um. In ecl_inv both emitters of Q1 lie left of the cell's
centre line and both of Q2 right of it. In the combiner the quad is ordered Q4, Q2, Q1, Q3, so
the ex pair sits in the middle and the ey pair outside it. The quad's base bars leave the cell's
edges side by side on Metal1, x 0.5 um wide and y 0.6 um wide, 0.22 um apart (M1.e).

Every device and wire of out_p lies in the left half and mirrors the matching one of out_n in the
right half about x = 25 um: collectors, loads, band branches and their switches, and the input
bars (in_p and in_n in ecl_inv, x_n and y_n against x_p and y_p in the combiner). The cap is the
one exception the device forces. Its top plate (TopMetal1) runs left to out_p and its bottom
plate (Metal5) right to out_n, through via staircases of the same shape.

Ports
-----

Every port is labelled on metal in the top cell, at the cell's edge where its wire reaches one.

=================================  =========  =============================================
Port                               Layer      Place
=================================  =========  =============================================
vcc                                Metal1     top rail, left end
gnd                                Metal1     bottom rail, left end
vtail                              Metal1     tail gate line, left end
band0_hb, band1_hb, band2_hb       Metal3     band lines, left end
out_p, out_n                       Metal1     collector bars, left and right half
in_p, in_n (ecl_inv)               Metal1     base bars, left and right edge
x_n, y_n / x_p, y_p (combiner)     Metal1     base bars of the quad, left / right edge
cy / cx (combiner)                 Metal1     base bars of the C pair, left / right edge
=================================  =========  =============================================

Wire sizing
-----------

The tail carries one stage's current. At band 7 the tap inverter of blk_vco drew 1.27 mA from its
own supply at ss and 125 °C (``signoff sim signoff/bogvco.toml blk_vco --corner ss --at code=7``,
schematic, ``tap_buffer_ma``), and that is the current each tail, rail and collector wire is
sized for, at no more than 1 mA per um of width. That density is the project's own figure. The
kit's current limits are given in its layout rules, a PDF that could not be read on this machine,
so the figure was not checked against them.

The converter's output mirrors set 480 uA in the combiner's diodes (schematic), which all return
through R9. Their emitter line k and R9's wire to the gnd rail are sized for that current at the
same density.

==========================================  =======  =========  =====================
Wire                                        Layer    Width, um  Worst current, mA
==========================================  =======  =========  =====================
tail drain bus                              Metal2   4.0        1.27, 0.64 each side
tail strap to the emitters                  Metal2   2.0        1.27
emitter bar (ecl_inv), t bar (combiner)     Metal2   1.4        0.64 (ecl_inv), 1.14
ex strap (combiner)                         Metal2   2.0        1.14 (C = 0.9)
ey strap (combiner)                         Metal3   1.3        1.14 (C = 0.1)
gnd rail                                    Metal1   1.8        1.27
vcc rail                                    Metal1   1.5        1.27
collector bars with the resistor feet       Metal1   3.2        1.27
load resistor to vcc                        Metal1   1.0        0.59 (band 0)
k line down the left edge (combiner)        Metal3   0.6        0.48
R9 to the gnd rail (combiner)               Metal1   0.6        0.48
==========================================  =======  =========  =====================

The tail's 19 drain strips each reach the bus through four Via1 cuts. The C pair's collectors
each reach their strap through four cuts of Via1 (and Via2 for ey).

Verification
------------

``signoff/ring.toml`` is the configuration of kind analog that signs the two cells off. It
includes ``signoff/ring.limits.toml`` (an equal copy of the locked file) and compares each layout
with the cell's xschem netlist, which holds no estimated wire loads for these two cells.

The benches do not simulate Magic's netlist as it stands, since it holds one device for every
finger (37 for each tail), which made the osc bench nearly three times slower. ``make merged``
extracts both cells with Magic (``signoff extract``), joins the fingers of each MOS device into
one device of ng fingers with their widths, junction areas and perimeters added up, keeps every
capacitor, names every device as the schematic device of the same model, nets and size, and
writes ``build/merged/CELL.spice`` (``layout/merge.py``). The names matter to the noise budget,
which tells the tail (XM1) and the combiner's split devices (XQ5 to XQ9, XR9) by name, and which
Magic's netlist gives other names (the fingers of XM1, and XQ7 and XQ8 in parallel). Both configurations name
that netlist in their ``extracted`` key, and signoff matches it with the schematic as it does
Magic's. In ``signoff/bogvco.toml`` both cells carry their layout and this netlist, so every
bench of the loop simulates them extracted.

==========  =================  ==================  ==================================  ====================
Cell        DRC (kit's deck)   Wide-line spacing   LVS                                 Wiring (pex), fF
==========  =================  ==================  ==================================  ====================
ecl_inv     no violation       no violation        18 devices and 10 ports match       148.5
combiner    no violation       no violation        26 devices and 14 ports match       175.1
==========  =================  ==================  ==================================  ====================

The DRC, LVS and wiring columns are the drc, lvs and pex checks of ``signoff run
signoff/ring.toml`` on the layouts built from the scripts, in the CI run of 8c33ad6, and the
wide-line spacing column is ``make widespace`` in the same run. Density and antenna
rules are not run on these cells. On the joined netlist the pex check also counts the cells' own
rppd (8 and 9) as resistors of wiring. Magic extracted no wire resistance, since the cells use
capacitance only.

The kit's deck does not report a breach of the wide-line spacing rules M1.e, M1.f, Mn.e and Mn.f
between two facing lines. It measures the metal against its own sized copy with shielding on,
and the copy's edges hide the pair. ``make widespace`` (``layout/widespace.py``) checks these four
rules on both cells with shielding off and the kit's own rule values (the file its deck reads), and prints each rule's count and places. CI runs it after
``make layout`` and stops on any violation. The row tool-drc-wide-space in signoff/pending records
the deck's gap.

Ring bench
----------

The bench ``ring`` (``python3 -m bogvco.ring``, decks ``benches/ring_weight.sp`` and
``benches/ring.sp``) builds the ring from the two extracted cells alone as the vco subcircuit
does: five inverters, the combiner and the tap inverter, with the routing loads between the
cells of the vco subcircuit. Around it stand the schematic cells bias, band_dac (tie cells set
band 7, preset low) and vtoc, and the tap drives the schematic div2 and outbuf with the top
level's wire and pad loads.

C = 0.1 is set through the converter. A first run ramps vctrl from 1.5 to 2.0 V over 400 ns on
the drawn combiner alone, its inputs held at the balanced ring's state, and takes C as the share
of the C pair's collector currents. The ring run then starts from an operating point guided by
the ramp's node voltages at the chosen vctrl, and measures the tap's frequency over whole cycles
after 1.2 ns together with C averaged over the same cycles. A run whose C misses 0.1 by more than
0.005 moves its aim on the ramp by the difference and runs again (three runs at most).

=======  ===========  ======  ============  =======  ============================
Corner   top_ghz      C       vctrl, V      cpu_min  top_ghz, finger by finger
=======  ===========  ======  ============  =======  ============================
tt       5.0432       0.0998  1.7175        0.47     5.0646
ss       3.9651       0.0997  1.6790        0.34     4.0286
ff       6.4969       0.0998  1.7355        0.49     6.3803
=======  ===========  ======  ============  =======  ============================

The figures are from the extracted layout with the fingers joined (``signoff run
signoff/ring.toml`` in the CI run of 8c33ad6, which passed whole). Each corner took two runs, the
second after one move of its aim. The last column is the same bench
on Magic's netlist with one device for each finger, from the whole run before ``make merged``
existed, with R9 drawn at 29.35 um and the diodes at their earlier current, and it was not run
again. The row ring_top (at least 3.6 GHz) holds at every corner, the lowest being 3.97 GHz at
ss.

Loop benches on the extracted cells
-----------------------------------

With both cells on their layouts in ``signoff/bogvco.toml``, the osc bench was run at each corner
(``signoff sim signoff/bogvco.toml osc --corner CORNER``), with the band DAC, converter, bias,
divider and buffer still on their schematics. The loop was not re-sized. These runs, and the
lock bench's below, were made with R9 drawn at 29.35 um and the diodes at their earlier current,
and were not repeated after the redraw. The schematic's cover,
overlap and fit are those of the bogvco overview (Results), whose tt figures the CI run of f72ca02
gave too, and its CPU times are those of the CI run of f72ca02.

============================  ==================  ==================  ==================
Figure (osc bench)            tt                  ss                  ff
============================  ==================  ==================  ==================
cover, GHz, drawn             1.395 to 5.020      1.149 to 3.943      1.715 to 6.465
cover, GHz, schematic         1.417 to 5.202      1.165 to 4.055      1.744 to 6.777
least overlap, drawn          0.668               0.687               0.651
least overlap, schematic      0.669               0.687               0.656
worst Td fit, %, drawn        3.73                3.62                4.15
worst Td fit, %, schematic    4.16                3.98                4.74
cpu_min, drawn                3.94                9.13                7.16
cpu_min, schematic            4.4                 9.3                 7.5
============================  ==================  ==================  ==================

"Drawn" is the extracted netlist with the fingers joined. On Magic's netlist with one device for
each finger, the bench at tt gave a cover of 1.429 to 5.065 GHz, an overlap of 0.645, a fit
error of 3.36 % and took 11.57 CPU minutes.

The lock bench was run at tt on the joined netlists
(``signoff sim signoff/bogvco.toml lock --corner tt``). Every lock row held.

=====================================  ===================  =========================
Figure (lock bench, tt)                ring cells drawn     schematic (overview)
=====================================  ===================  =========================
band, lock vctrl (V)                   4, 1.485             4, 1.463
oscillator gain (GHz/V)                2.81                 2.79
phase error (ps)                       58.03                52.3
correction over 10 cycles (%)          90.35                92.3
model against transistors (%)          12.57                11.0
cpu_min                                13.04                14.7 (CI run of f72ca02)
=====================================  ===================  =========================

The model, output and power benches and the lock bench at ss and ff were not run on the
extracted cells.

Planted fault
-------------

``tests/faults/layout_tail_strap_open.patch`` shortens ecl_inv's Metal2 strap from the tail bus
so that it stops 0.6 um below the emitter bar, a slip of one number in the script. Its build is
``make layout``, which redraws the cells from the patched script. LVS catches it: the layout
holds 18 nets against the schematic's 17, with the tail split between the transistor's drains
and the pair's emitters.

Figures
-------

.. image:: plots/layout_ecl_inv.png
   :alt: ecl_inv layout

.. image:: plots/layout_combiner.png
   :alt: combiner layout

``make layout-plots RUN=build/signoff COMMIT=hash`` renders both in the kit's layer colours
(``layout/render.py``) from the GDS in ``build/layout`` beside the CI run's folder, and each title
names that run.
