Cells and interfaces
====================

Every analog block is one xschem leaf cell in ``xschem/``, netlisted into ``build/xschem/CELL.spice``.
The oscillator, the divider chain and the whole IP are hand-written SPICE in ``spice/`` above the
leaf cells. Port order in each table is the ``.subckt`` order, which the cell's symbol sets.
``python3 -m bogvco.netlist BEFORE AFTER`` compares two folders of cell netlists by their sorted
device lines and lists every net that xschem named itself (``net1`` and so on), which a wire that
misses a pin leaves, so a cell that is redrawn can be checked against its former netlist.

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
               expected wire length at 0.1 fF/um; the drawn ecl_inv and combiner have none,
               since their wiring comes from the extracted layout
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

Oscillator bench
~~~~~~~~~~~~~~~~

The bench ``osc`` (``python3 -m bogvco.osc``) runs the decks in ``benches/osc/``. Each deck
includes the corner's models and cell netlists, ``spice/vco.sp`` and the bench circuit
``benches/osc/circuit.sp``, and sets the band, the control voltage and two options of that
circuit. With ``loaded`` set, the tap drives the divide-by-2 and the output buffer through 15 fF of
wire, and each output pin has 50 ohm to vcc and 0.3 pF; without it, nMOS diodes take their bias
currents. With ``held`` set, the tap is held at vcc - 0.15 V in place of the oscillator. The bias
cell feeds the oscillator, and its outputs for blocks outside the bench go into nMOS diodes like
their own. The band code, ``rst_n``, ``preset`` and ``en`` come from kit tie cells.

=========  ============================================================  =========================
Deck       Analysis                                                      Written
=========  ============================================================  =========================
vmid.sp    operating point, unloaded                                     vmid
sweep.sp   two dc sweeps of vctrl from vmid outward in 60 mV steps (30   C and every node voltage
           mV in the model bench), unloaded                              at each point
series.sp  an operating point at each 30 mV step from vmid - 0.5 V to    the same, a file a point
           vmid + 0.4 V, unloaded, for a band whose sweep stopped short
point.sp   one operating point from a stored guess, unloaded             the same
loads.sp   2 ps transient, tap held, loaded                              every node, kept as the
                                                                         loads' ``.ic`` lines
band.sp    7.5 ns transient (5 and 4.2 ns in the model bench), loaded,   tap voltages and C
           from the swept point nearest its vctrl and the loads'
           ``.ic`` lines
=========  ============================================================  =========================

``bogvco.osc`` fills the ``%KEY%`` fields of each deck (paths, band, vctrl, sweep limits, run
length) and refuses a deck with a field left over or a value that has no field. The stored state
of a run goes into ``NAME.state`` beside the deck. From these runs the bench prints the band cover, the
overlaps, the Td fit of each band, and f, df/dC and dC/dV at C = 0.1, 0.5 and 0.9 in every band.
The model bench takes vmid, its converter curves and its band runs from the same decks.

Converter (``vtoc``)
--------------------

==========  =====  ===============================================================
Port        Dir    Function
==========  =====  ===============================================================
vcc, gnd    supply
vctrl       in     control voltage
vmid        in     reference voltage
ib          in     20 uA bias
cx          out    current sourced from vcc, Ix = 2 C Ic, into the combiner's Vx diode
cy          out    current sourced from vcc, Iy = 2 (1 - C) Ic, into the combiner's Vy diode
rst_n       in     reset, vddl-domain CMOS, low bypasses the tail filter
==========  =====  ===============================================================

Ic is 240 uA, four times the first cut's 60 uA with R1 a quarter as long (1.69 kohm) and the
first cut's current densities, and the output mirrors copy twice, so the combiner's diodes carry
480 uA. Both halve the noise of C referred to vctrl against the first cut, which gave 2.74 to
3.98 ps in the noise budget against the 2.0 ps share of the converter, the diodes and vmid. The
outputs hold their current for node voltages from 0.8 V to vcc - 0.6 V. The combiner holds the
translinear diodes, so that the split of its lower pair follows Ix / Iy. The table below is of the
first cut with its filtered tail; the present cell's blk_vtoc figures are in the note Converter
and combiner diodes above their noise share.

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
``preset_h`` by a vddl inverter and an sg13_hv shifter, as the band bits are. Each shifter
keeps one cross-coupled pull-up, on the side that drives the mirror, so that its output edges
stay fast both ways. The other pull-up is a weak pMOS with its gate on gnd (0.3u/20u in the band
shifters, 0.5u/5u in the preset shifter), which carries 0.5 to 1.2 uA while its bit is high. As a
cross-coupled pair the shifter had a second state, and at ss with -40 C the operating point of
the DAC stopped there.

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

