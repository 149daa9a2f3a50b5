Cells and interfaces
====================

Every analog block is one xschem leaf cell in ``xschem/``, netlisted into ``build/xschem/CELL.spice``.
The oscillator, the divider chain and the whole IP are hand-written SPICE in ``spice/`` above the
leaf cells. Port order in each table is the ``.subckt`` order, which the cell's symbol sets.

Conventions
-----------

=============  ==============================================================================
Item           Convention
=============  ==============================================================================
vcc            2.5 V supply of the HBT ring, CML dividers, pump, converter, bias and buffer
vddl           1.2 V supply of the PFD, level shifter inputs, CML-to-CMOS output and counter
gnd            0 V, also the substrate of every npn13G2 (S) and rppd body
CML pair       ``NAME_p`` and ``NAME_n``, high level vcc, low level vcc - 0.3 V on each side
CMOS signal    rail to rail in the vddl domain unless the name ends in ``_h`` (vcc domain)
Bias current   each ``ib_*`` pin takes 20 uA sourced from vcc by the bias cell; the receiving
               cell holds the pin between 0.5 V and vcc - 0.5 V with its own diode-connected
               sg13_hv_nmos
Wire loads     kit ``cparasitic`` elements on every net that leaves a device, sized from the
               expected wire length at 0.1 fF/um
Junctions      MOS junction areas are the kit's pre-layout values from w and ng; npn13G2 junctions
               come from its own model
=============  ==============================================================================

The frequency rises with the control voltage. C is the share of the combiner's tail current
that flows in its Vx (five-stage) pair, and the benches measure it as the collector current of
that lower-pair transistor over the sum of both. The converter sources Ix and Iy with
Ix / (Ix + Iy) = 0.5 at vctrl = vmid, 0.1 at vmid + 0.22 V and 0.9 at vmid - 0.22 V. The
combiner's translinear diodes have a 2:1 area ratio (X to Y), which straightens f against vctrl,
so the lower pair splits its tail as Ix / 2 to Iy and C is about one third at vctrl = vmid.

Oscillator (``spice/vco.sp``)
-----------------------------

Subcircuit ``vco``: five ``ecl_inv``, one ``combiner``, ``band_dac``, ``vtoc`` and the tap buffer.

==========  =====  ===============================================================
Port        Dir    Function
==========  =====  ===============================================================
vcc         supply 2.5 V
vddl        supply 1.2 V
gnd         supply 0 V
vctrl       in     control voltage from the loop filter, input current below 100 nA
vmid        in     converter reference, about 1.5 V, from the bias cell
band0..2    in     band code, CMOS, bit 0 first
ib_dac      in     20 uA bias for the band DAC
ib_vtoc     in     20 uA bias for the converter
tap_p/n     out    CML clock tapped after inverter 4 through the tap buffer, which
                   drives ``div2`` and ``outbuf``
rst_n       in     reset, CMOS, low bypasses the converter's tail filter
preset      in     start-up preset, CMOS, high bypasses the band DAC's tail line filter
==========  =====  ===============================================================

Leaf cells of the oscillator:

=========  ==========================================================================
Cell       Ports
=========  ==========================================================================
ecl_inv    vcc gnd in_p in_n vtail band0_hb band1_hb band2_hb out_p out_n (inverts)
combiner   vcc gnd x_p x_n y_p y_n cx cy vtail band0_hb band1_hb band2_hb out_p out_n
band_dac   vcc vddl gnd band0 band1 band2 ib_dac vtail band0_hb band1_hb band2_hb preset
=========  ==========================================================================

``band*_hb`` are active-low segment enables in the vcc domain. ``vtail`` is the gate of the
DAC's master device, to which every ring tail is a ratio.

Converter (``vtoc``)
--------------------

==========  =====  ===============================================================
Port        Dir    Function
==========  =====  ===============================================================
vcc, gnd    supply
vctrl       in     control voltage
vmid        in     reference voltage
ib          in     20 uA bias
cx          out    current sourced from vcc, Ix = C * Ic, into the combiner's Vx diode
cy          out    current sourced from vcc, Iy = (1 - C) * Ic, into the combiner's Vy diode
rst_n       in     reset, vddl-domain CMOS, low bypasses the tail filter
==========  =====  ===============================================================