=================================================  ========  ========  ========
Figure (schematic)                                 tt        ss        ff
=================================================  ========  ========  ========
range, tail current at code 7 over code 0          2.119     2.129     2.107
vtail at code 4 (V)                                0.872     0.908     0.839
combiner tail sink over V_DS,sat, C near 0.1 (V)   0.209     0.251     0.198
same, C = 0.5 (V)                                  0.203     0.245     0.192
same, C near 0.9 (V)                               0.188     0.231     0.176
inverter tail sink over V_DS,sat, code 7 (V)       1.272     1.154     1.377
worst search step after 8 cycles (%)               0.024     0.141     0.003
worst restart to code 4 after 16 cycles (%)        0.0001    0.0009    0.0001
preset falls: largest vtail excursion (mV)         -3.6      -2.5      -5.0
preset falls: vtail 8 cycles later (mV)            -0.76     -0.47     -1.27
preset falls: tail current 8 cycles later (%)      -0.56     -0.26     -1.08
preset falls: vtail 600 ns later (mV)              -0.61     -0.29     -1.00
vtail noise at 10 kHz (nV/rtHz)                    122       160       97
vtail noise at 1 MHz (nV/rtHz)                     2.9       3.3       2.9
vtail noise at 10 MHz (nV/rtHz)                    0.27      0.29      0.27
ring at band 4, C = 0.5 (GHz)                      3.100     2.472     3.938
df/dvtail (GHz/V)                                  2.598     1.595     3.285
vtail jitter, estimate, 3 MHz loop (ps rms)        0.19      0.17      0.19
=================================================  ========  ========  ========

The figures come from the schematic with kit wire loads, from ``signoff sim -j 5
benches/crossings.toml blk_dac --corner tt,ss,ff,ss_cold,ff_hot`` on commit 0d66550 (3 to 5 CPU-minutes a
corner). At ss with -40 C, 2.375 V and wcs passives the deck reaches its operating point at
every code, with a range of 2.122 (:doc:`crossings`). The combiner's diodes are fed by the converter
cell on the bias cell, as in the IP, at about 24 times the bias current (488 uA at tt), and
vctrl is set 0.22 V either side of vmid, which gives a weight of 0.114 and 0.890 at tt, 0.192
and 0.812 at ss and 0.064 and 0.941 at ff. The sink's margin at those three points comes from
one transient at code 7 in which the held inputs ramp to vdd - 0.15 V in 20 ns and vctrl then
steps out to each side. A dc sweep of the held inputs from 0 V with vctrl already off centre
found no first point at ss with -40 C. At that point the transient gives 0.164, 0.161 and 0.143
V, and dc sweeps of the same deck, with vctrl stepped at every level of the inputs, gave 0.163,
0.161 and 0.144 V (9.7 CPU-minutes).

The first cut of the DAC (no filter, one times the current) gave, with the bias cell feeding
``ib_dac`` in the earlier deck with fixed diode currents, 139, 182 and 111 nV/rtHz at 10 kHz,
38.5, 49.8 and 30.8 nV/rtHz at 1 MHz and a vtail jitter estimate of 3.00, 3.66 and 2.34 ps at
tt, ss and ff. At tt and ss its range was within 0.001 and vtail within 10 uV of this cell's.
Its band steps at ff are not given. Its range there came out as 1.29 and one step as 38 %, which
points to an operating point that did not land on its code; that run was not examined further.

Every search step settles within 0.15 % of its tail current in 8 cycles with the bypass closed.
When the preset falls, vtail moves by -0.47 to -1.27 mV, which relaxes through R1 and C1 (2.1 us).
The tail current moves by up to 1.1 %, but the ring's frequency follows vtail by df/dvtail, so the
frequency moves by about 0.06 % at tt, 0.03 % at ss and 0.10 % at ff. The dummy leaves the step
negative at every corner, so a wider dummy would reduce it further. Below the pole the resistor's
noise holds vtail near its former level at 10 kHz, where the loop suppresses it.

The first cut's estimate (3.0 ps at tt) is twice the 1.5 ps of the review, which took 19 nV/rtHz
at 1 MHz from the DAC alone; with the bias cell feeding ``ib_dac`` the deck gives 38.5. The
filtered line gives 0.17 to 0.19 ps against its 0.5 ps budget. By arithmetic the resistor's part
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
align       in     CMOS, a rising edge arms the align hold of ``swallow``
ref         in     reference, CMOS, after the 50 ohm input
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
swallow    vddl gnd pre s0 s1 s2 align ref mod div
=========  ================================================

The modulus switches an sg13_hv nMOS in the tail of a small level stage inside ``div23`` rather
than in the latch tails, so that the latches never lose their held state while the modulus
changes.

Pulse-swallow counter (``swallow``)
-----------------------------------

The counter steps through 000, 001, 011, 010 and 100 (c2 c1 c0) on the rising edges of ``pre``.
``div`` is c1, and ``mod`` comes straight from the Q of its own flip-flop, which takes
s0 * c2 + s1 * c1 + s2 * (not c2), so the prescaler divides by 3 in S of the five states. Every
device is a kit sg13g2 standard cell, and the four counter flip-flops have no reset.

==========  ======  ===============================================================
Port        Dir     Function
==========  ======  ===============================================================
vddl, gnd   supply
pre         in      prescaler clock from ``cml2cmos``
s0..2       in      swallow count S, bit 0 first, 0 to 4
align       in      CMOS, a rising edge arms the align hold
ref         in      reference, CMOS, after the 50 ohm input
mod         out     modulus to ``div23``, high for divide by 3
div         out     divided clock, high for two of the five states
==========  ======  ===============================================================

The align hold stops the counter in 001, the last state before ``div`` rises, so the divided
clock stops low. It acts on the next state of c1 alone: an a21oi makes c1's D equal to c0 unless
``hold_sync`` is high in 001. The modulus flip-flop and the gates in front of it are unchanged, so
the modulus loop is as before, and with align low the cell counts exactly as before. While the
counter is held, the modulus flip-flop keeps taking the decode of 001, which is s2. The prescaler
then divides by 2 for S = 0 to 3 (``pre`` at f_ring / 4) and by 3 for S = 4 (f_ring / 6).

A hold runs as follows.

1. A rising edge of ``align`` sets ``xarm``. The hold is ``xarm``'s Q and ``align``, so there is
   no hold while ``align`` is low, whatever state ``xarm`` powers up in.
2. ``xsync`` samples the hold on ``pre`` (``hold_sync``), so c1's next state changes a whole
   ``pre`` period away from the edge that samples it.
3. The counter runs on to 001 and stays there (``stopped``, a nor4 of the state and
   ``hold_sync``). Align rises near a divided edge, so this can take up to one divided period.
4. The first rising edge of ``ref`` while the counter is stopped sets ``xseen``, which clears
   ``xarm``. Reference edges before the stop are ignored, because they would end the hold before
   it had stopped anything. ``xseen`` is cleared only while ``align`` is low, so once released the
   counter runs normally even if ``align`` stays high, and a new hold needs a new rising edge of
   ``align``.
5. With no reference edge, a ripple counter of three flip-flops on ``pre``, held clear until the
   stop, sets ``xexpire`` on the eighth ``pre`` edge after the stop, and ``xexpire`` clears
   ``xarm``. The timeout's flip-flops clear again one ``pre`` period after the release.
6. ``xsync`` passes the release to c1's next state on a ``pre`` edge, and c1 rises on the next one,
   so the first divided edge follows the releasing edge by one to two held ``pre`` periods plus the
   flip-flops' delays.

The timeout of eight held ``pre`` periods must exceed one reference period at the fastest ``pre``,
so that a running reference always releases first. The relock after a short outage starts from the
held control voltage, within 1 % of N * 125 MHz, and a missing reference edge kicks the frequency by
less than 4 % (bogvco architecture, Budgets). The fastest held ``pre`` is then 845 MHz (N = 26,
4 % fast), where the timeout is 9.5 ns, and the slowest is 560 MHz (N = 28, 4 % slow), where it
is 14.3 ns. The table gives the nominal rates, computed from the counts.

==  ============  ==============  ==============  ============  =================
N   f_ring (GHz)  held prescaler  held pre (MHz)  timeout (ns)  reference periods
==  ============  ==============  ==============  ============  =================
20  2.50          divide by 2     625.0           12.80         1.60
22  2.75          divide by 2     687.5           11.64         1.45
24  3.00          divide by 2     750.0           10.67         1.33
26  3.25          divide by 2     812.5           9.85          1.23
28  3.50          divide by 3     583.3           13.71         1.71
==  ============  ==============  ==============  ============  =================

From the rise of ``align`` to the first divided edge of a release by the timeout, the counter first
reaches 001, which takes at most one divided period and one held ``pre`` period, and the first
divided edge then follows the stop by 9.5 to 10.7 held ``pre`` periods (blk_swallow below, N = 24
and 28 at tt, ss and ff). Computed from those ratios and the nominal rates, the release by the
timeout comes 12 ns (N = 26, counter already in 001) to 28 ns (N = 28, counter just past 001) after
the rise of ``align``, which is 1.5 to 3.5 reference periods. N = 20, 22 and 26 were not simulated.

The testbench blk_swallow drives ``div23`` from a 300 mV CML pulse source at half the ring
frequency through 50 ohm and a bench npn pair with rppd loads, in place of ``div2``, with
``cml2cmos``, ``swallow`` and their wires as in ``divider``. ``div`` drives a kit dfrbp clock pin
and 8 fF, and ``ref`` comes from a 100 ps-edge source through 50 ohm into a kit flip-flop, a kit
delay cell and 8 fF, as the detector loads it. ``align`` and S come through kit buffers. Every
flip-flop of the cell starts cleared. At N = 24 (ring at 3.0 GHz) ``align`` rises at 12.5 ns with
reference edges at 8, 16 and 24 ns, falls at 28.5 ns and rises again at 30 ns with no reference
edge after 24 ns. At N = 28 (ring at 3.5 GHz) ``align`` rises at 7 ns with no reference edge. The
high and low times around a release run from the last divided edge before the stop to the first
low time after the release, and the normal times are those of the next divided period, with
``align`` still high. With ``align`` low, blk_divider counts N = 20.00, 20.01 and 20.00 at
2.5 GHz and N = 28.01, 28.01 and 28.00 at 3.6 GHz at tt, ss and ff (``signoff sim
signoff/bogvco.toml blk_divider --corner X``, schematic).

===========================================  =====  =====  =====
Figure (schematic)                           tt     ss     ff
===========================================  =====  =====  =====
N = 24, align low                            24.00  24.00  24.00
N = 24, normal high / low (ns)               2.629  2.620  2.644
                                             5.372  5.380  5.357
state at the releasing ref edge              001    001    001
align to stop (ns)                           4.85   4.45   4.65
stopped before the ref edge (ns)             6.56   6.94   6.78
ref edge ignored, before the stop (ns)       1.44   1.06   1.22
held pre period, N = 24 / 28 (ns)            1.334  1.334  1.333
                                             1.713  1.713  1.713
ref edge to first divided edge (ns)          2.49   3.34   2.36
timeout, N = 24: align to stop (ns)          3.34   4.27   3.15
timeout, N = 24: stop to divided edge (ns)   13.06  14.28  13.14
timeout, N = 24: align to divided edge (ns)  16.40  18.55  16.29
timeout, N = 24: same, reference periods     2.05   2.32   2.04
timeout, N = 28: align to stop (ns)          1.65   1.90   2.04
timeout, N = 28: stop to divided edge (ns)   16.31  16.21  16.39
timeout, N = 28: align to divided edge (ns)  17.96  18.12  18.43
timeout, N = 28: same, reference periods     2.25   2.26   2.30
N = 24 / 28 after the timeout release        24.00  24.00  24.00
                                             28.01  28.01  28.01