Ic is 60 uA. The outputs hold their current for node voltages from 0.8 V to vcc - 0.6 V. The
combiner holds the translinear diodes, so that the split of its lower pair follows Ix / Iy.

The emitter sinks M2 and M3 copy the ``ib`` diode M1 through a tail filter: R2 (rhigh, 100 kohm)
from the diode to the sinks' gate line ``tail`` and C13 (cap_cmim, 8 pF) on that line, a pole near
200 kHz. The tail's noise reaches C as (C - 0.5) * dI/I, so the filter matters at the ends of the
range. The bias cell's output noise enters through ``ib`` and is removed above the pole. R2's own
thermal noise (41 nV/rtHz at 27 C) stays below the pole, where the loop suppresses it.

While ``rst_n`` is low, M13 (4u/0.45u) shorts R2, so that the 20 uA of ``ib`` charges C13 and the
line settles within the 1 us of reset. The cell has no vddl, so ``rst_n`` is shifted by a ratioed
stage: M15 pulls ``reset_h`` low against the weak pull-up M14 (0.3u/20u) while ``rst_n`` is high.
The charge that M13 leaves on C13 as it opens pulls the tail down by up to 0.86 %, which relaxes
through R2 and C13 (0.8 us).

The testbench blk_vtoc keeps its DC sweep, compliance, bandwidth and noise runs on the cell fed by
an ideal 20 uA. It adds a start-up run from zero (``uic``): vcc and vddl ramp in 10 ns, ``rst_n``
rises through a kit buffer 1 us after the ramp, and the tail (Ix + Iy at vctrl = vmid) is
compared with its operating point with ``rst_n`` high. A second copy of the cell is fed by the bias
cell, whose output noise reaches the tail, and its noise at vctrl is taken at the vctrl that gives
C = 0.1 and C = 0.9 in the first copy's sweep.

=================================================  ===========  ===========  ===========
Figure (schematic)                                 tt           ss           ff
=================================================  ===========  ===========  ===========
tail error at reset release (%)                    -0.017       -0.29        -0.0004
tail error 128 ns later, end of the preset (%)     -0.50        -0.56        -0.74
largest tail error in those 128 ns (%)             -0.57        -0.62        -0.86
largest change of C against the former cell        7.3e-7       6.3e-7       7.3e-7
C at vmid - 0.22 V / vmid + 0.22 V                 0.899/0.102  0.847/0.154  0.947/0.055
noise at vctrl, C = 0.1, 10 kHz (nV/rtHz)          123 / 126    133 / 135    95 / 98
noise at vctrl, C = 0.1, 100 kHz (nV/rtHz)         52.5 / 54.4  56.7 / 56.4  40.6 / 43.6
noise at vctrl, C = 0.1, 1 MHz (nV/rtHz)           41.3 / 29.1  44.6 / 33.7  32.2 / 23.9
noise at vctrl, C = 0.1, 10 MHz (nV/rtHz)          31.8 / 28.1  35.6 / 32.9  25.8 / 22.7
noise at vctrl, C = 0.9, 1 MHz (nV/rtHz)           41.5 / 29.2  44.8 / 33.8  32.3 / 24.0
=================================================  ===========  ===========  ===========

Noise figures are given as the former cell (no filter) / the filtered cell. The figures come from
the schematic with kit wire loads, from ``signoff sim signoff/bogvco.toml blk_vtoc --corner X``
(about 0.2 CPU-minute a corner). The former figures come from the same deck run by hand on the
former cell's netlist with its start-up run left out. The change of C is the largest over the 22
values of C that the deck prints (the five named points, thirteen points from 1.2 V to 1.8 V and
the four compliance points). The other figures of the deck (Ic, input current, bandwidth, lag at
3.2 MHz, noise at C = 0.5) are unchanged to the third digit.

At 1 MHz the filter takes out most of the bias cell's noise (about 30 nV/rtHz of the 41 at tt),
which leaves the pair's own noise. Below the pole the resistor's noise raises the figures at
10 kHz and 100 kHz by up to 3 nV/rtHz. No jitter figure is derived here: the converter's share
needs the oscillator gain at each lock point and the impulse sensitivity function of the noise
budget.

Band DAC (``band_dac``)
-----------------------