shortest high / low, N = 24 releases (ns)    2.628  2.619  2.644
                                             5.372  5.380  5.357
N = 28, normal high / low (ns)               3.390  3.381  3.406
                                             4.610  4.619  4.594
shortest high / low, N = 28 release (ns)     3.390  3.381  3.406
                                             4.610  4.619  4.594
CPU (minutes)                                2.9    3.6    3.8
===========================================  =====  =====  =====

All figures come from the schematic with kit wire loads, from ``signoff sim signoff/bogvco.toml
blk_swallow --corner X`` at tt, ss and ff. No release shortened a divided high or low time: the
shortest around each release equals the normal one to within 1 ps, against the limit of the normal
time less one ``pre`` period. The cell adds 262 transistors to the counter, and the runs took 2.9
to 3.8 CPU-minutes for 104 ns of simulation.

Detector and pump
-----------------

``pfd``: vddl gnd ref div arm clr off up dn tri hold wide. Two kit flip-flops with D at vddl
give UP on ref and DN on div, and an a21oi of both outputs and ``clr`` with a dlygate4sd2 cell
resets them, so the in-lock pulses reach full swing. Both outputs are buffered by buf_2 cells.

The hold and the long-pulse report judge edge order, not pulse width. A nor2b of the two flop
outputs gives DN without UP (the divided edge came and the reference edge has not), and a second
nor2b gives UP without DN. Each judgement is made at the end of an rppd and cap_cmim stage:
a pMOS precharges the stage node while its pulse is low, and the pulse discharges it through
10.4 kOhm of rppd. An inverter at vddl/2 ends the stage, and a small nMOS that its output drives
turns the slow ramp into a sharp edge.

The hold stage (131 fF) is started by DN. A nand3 of its end, DN without UP and ``arm`` (the
match) is low only when the reference edge is still missing at the end of the stage. The match
drives ``tri`` straight through a nand2 with the hold and ``off``, so the pump's fast off path
does not wait for a flip-flop, and it clocks the hold flop, whose D is at vddl, so that the hold
and the pump judge the same instant. ``clr`` is the hold flop's only reset. A DN-started stage
runs as long as DN is high, so the end of the stage never races the falling edge of div, which
comes 2.67 ns after its rising edge at N = 24.

Two shorter stages (54 fF), one started by DN and one by UP, clock two long-pulse flops that
sample DN without UP and UP without DN. The bound does not depend on the in-lock pulse, because
in lock UP and DN are high together. A stage ends only while its pulse is high, so a flop is
clocked only in a cycle whose pulse outlasts the stage. The long-pulse flops are therefore held
clear while UP and DN are both low (an and2 of the UP and DN flops' Q_N outputs, so the pulse
path carries no extra load) and are released as each cycle's first pulse starts. A report flop
takes their OR on the same and2's rising edge, as the cycle's later pulse ends, one nor2 and a
flop reset before the clear reaches its input. ``wide`` is that report: it tells whether the last
completed cycle had a long one-sided pulse, and it falls at the end of the first cycle that has
none. ``clr`` clears it and holds the long-pulse flops clear. A dummy precharge and discharge pair
loads UP as the hold stage loads DN.

==========  ======  ===============================================================
Port        Dir     Function
==========  ======  ===============================================================
vddl, gnd   supply
ref         in      reference, CMOS, after the 50 ohm input
div         in      divided clock
arm         in      enables the hold (lock detected)
clr         in      clears the hold flop, the UP and DN flops, the long-pulse flops and the report
off         in      holds the pump during start-up
up, dn      out     detector pulses, CMOS
tri         out     stops the pump: the hold, ``off``, or the match before the hold flop sets
hold        out     state of the hold flop, to the logic
wide        out     DN without UP or UP without DN at the end of a short stage in the last
                    completed cycle, to the logic's lock rule
==========  ======  ===============================================================

Detector bench
~~~~~~~~~~~~~~

The bench ``detector`` (``python3 -m bogvco.detector``, deck ``benches/detector.sp``) holds the
detector, the level shifter, the pump at code 4 and the filter, with kit buffers as the logic's
inputs on ``hold`` and ``wide``. The reference comes through 50 ohm with 100 ps edges. The
divided clock comes from the swallow cell's output flip-flop (a kit dfrbp_2) toggled by a clock
through 50 ohm whose edges lie the divided clock's high time and low time apart: 8, 8 and 12
ring cycles high out of N = 20, 24 and 28 (3.20, 2.67 and 3.43 ns), as a copy of the divider
bench run at tt gave them. ``clr`` is high for the first 2 ns and the pump's preset for the first
10 ns, and figures are taken from 12 ns on. Four transient runs follow:

========  ===================================================================================
Run       Stimulus and figures
========  ===================================================================================
dn        the reference period one 50 ps step longer than div's, so the reference lag grows
          by one step a cycle from about -0.25 ns, hold armed: ``hold_trip_ns`` and
          ``wide_dn_lag_ns`` are the lags of the cycles in which the hold and ``wide`` first
          set; ``pulse_up_ns``, ``pulse_dn_ns`` and ``pulse_ns`` (their larger) are the widths
          at vddl/2 in the cycle whose lag is within 30 ps of zero
up        the reference period one step shorter, so div lags by one more step a cycle from
          about -0.05 ns: ``wide_up_lag_ns``
stop      the reference at div's period, its edges near div's, for four cycles, then one
          reference pulse cancelled by a second source in series, with gear integration:
          ``hold_set_ns`` and ``tri_set_ns`` after the divided edge, and ``pump_stop_ns``, the
          last time after that edge at which the magnitude of the pump current into the filter
          lies at or above 10 % of its on value (``pump_on_ua``, its mean magnitude over the
          0.2 ns that end 0.2 ns before ``tri`` rises)
clear     the reference at div's period, 1.5 ns late in the second to fourth cycles after
          ``clr`` falls (the divided edge leads by 1.46 ns) and near div's edges (40 ps of lag)
          for the nine cycles after them, hold disarmed, trapezoidal integration:
          ``wide_clear_cycles``, the aligned cycles counted by their divided edges up to the
          fall of ``wide`` after which it stays low. The late cycles must set ``wide``, and a
          ``wide`` still high at the record's end gives the aligned cycles plus one (ten)
========  ===================================================================================

``wide_margin_ns`` is the hold's trip less the larger long-pulse lag. A flag that never sets in
its sweep gives the largest lag of the sweep, and a signal that does not rise within 6 ns gives
6 ns. The pump current is judged with either sign and every late kick counted, up to the next
divided or reference edge (the next cycle's pulses) or the record's end, whichever comes first.
That window (``pump_window_ns``, about 8 ns) must be at least 6 ns long, twice the row's bound,
so a stop that meets the row has at least 3 ns of quiet record after it; a shorter window fails
the bench, and a current still at or above 10 % at the window's end gives the window's length.
The stop run integrates with gear because the trapezoidal rule rings in the filter current after
the cut, from step to step with either sign and no net charge, until the next source breakpoint
(6 to 14 uA at ff with 20 ps steps, against a 10 % level of 4.6 uA), and a judgement on the
magnitude counts that ringing as current. The rows of the project's own (``signoff/bogvco.toml``) are judged at every corner:

=========================  ====================  =======  =======================================
Row                        Figure                Bound    Reason
=========================  ====================  =======  =======================================
detector_hold_trip         hold_trip_ns          >= 1.1   1.0 ns of lag in lock, one 50 ps step
                                                          (the figure is the first lag that sets
                                                          it) and one step for mismatch, which the
                                                          bench does not draw
detector_pump_stop         pump_stop_ns          <= 3     holdover budget
detector_wide_dn           wide_dn_lag_ns        >= 0.2   the lag one step before, 0.15 ns or
                                                          more, left it clear
detector_wide_up           wide_up_lag_ns        >= 0.2   as detector_wide_dn
detector_wide_below_hold   wide_margin_ns        >= 0.05  the report sets one step or more before
                                                          the hold
detector_wide_clears       wide_clear_cycles     <= 1     the lock rule needs ``wide`` low in
                                                          every cycle of four windows once the
                                                          lag lies inside the bound
=========================  ====================  =======  =======================================

At N = 24 (``signoff sim signoff/bogvco.toml detector --corner tt,ss,ff``, and at the crossings
``--corner ss --at temp=-40`` and ``--corner ff --at temp=125 --at vdd=2.375 --at vddl=1.14``;
the ss corner already runs at 2.375 V and 1.14 V), from the schematic with kit wire loads, on the
cells of 118ad73:

======================================  =========  =========  =========  =========  =========
Figure (schematic)                      tt         ss         ff         ss -40 C   ff 125 C
======================================  =========  =========  =========  =========  =========
hold trip, lag (ns)                     1.56       1.97       1.24       2.11       1.31
pump stop after the divided edge (ns)   2.06       2.78       1.54       2.81       1.79
tri after the divided edge (ns)         1.81       2.36       1.39       2.45       1.53
hold after the divided edge (ns)        1.98       2.58       1.51       2.69       1.66
pump on current (uA)                    46.0       45.3       46.4       47.2       43.9
pump stop window (ns)                   7.96       7.87       8.00       7.87       7.99
long-pulse report, DN side, lag (ns)    0.71       0.92       0.59       1.02       0.58
long-pulse report, UP side, lag (ns)    0.74       0.92       0.57       1.03       0.60
report below the hold (ns)              0.83       1.04       0.65       1.08       0.70
aligned cycles until the report falls   1          1          1          1          1
in-lock UP / DN pulse (ns)              0.58/0.61  0.88/0.84  0.44/0.42  0.78/0.80  0.57/0.56
CPU (min)                               3.48       3.27       3.83       4.27       3.50
======================================  =========  =========  =========  =========  =========

Every row is met at the five points. The hold stays clear with the reference 1 ns late at every
point, the pump stops within 3 ns of the divided edge, and the long-pulse report stays clear at
zero and at 150 ps of offset on both sides and sets at least 0.65 ns before the hold. After three
cycles with the divided edge 1.46 ns ahead, the report falls at the end of the first aligned cycle
at every point. ``tri`` rises before ``hold``, because the match drives it while the hold flop's
clock to output is still under way. The CPU time is that of the whole bench at the corner, run
with more runs than cores on the machine, so it lies above the figure of a CI run. With the detector's hold stage
started from the reference side instead (the planted fault ``detector_stage_from_reference``),
the hold and ``tri`` do not rise within 6 ns and the pump stop at ff is the whole 8 ns window.

At N = 20 and 28 (the benches ``detector_n20`` and ``detector_n28``, which no row reads, from
``signoff sim -j 1 signoff/bogvco.toml detector_n20 detector_n28 --corner tt,ss,ff``; ``make
detector-crossings`` runs the same with two runs at a time, and the two crossings), from the
schematic on the cells of 118ad73:

======================================  =========  =========  =========  =========  =========  =========
Figure (schematic)                      N=20 tt    N=20 ss    N=20 ff    N=28 tt    N=28 ss    N=28 ff
======================================  =========  =========  =========  =========  =========  =========
hold trip, lag (ns)                     1.56       1.97       1.24       1.56       1.97       1.24
pump stop after the divided edge (ns)   2.06       2.78       1.54       2.06       2.78       1.54
tri after the divided edge (ns)         1.81       2.36       1.39       1.81       2.36       1.39
long-pulse report, DN side, lag (ns)    0.71       0.92       0.59       0.71       0.92       0.59
long-pulse report, UP side, lag (ns)    0.74       0.92       0.57       0.74       0.92       0.57
report below the hold (ns)              0.82       1.04       0.65       0.82       1.04       0.65
aligned cycles until the report falls   1          1          1          1          1          1
in-lock UP / DN pulse (ns)              0.58/0.61  0.88/0.84  0.44/0.42  0.59/0.61  0.88/0.84  0.44/0.43
======================================  =========  =========  =========  =========  =========  =========

The stages start on DN and UP, not on div, so N moves no figure by more than 0.05 ns; the
divided clock's high and low times are all that N changes in the bench.

blk_pfdcp runs on the cells of 118ad73 on the bias cell (``signoff sim benches/crossings.toml
blk_pfdcp --corner tt``, schematic): the hold stays clear after a 1 ns lag, its power-up copy keeps
``tri`` high until ``clr`` and clears 0.32 ns after it, and its static pump currents at 1.5 V are
51.06 uA (UP) and 50.29 uA (DN), 1.52 % apart. Its other figures are in its run log and are not quoted here.

``lvlshift``: vcc vddl gnd up dn up_h up_hb dn_h dn_hb. Two matched channels, UP and DN skew
within 50 ps.

``cp``: vcc vddl gnd up_h up_hb dn_h dn_hb tri preset icp0 icp1 icp2 vmid ib vctrl.
Icp = (4 + code) * 6.25 uA. ``tri``, ``preset`` and ``icp*`` are vddl-domain CMOS inputs,
level-shifted inside the cell. ``preset`` drives vctrl to vmid through a follower. ``tri`` stops
both currents twice. Its own 2.5 V path (a 20u/0.45u sg13_hv pull-down on ``offn`` against weak
0.5u pMOS, and a skewed inverter to ``off_h``) opens four series switches: one in the drain of
each current source and one between each dump switch pair and its output switch. The slower
path through ``tri``'s level shifter then sends both currents to the dump as before. Cutting
both places keeps the edges of the dump switches off vctrl and stops the DN sink from pulling
its drain to ground while it is cut (see the note on the fast pump off path).

``lpf``: vctrl gnd. Series rppd and cap_cmim from vctrl to gnd, with a second cap_cmim across.

Pump bench
~~~~~~~~~~

The bench ``pump`` (``python3 -m bogvco.pump``, deck ``benches/pump.sp``) gives the static phase
error: the offset between the reference and divided edges at which the pump's net charge per
reference cycle is zero, untrimmed. In lock the loop settles there. The bench holds the detector,
the level shifter, the pump at the code of N = 24 (code 4), the filter and the bias cell, with kit
buffers as the logic's inputs on ``hold`` and ``wide``. The bias cell, out of reset, gives the pump
its unit current and vmid, and its other outputs feed diode-connected sg13_hv nMOS replicas of
their consumers, as in blk_bias. Every MOS device, rppd resistor and cap_cmim capacitor carries the
kit's mismatch, drawn once for each sample from the seed that signoff sets (the estimated wire
loads have none). The reference comes through 50 ohm with 100 ps edges, and the divided clock from
the swallow cell's output flip-flop, clocked through 50 ohm as in the detector bench. The detector
is armed as in lock, the preset is low and ``tri`` stays low. The filter starts at the lock vctrl
of the corner (1.461, 1.516 and 1.393 V at tt, ss and ff, from the lock bench's open-loop runs on
the schematic in the CI run of be90338) and holds it by its own charge.