==========  =====  ===============================================================
Port        Dir    Function
==========  =====  ===============================================================
vcc, vddl,  supply
gnd
band0..2    in     band code, vddl-domain CMOS, bit 0 first
ib_dac      in     20 uA bias
vtail       out    filtered gate line of the master, to which every ring tail is a
                   ratio
band*_hb    out    active-low segment enables in the vcc domain, to the loads of
                   every stage
preset      in     start-up preset, vddl-domain CMOS, high bypasses the vtail filter
==========  =====  ===============================================================

The master M11 (24 fingers of 7 um, 0.9 um long) carries (6 + code) * 60 uA, and each ring tail
is 37 fingers of the same device, so the tails follow the code. A pMOS mirror of 4u/2u units
copies twelve times the ib_dac diode M1 through M2 and M3: 72 units always on (M4) and 12, 24 and
48 units switched by the band bits (M5 to M7 through M8 to M10). The mirror devices are 2 um
long, about five times the minimum, and wide, which keeps their flicker noise low. The master
keeps the tails' 0.9 um so that the ratio holds. The DAC runs at twelve times the current of its
first cut (about 0.84 mA from vcc at code 4), so that the master's 1/gm of about 0.2 kohm settles
the filter capacitor within a search step.

R1 (rhigh, 89 kohm) runs from the master's node ``diode`` to ``vtail`` and C1 (cap_cmim, 24 pF)
holds ``vtail``, a pole near 75 kHz. The filter removes the DAC's and the bias cell's noise
from the loop band. Above the pole the resistor's own thermal noise goes as 1/(R * C^2), so it
equals that of 50 kohm and 32 pF while the smaller capacitor settles faster. M36 (60u/0.45u)
shorts R1 while ``preset`` is high, so a band written during the search or the kept band written
before the preset opens settles within 8 reference cycles. M43, a 30u dummy on the opposite
phase, takes back part of M36's charge when the preset falls. ``preset`` is shifted to
``preset_h`` by a vddl inverter and a cross-coupled sg13_hv pair, as the band bits are.

The testbench blk_dac feeds ``ib_dac`` from the bias cell and loads ``vtail`` and the segment
enables with the ring's seven stages (five inverters, the tap buffer and the combiner) with their
inputs held at the crossing of the swing. The tail current is read from a 7 um finger of a tail
device whose drain is held at the tail node's level. With the preset high, the code steps through
the search's steps 8 reference cycles apart (4-6-7-6-5-4-2-3-2-1-0-1-0, then 4-6-7) and two
restarts to code 4 (from 0 and from 7) 16 cycles apart. Each step's error is the tail current 8
(or 16) cycles after the code changed against the operating point at the new code. The preset then
falls, and vtail and the tail current are read 8 cycles later. .noise gives vtail's noise at code
4 with the preset low. A DAC copy drives a running ring at band 4 and C = 0.5 through a series
source on its tail line, and two transients at +5 mV and -5 mV give df/dvtail. vtail's spectrum
times df/dvtail is taken as frequency noise, shaped by 1 - H of a linear loop with its crossover at
3 MHz and its zero and pole a factor of 4 away, and integrated from 10 kHz to 20 MHz. That jitter
figure is an estimate from .noise, and it leaves out the ring's own device noise.

=================================================  ===============  ===============  ===============
Figure (schematic)                                 tt               ss               ff
=================================================  ===============  ===============  ===============
range, tail current at code 7 over code 0          2.119            2.129            2.107
vtail at code 4 (V)                                0.872            0.908            0.839
combiner tail sink, V_DS - V_DS,sat at code 7 (V)  0.096            0.008            0.113
worst search step after 8 cycles (%)               0.023            0.146            0.004
worst restart to code 4 after 16 cycles (%)        0.0001           0.0010           0.0005
preset falls: largest vtail excursion (mV)         -3.6             -2.5             -5.1
preset falls: vtail 8 cycles later (mV)            -0.74            -0.35            -1.28
preset falls: tail current 8 cycles later (%)      -0.55            -0.20            -1.08
preset falls: vtail 600 ns later (mV)              -0.61            -0.30            -1.01
vtail noise at 10 kHz (nV/rtHz)                    139 / 122        182 / 160        111 / 97
vtail noise at 1 MHz (nV/rtHz)                     38.5 / 3.0       49.8 / 3.5       30.8 / 3.0
vtail noise at 10 MHz (nV/rtHz)                    16.5 / 0.27      18.9 / 0.29      14.6 / 0.27
ring at band 4, C = 0.5 (GHz)                      3.121            2.427            4.001
df/dvtail (GHz/V)                                  2.455            1.855            3.003
vtail jitter, estimate, 3 MHz loop (ps rms)        3.00 / 0.19      3.66 / 0.21      2.34 / 0.18
=================================================  ===============  ===============  ===============