One transient run (gear, reltol 1e-4, 200 ps largest step, 78 ns) holds each of five offsets for
two reference cycles: the divided edge 200 ps before the reference edge, then 100 ps before,
aligned, 100 ps after and 200 ps after. The reference edges are placed from the counter's clock
edge plus the divided edge's delay at the corner (0.234, 0.321 and 0.170 ns at tt, ss and ff, from
this bench's first runs), and the offset of each cycle is measured between the vddl/2 crossings at
the detector's inputs. The net charge of a cycle is the integral of the current into the filter
over one reference period, starting 2 ns before the cycle's edges, so the windows tile the run.
Only the second cycle of each offset is kept, because the first carries part of the charge of the
cycle before it, and the zero is interpolated between the two kept offsets whose charges bracket
it. The run fails when the charge does not rise with the offset, when no two offsets bracket zero,
when a cycle lacks an edge of either clock, or when ``hold`` or ``tri`` sets.

======================  ==========================================================================
Figure                  Meaning
======================  ==========================================================================
static_phase_error_ps   offset of zero net charge, positive when the divided edge comes after the
                        reference edge
charge_gain_ua          slope of the net charge against the offset between those two offsets
pair_change_fc          largest change of net charge between the two cycles of one offset
cpu_min                 CPU time of the sample, ngspice included
======================  ==========================================================================

The row static_phase_error (-150 to 150 ps) is judged on 12 mismatch samples at each of tt, ss and
ff, and every sample must hold. From ``signoff sim signoff/bogvco.toml pump --corner tt`` (and ss,
ff), 12 samples each, on the schematic with kit wire loads, each entry gives the least, the
greatest and the mean of the 12 samples:

=====================================  =====================  =====================  =====================
Figure (schematic)                     tt                     ss                     ff
=====================================  =====================  =====================  =====================
static phase error (ps)                -32.0 / 16.7 / -8.4    -36.3 / 38.1 / -1.1    18.3 / 54.1 / 40.4
charge gain (uA)                       46.1 / 50.6 / 48.2     50.9 / 55.3 / 53.6     47.6 / 51.0 / 49.0
change within one offset (fC)          0.08 / 0.18 / 0.10     0.04 / 0.10 / 0.06     0.08 / 0.19 / 0.12
CPU a sample (min)                     0.57 / 0.68 / 0.63     0.55 / 0.65 / 0.58     0.69 / 0.90 / 0.78
=====================================  =====================  =====================  =====================

Every sample holds at every corner, the largest being 54.1 ps at ff, so the row is met with the
offset untrimmed. The mean moves from -8.4 ps at tt and -1.1 ps at ss to 40.4 ps at ff, a shift
between corners as large as the spread that mismatch gives at one corner (a standard deviation of
16, 24 and 11 ps at tt, ss and ff). Its cause was not looked into, and no cell was changed for it.
Seeds 1 and 2 give -15.2 and -32.0 ps at tt, and samples 1 and 2 at ss gave the same figures to
0.001 ps in a separate run of two samples. The 36 samples took 23.9 CPU minutes, with the machine's
eight cores shared by other runs (a load between 4 and 12), so a sample took 0.55 to 0.90 minutes,
against the 0.5 minutes a sample of the bogvco architecture (Verification). An earlier form of the
bench, with an ideal 20 uA in place of the bias cell and at the default tolerance, took 0.45 to
0.61 minutes a sample under a load near 12, but its zero lay 3 and 6 ps from the one at reltol 1e-4
in the two samples compared (see the note on charge resolved only at a tight tolerance). The
crossings of the specification's ranges (ss at -40 C, ff at 125 C with the low supplies) were not
run; there the bench would take the lock vctrl and the divided edge's delay of the named corner.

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

Output bench
~~~~~~~~~~~~

The bench ``output`` (``python3 -m bogvco.output``, deck ``benches/output.sp``) holds the
buffer clocked by the ring on transistors: the bias cell, the vco at a lock point near 3.0 GHz
with the loop filter cell on ``vctrl``, ``div2`` and the buffer on the tap with the top level's
wire loads, and 50 ohm to vcc with 0.3 pF on each output. ``rst_n`` and ``en`` come from kit
buffers driven by 100 ps edges. Each run starts from its operating point with ``rst_n`` low, so
the retimer is cleared and the ring starts from its balance point. The supplies do not ramp,
because the buffer's bias line alone takes about 0.7 us to charge from its 20 uA. The filter
nodes are held at the lock voltage by ``.ic`` for the operating point only.

The lock point is found by short runs of the same deck (6 ns, frequency over the last 3 ns).
The first, band 4 at 1.5 V, gives vmid. From band 4 the band then moves by one at vmid until two
adjacent bands bracket 3.0 GHz, and the nearer of the two is kept, as the logic's search keeps
the band whose count lies nearer 32. In that band, secant steps on ``vctrl`` (the first 0.1 V)
go on until the ring is within 2 % of 3.0 GHz. Each run takes the operating point of the one
before as its guess. The ring's balance point is found from some starts and not from others, so
a run whose operating point fails is run again from the same guess with the other shunt (1 Gohm
and 1 Tohm from every node), then from a cold start with each. The main run takes the last
search run's operating point.

The main run then goes through these events, with times in the ring period T found by the
search:

===================  ==============================================================================
Event                Stimulus
===================  ==============================================================================
power-up             ``rst_n`` low from the operating point to 5 ns while the ring starts, then
                     3 ns with ``rst_n`` high and ``en`` low
enable, disable      eight ``en`` pulses, high and low for 4.0625 T each, so the enables and the
                     disables step through the ring period in sixteenths
loss of reference    a ninth enable held for 16 ns with the ring running on. 4 ns after it,
                     50 uA (the pump's current at N = 24) is drawn from ``vctrl`` for 3 ns (the
                     longest pump run after a missing reference edge)
===================  ==============================================================================

``min_pulse_frac`` is the narrowest pulse, high or low, at ``clk_p`` and at ``clk_n`` over the
whole run, each output taken at the middle of its own low and high levels and divided by the
median tap period. An edge at either output before ``en`` first rises counts as a pulse of zero
width, and so does an edge at one output with no opposite edge at the other within a quarter
period. The bench fails instead of printing the figure when an output rests on the wrong side at
the start or at the end (swapped outputs or an open gate), when an output gives a number of
bursts different from the number of enables, when an output swings less than 50 mV, or when the
enable edges leave more than a quarter of the ring period untried. The bench also prints ``band``,
``vctrl_v`` and ``ring_ghz``, the median tap frequency of the main run.