Noise and jitter are given as the first-cut cell (no filter, one times the current) / this cell.
The figures come from the schematic with kit wire loads, from ``signoff sim signoff/bogvco.toml
blk_dac --corner X`` (2 to 3 CPU-minutes a corner). The first-cut figures come from the same deck
with the first cut's netlist in place of the cell. At tt and ss the first cut's range is within
0.001, vtail within 10 uV and the sink's headroom within 0.1 mV of this cell's, so the wider
mirrors leave the range and the ring's headroom as they were. The first cut's band steps at ff are
not given. Its range there came out as 1.29 and one step as 38 %, which points to an operating
point that did not land on its code; that run was not examined further.

At ss with -40 C (2.375 V, vddl 1.14 V) blk_dac reaches no operating point with the running ring's
copy in the deck, and in an operating point without it the band shifters' latches land on either
state. The range and headroom there were taken by hand from blk_dac's loads and probe without the
ring's copy, started from zero with the supplies ramped in 100 ns and the code held at 0 or at 7,
and read after 1.19 us. This cell and the first cut give the same figures to four digits: the tail
probe carries 12.16 uA at code 0 and 25.80 uA at code 7 (a range of 2.122), vtail is 0.861 V and
0.939 V, and the combiner's tail sink keeps 0.211 V above V_DS,sat at code 7.

Every search step settles within 0.15 % of its tail current in 8 cycles with the bypass closed.
When the preset falls, vtail moves by -0.35 to -1.28 mV, which relaxes through R1 and C1 (2.1 us).
The tail current moves by up to 1.1 %, but the ring's frequency follows vtail by df/dvtail, so the
frequency moves by about 0.06 % at tt, 0.03 % at ss and 0.10 % at ff. The dummy leaves the step
negative at every corner, so a wider dummy would reduce it further. Below the pole the resistor's
noise holds vtail near its former level at 10 kHz, where the loop suppresses it.

The first cut's estimate (3.0 ps at tt) is twice the 1.5 ps of the review, which took 19 nV/rtHz
at 1 MHz from the DAC alone; with the bias cell feeding ``ib_dac`` the deck gives 38.5. The
filtered line gives 0.18 to 0.21 ps against its 0.5 ps budget. By arithmetic the resistor's part
scales as the crossover to the power -1.5, so a crossover of 1.85 MHz would about double it; that
case was not run.

With both filters in place the oscillator bench at tt (``signoff sim signoff/bogvco.toml osc
--corner tt``, schematic, 10.7 CPU-minutes) gives a band cover of 1.419 to 5.199 GHz, a smallest
overlap of 0.667 band and a largest Td fit error of 4.16 %, against 1.425 to 5.209 GHz, 0.668 and
4.23 % for the first cuts in the last CI run. The osc bench was not run at ss or ff with these
cells.

Divider (``spice/divider.sp``)
------------------------------

Subcircuit ``divider``: ``div2``, ``div23``, ``cml2cmos`` and ``swallow``. N = 2 * (10 + S).

==========  =====  ===============================================================
Port        Dir    Function
==========  =====  ===============================================================
vcc, vddl,  supply
gnd
clk_p/n     in     CML clock from the tap buffer
s0..2       in     swallow count S, CMOS, bit 0 first, 0 to 4
ib_div2     in     20 uA bias
ib_div23    in     20 uA bias
ib_c2c      in     20 uA bias
div         out    divided clock, CMOS, one rising edge every N input cycles
==========  =====  ===============================================================

Leaf cells of the divider:

=========  ================================================
Cell       Ports
=========  ================================================
div2       vcc gnd in_p in_n ib out_p out_n
div23      vcc gnd in_p in_n mod ib out_p out_n
cml2cmos   vcc vddl gnd in_p in_n ib out
swallow    vddl gnd clk s0 s1 s2 mod div
=========  ================================================

The modulus switches an sg13_hv nMOS in the tail of a small level stage inside ``div23`` rather
than in the latch tails, so that the latches never lose their held state while the modulus
changes.

Detector and pump
-----------------

``pfd``: vddl gnd ref div arm clr off up dn tri hold wide. The hold flop is clocked by div
through five kit delay cells (about 1.75 ns at tt), so that the pump is tri-stated within 3 ns
of a missing reference edge at ss. Its input is DN and ``arm``, or its own output, and ``clr``
is its only reset, so a hold that powers up set keeps ``tri`` high until ``clr``.

Two more kit flip-flops report a long pulse. One samples DN on div delayed by the first three
cells of the hold line, the other samples UP on ref delayed by three matching cells (a dummy
fourth cell loads the ref line as the rest of the hold line loads div). ``wide`` is their OR,
so it goes high after an UP or DN pulse longer than the bound and stays high until the next
sample. The bound is set by the same cells as the hold's trip time, so it follows the trip over
corners. ``clr`` enters the detector's own reset gate (a21oi in place of the NAND), so it clears
the UP and DN flops as well as the hold flop, and it clears both samplers.

==========  =====  ===============================================================
Port        Dir    Function
==========  =====  ===============================================================
vddl, gnd   supply
ref         in     reference, CMOS, after the 50 ohm input
div         in     divided clock
arm         in     enables the hold flop (lock detected)
clr         in     clears the hold flop, the UP and DN flops and the two samplers
off         in     holds the pump during start-up
up, dn      out    detector pulses, CMOS
tri         out    tri-states the pump: hold flop or ``off``
hold        out    state of the hold flop, to the logic
wide        out    an UP or DN pulse longer than the bound was seen at the last
                   sample, to the logic's lock rule
==========  =====  ===============================================================

The testbench blk_pfdcp (the detector with the level shifter, pump and filter) is described in
the detector and pump note. For this cell it adds a 1 ns reference lag with the hold armed, a
copy that starts with its hold set and ``arm`` low and gets ``clr`` from 19 ns to 21.5 ns across
an edge, and a run of its own in which two armed copies see a lag that grows by 50 ps a cycle
from zero (reference late in one, div late in the other). Widths are taken at vddl/2 at zero
offset. The wide bound is the smallest lag at which ``wide`` sets and the width of the pulse in
that cycle, so it is known to within one 50 ps step. The trip is the hold's rise after the
divided edge of a missing reference cycle.

============================================  ======  ======  ======  ===========
Figure (schematic)                            tt      ss      ff      ss, -40 C
============================================  ======  ======  ======  ===========
in-lock pulse, UP / DN (ps)                   551     777     401     732
                                              550     776     401     731
wide bound, DN: lag (ps) / width (ps)         150     250     150     0
                                              703     1022    547     746
wide bound, UP: lag (ps) / width (ps)         200     250     150     0
                                              762     1027    559     747
wide at zero and +-100 ps offset              low     low     low     high
wide at +-1 ns offset                         high    high    high    high
hold trip after the divided edge (ns)         1.98    2.83    1.45    2.27
tri after the divided edge (ns)               2.08    2.96    1.52    2.40
hold sets from lag (ps) / width (ps)          800     1150    600     650
                                              1337    1921    1006    1380
hold after 1 ns lag, armed                    set     clear   set     set
power-up copy: lowest tri before clr (V)      1.200   1.140   1.260   1.140
power-up copy: clr to hold low (ns)           0.34    0.47    0.26    0.46
power-up copy: highest UP / DN in clr (mV)    0.5     0.0     0.5     0.4
                                              1.1     3.6     0.7     3.2
power-up copy: highest hold after clr (mV)    2.8     2.4     3.6     2.4
reset delay (ps)                              200     282     147     252
charge gain (uA)                              46.6    46.2    47.1    47.6
============================================  ======  ======  ======  ===========

All figures come from the schematic with kit wire loads, from ``signoff sim signoff/bogvco.toml
blk_pfdcp --corner X`` at tt, ss and ff, and at ss with ``--at temp=-40`` (slow models, 2.375 V,
vddl 1.14 V). Each run took 13 to 17 CPU-minutes, most of it in the lag sweeps.