==========================  ======  ======  ======
Figure (schematic)          tt      ss      ff
==========================  ======  ======  ======
band                        4       6       2
vctrl_v (V)                 1.4664  1.3918  1.5354
ring_ghz (GHz)              2.9919  2.9771  2.9882
min_pulse_frac (period)     0.4647  0.4614  0.4689
cpu_min                     1.07    1.64    1.55
==========================  ======  ======  ======

All figures come from the schematic with kit wire loads, from ``signoff sim
signoff/bogvco.toml output --corner X`` at tt, ss and ff. The no_runt row (at least 0.40) is met
at the three corners. In the waveforms of the same runs no output edge appeared before the first
enable, and the first and last pulses of every burst are at most 0.0001 of a period narrower
than the narrowest pulse inside a burst. The narrowest pulse is a low pulse of ``clk_n`` (0.4647,
0.4614 and 0.4689), while the high pulses of ``clk_p`` in the same half periods are 0.52 to 0.55.
Taken differentially, the output crosses 0.49 to 0.52 of a period apart and the tap 0.50 to 0.52,
so the narrowest pulse is the single-ended duty cycle of the output stage and not a pulse cut by
the gate. After the pump run the ring's longest period is 3.0 %, 2.1 % and 4.4 % above the median
at tt, ss and ff.

At the two crossings outside the corners, ``signoff sim signoff/bogvco.toml output --corner ss
--at temp=-40`` gave 0.4608 (band 5, 1.6014 V, 1.70 CPU-minutes) and ``--corner ff --at
temp=125 --at vdd=2.375 --at vddl=1.14`` gave 0.4667 (band 2, 1.3397 V, 2.05 CPU-minutes, one
operating point run again with the other shunt), on the schematic.

A hand run of the main deck of the tt run, with the predriver's gate pair (Q27, Q28) fed from
the enable level shift (``enable_p``, ``enable_n``) so that the retimer is bypassed, gave pulses
down to 0.016 of a period and two output edges with no opposite edge, so ``min_pulse_frac`` is 0
there. That cell was a copy for the run only.

Power
-----

The power bench runs the whole PLL on transistors in lock at 3.0 GHz (N = 24) at tt, with the
output buffer enabled into 50 ohm to vcc on each side. ``bogvco/power.py`` selects the band and
the lock point with the lock bench's open-loop runs, takes the lock bench's start state there and
fills ``benches/power.sp``. The logic is the lock bench's stand-in of kit tie cells, with the pump
enabled.

The deck instantiates ``pll_probed`` (``spice/pll_probed.sp``) and ``vco_probed``
(``spice/vco_probed.sp``). They hold the circuit of ``pll`` and ``vco`` with the supplies of each
block on ports of their own, and a zero-volt source in the deck measures the current of each
supply branch. The bench flattens both versions down to the leaf cells and wire loads and fails
if they differ in anything but the split supply nets. The output loads return to vcc through
their own probe, which is counted with the output buffer, because the output stage's current
flows through them.

The deck runs twice from the same start. The first run, 5 ns with the reference held low, finds
the first divided edge. The second puts the reference's mid-swing on that edge and runs two
reference cycles beyond it. Each figure is the mean supply power over those two whole cycles, by
the trapezoidal rule on the probe currents. The bench fails if the blocks do not add up to the
power delivered by the two supply sources within 1 %, or if a divided edge of the measured cycles
lies more than 0.2 ns from its reference edge.

=======================  ========================================  =========  =========  =========
Figure (schematic)       Cells                                     vcc (mA)   vddl (mA)  Power (mW)
=======================  ========================================  =========  =========  =========
power_ring_mw            combiner, five ecl_inv                    5.990      ..         14.97
power_tap_mw             tap ecl_inv                               1.018      ..         2.544
power_dac_mw             band_dac                                  0.874      0.000      2.186
power_converter_mw       vtoc                                      0.132      ..         0.329
power_bias_mw            bias                                      0.350      0.000      0.874
power_divider_mw         div2, div23, cml2cmos, swallow            3.094      0.315      8.112
power_detector_pump_mw   pfd, lvlshift, cp                         0.294      0.083      0.835
power_outbuf_mw          outbuf and the two 50 ohm loads           10.585     0.000      26.46
power_logic_mw           tie cells                                 ..         0.000      0.0001
total_mw                 both supplies                             22.336     0.398      56.32
=======================  ========================================  =========  =========  =========

The figures come from the schematic with kit wire loads, from ``signoff sim signoff/bogvco.toml
power --corner tt`` (band 4, vctrl 1.4631 V). The bench took 7.29 CPU-minutes with the machine
loaded: 5.38 in the lock bench's five open-loop runs that select the band, and 1.68 in the power
deck's two runs. A current shown as 0.000 is below 1 uA, and ``..`` marks a supply that the block
does not use. The output buffer draws 6.37 mA through its own supply pin, which feeds its bias,
retimer, pre-driver and on-chip back-termination, and 4.22 mA through the external loads. The bias
cell's figure includes the 20 uA that it sources into each ``ib_*`` pin, and the converter's
includes the currents Ix and Iy that it sources into the combiner. The two cycles gave 56.51 and
56.12 mW, with phase errors of 0 and 16 ps.