At tt, ss and ff the in-lock pulse lies below the wide bound and the bound below the trip
(widths against the trip time, both from the divided edge). At ss, -40 C and 1.14 V the bound
falls below the in-lock pulse: ``wide`` is set at zero offset, so with three cells the lock rule
would never be met there. The hold also sets on a 1 ns lag at tt, ff and ss at -40 C, because
DN rises about 0.3 ns after the divided edge and lasts the lag plus the in-lock pulse. Both are
open (see the notes on the detector's hold lag and long-pulse bound). The power-up copy keeps
``tri`` high until ``clr``, ``clr`` holds UP and DN low across a reference and a div edge, and
the hold stays clear after ``clr`` falls.

``lvlshift``: vcc vddl gnd up dn up_h up_hb dn_h dn_hb. Two matched channels, UP and DN skew
within 50 ps.

``cp``: vcc vddl gnd up_h up_hb dn_h dn_hb tri preset icp0 icp1 icp2 vmid ib vctrl.
Icp = (4 + code) * 6.25 uA. ``tri``, ``preset`` and ``icp*`` are vddl-domain CMOS inputs,
level-shifted inside the cell. ``preset`` drives vctrl to vmid through a follower.

``lpf``: vctrl gnd. Series rppd and cap_cmim from vctrl to gnd, with a second cap_cmim across.

Bias (``bias``)
---------------

vcc vddl gnd rst_n vmid ib_dac ib_vtoc ib_cp ib_div2 ib_div23 ib_c2c ib_out

``rst_n`` is vddl-domain CMOS. While it is low the vmid filter is bypassed. vmid is buffered by a
resistor-loaded pMOS follower after the filter. Each ``ib_*`` output sources 20 uA.

Output buffer (``outbuf``)
--------------------------

vcc vddl gnd in_p in_n en rst_n ib clk_p clk_n

``in_p/n`` is the tap clock. ``en`` is vddl-domain CMOS and is retimed by two CML flops on the
tap clock, so that the gate opens and closes only while the clock is low. ``clk_p/n`` have
on-chip 50 ohm back-termination to vcc and drive 50 ohm to vcc on each side outside the IP.

``rst_n`` is vddl-domain CMOS and clears both retimer flops to closed. A kit inverter and a
cross-coupled sg13_hv pair (the level shifter's sizes, 10u/0.45u pull-downs and 1.5u/0.4u pMOS)
shift it to ``clear_h``, which is at vcc while ``rst_n`` is low. An sg13_hv nMOS (2u/0.45u) on
each of the four latches then takes that latch's tail current into its closed output
(``sample1_p``, ``sync_p``, ``sample2_p``, ``gate_p``) and lifts the tail above the clock pair, so
the flops stay closed whether the tap clock runs or not. With ``rst_n`` high, ``clear_h`` is at
0 V and the nMOS are off.

The testbench blk_outbuf holds ``rst_n`` high in its enable case and adds a power-up copy: vcc
and vddl ramp from 0 in 3 ns, the copy's bias line follows the first copy's settled line with
the ramp (alone it would take about 0.7 us to charge), the tap replica's swing grows from zero
over 15 ns at 3 GHz, ``en`` is low and ``rst_n`` rises at 20 ns. The figures are the highest
clk_p - clk_n from 5 ns to 20 ns and from 20 ns to the end of the run (34.7 ns), the level at the
end, and the larger peak less that level. At rest clk_p sits 200 mV below clk_n, and a pulse
would take the difference above 0.

===========================  ======  ======  ======
Figure (schematic)           tt      ss      ff
===========================  ======  ======  ======
min_pulse_frac (period)      0.489   0.488   0.489
swing_mvpp                   400.1   433.0   381.6
supply_ma                    9.98    9.84    10.16
powerup_vd_max_mv_reset      -193.9  -198.1  -189.1
powerup_vd_max_mv_released   -194.9  -198.1  -188.9
powerup_vd_rest_mv           -199.3  -205.1  -193.0
powerup_excursion_mv         5.4     7.0     4.1
===========================  ======  ======  ======

All figures come from the schematic with kit wire loads, from ``signoff sim
signoff/bogvco.toml blk_outbuf --corner X`` at tt, ss and ff (about 0.5 CPU-minute each). The
enable figures are unchanged from the cell without the clear to the third digit. A hand run of
the same deck without the four clear nMOS did not reach an operating point, so the case has not
been shown to fail without them.
