Crossings
=========

Every block bench is run once at the typical corner and at four crossings of the specification's
ranges, outside CI. The slow and fast corners of the project's configuration put the slow devices
with the hot end and the fast devices with the cold end. The crossings take the other ends of
temperature, the low supply with the fast devices, and the passives (rppd, rhigh, cap_cmim) at the
opposite end from the transistors.

=========  =========  ===  ========  ========  ========  ======
Crossing   MOS        HBT  res, cap  vdd (V)   vddl (V)  T (C)
=========  =========  ===  ========  ========  ========  ======
tt         tt         typ  typ       2.5       1.2       27
ss_cold    ss         wcs  wcs       2.375     1.14      -40
ff_hot     ff         bcs  bcs       2.375     1.14      125
ss_bcs     ss         wcs  bcs       2.375     1.14      125
ff_wcs     ff         bcs  wcs       2.625     1.26      -40
=========  =========  ===  ========  ========  ========  ======

The crossings are corners of ``benches/crossings.toml``, which includes the project's
configuration and adds only these four corners. ``signoff sim --at`` sets vdd, temp and deck parameters, but
not the kit's res, cap and hbt sections (``--at res=bcs`` is taken as a deck parameter and refused),
so the passive crossings need corners of their own. The HBT follows the MOS process there. The file
lay in ``signoff/`` when these runs were made, and was moved beside the benches so that CI,
which signs off every configuration in ``signoff/``, does not run the crossings.

``make crossings`` runs the nine benches at the five points, two runs at a time::

    signoff sim -j 2 benches/crossings.toml blk_vco blk_vtoc blk_dac blk_divider blk_swallow \
      blk_pfdcp blk_bias blk_outbuf detector --corner tt,ss_cold,ff_hot,ss_bcs,ff_wcs \
      --out build/signoff/crossings

Every figure below comes from that command on commit 274da30 unless its section names another
run, on the schematics with kit wire loads; none comes from an extracted layout. A figure marked "failed" was not produced because the
run's operating point or transient failed; the cause is given under the table. No row of the
project reads these benches, so nothing here is judged by signoff, and the comparison with tt is
the whole check.

Oscillator (blk_vco)
--------------------

Band 4, with the DAC's ``ib_dac`` and the converter's currents from the bench (20 uA and 60 uA),
so the bias cell's own spread is not in these figures.

============================  ========  ========  ========  ========  ========
Figure (schematic)            tt        ss -40 C  ff 125 C  ss bcs    ff wcs
============================  ========  ========  ========  ========  ========
f at C = 0.1 (GHz)            3.870     3.290     4.339     3.867     3.733
f at C = 0.5 (GHz)            3.113     2.677     3.502     3.140     2.971
f at C = 0.9 (GHz)            2.582     2.285     2.843     2.599     2.452
df/dC at C = 0.5 (GHz)        -1.632    -1.169    -2.010    -1.565    -1.732
tap swing (mV)                335.1     367.1     294.3     295.4     372.3
ring and DAC current (mA)     6.76      6.63      6.74      6.60      6.94
start, tap to 150 mV (ns)     0.86      0.81      1.01      1.12      0.50
vco subcircuit at vmid (GHz)  3.097     2.660     3.492     3.133     2.948
============================  ========  ========  ========  ========  ========

The ring starts and runs at every crossing. At C = 0.5 band 4 runs from 2.677 GHz (ss_cold) to
3.502 GHz (ff_hot), -14 % and +13 % from tt, inside the spread of Td of about 25 % that the band DAC's
range was sized for. At the passive crossings band 4 stays within 5 % of tt, while the tap swing
falls to 295 mV with bcs resistors and rises to 372 mV with wcs resistors, because the bench's
tail current is fixed.

Converter (blk_vtoc)
--------------------

The cell fed by an ideal 20 uA, except the last noise figure, where the bias cell feeds it.

================================  ========  ========  ========  ========  ========
Figure (schematic)                tt        ss -40 C  ff 125 C  ss bcs    ff wcs
================================  ========  ========  ========  ========  ========
vctrl for C = 0.1 (V)             1.722     1.722     1.729     1.730     1.722
vctrl for C = 0.9 (V)             1.279     1.279     1.271     1.271     1.280
C at vmid - 0.22 V                0.899     0.899     0.889     0.888     0.900
C at vmid + 0.22 V                0.102     0.103     0.112     0.113     0.103
dC/dV at vmid (1/V)               1.947     1.909     1.925     1.922     1.913
slope at 0.22 V over centre       0.736     0.789     0.706     0.707     0.788
tail (uA)                         60.1      59.6      60.5      60.1      60.1
largest input current (nA)        8.8       24.4      -1.9      4.3       9.3
sink headroom over V_DS,sat (V)   0.275     0.204     0.368     0.340     0.223
largest V_BC of q1 (V)            0.186     0.410     0.174     0.286     0.045
bandwidth (MHz)                   129       149       106       107       148
noise at vctrl, 1 MHz (nV/rtHz)   23.3      22.2      24.9      24.9      22.3
same, C = 0.1, bias cell fed      29.1      41.3      28.2      27.9      47.2
tail after the reset release (%)  -0.21     -0.25     -0.10     -0.08     -0.38
================================  ========  ========  ========  ========  ========

The law holds at every crossing: C = 0.5 +- 0.4 needs vctrl within 10 mV of vmid +- 0.22 V, and
the centre slope stays within 2 % of tt. The input current peaks at 24.4 nA at ss_cold, inside
the 100 nA budget, and q1's base-collector junction reaches 0.41 V forward there, the closest
that any crossing comes to saturation. The noise at C = 0.1 with the bias cell feeding the tail
rises from 29.1 nV/rtHz at tt to 41.3 at ss_cold and 47.2 at ff_wcs, the two cold crossings with
wcs passives. Its cause was not traced, and its share of the jitter budget at those crossings is
not estimated here.

Band DAC (blk_dac)
------------------

The DAC fed by the bias cell, with the ring's seven tails held as load and a running ring on a
copy of the DAC.

====================================  ==========  ==========  ==========  ==========  ==========
Figure (schematic)                    tt          ss -40 C    ff 125 C    ss bcs      ff wcs
====================================  ==========  ==========  ==========  ==========  ==========
range, code 7 over code 0             2.119       failed      2.127       2.129       2.102
tail probe at code 4 (uA)             27.20       failed      40.56       42.54       20.38
vtail at code 4 (V)                   0.872       failed      0.853       0.973       0.805
combiner sink over V_DS,sat (V)       0.096       failed      -0.075      -0.137      0.233
inverter sink over V_DS,sat (V)       1.272       failed      1.140       1.095       1.408
worst search step after 8 cycles (%)  0.023       failed      0.013       0.035       0.033
worst restart after 16 cycles (%)     0.0001      failed      0.0000      0.0001      0.0004
vtail step at preset release (mV)     -0.74       failed      -0.68       -0.26       -1.24
vtail noise, 1 MHz (nV/rtHz)          3.03        failed      5.61        5.79        1.88
ring at band 4, C = 0.5 (GHz)         3.121       failed      3.510       3.144       2.980
df/dvtail (GHz/V)                     2.455       failed      3.486       2.723       1.575
vtail jitter, estimate (ps rms)       0.19        failed      0.43        0.39        0.08
====================================  ==========  ==========  ==========  ==========  ==========

At ss_cold the deck reaches no operating point (gmin and source stepping and the transient
operating point fail), as in the earlier runs of this bench at that point, so the column
holds no figure; the range and headroom there come from a hand run without the ring's copy, given in the
cells manual. The range holds at 2.10 to 2.13 at the other crossings.

The tail current follows the bias cell, from 20.4 uA on the probe at ff_wcs to 42.5 uA at
ss_bcs (27.2 at tt). At ff_hot and ss_bcs the combiner's tail sink then sits 0.075 V and 0.137 V
below V_DS,sat. The bench feeds the combiner's diodes from fixed 30 uA sources, while in the IP
the converter feeds them from the same bias cell. A copy of the deck with the converter cell in
their place, fed by the bias cell, keeps the sink 0.125 V (ss_bcs) and 0.161 V (ff_hot) above
V_DS,sat, and 0.093 V and 0.115 V at ss and ff (``signoff sim benches/crossings.toml blk_dac
--corner ss_bcs,ff_hot`` and ``--corner tt,ss,ff``). That copy reached no operating point at tt,
so the bench keeps its fixed sources and the case stays listed.

Divider chain (blk_divider)
---------------------------

====================================  ========  ========  ========  ========  ========
Figure (schematic)                    tt        ss -40 C  ff 125 C  ss bcs    ff wcs
====================================  ========  ========  ========  ========  ========
divided period, 3.0 GHz, N = 24 (ns)  8.001     7.999     8.000     8.001     8.001
N at 2.5 GHz, S = 0                   20.00     20.00     20.00     20.00     20.00
N at 3.6 GHz, S = 4                   28.01     27.99     28.00     28.01     28.00
modulus loop (ns)                     0.494     0.693     0.451     0.624     0.408
modulus slack at 3.6 GHz (ns)         0.617     0.418     0.661     0.488     0.703
converter duty, 900 MHz (%)           51.1      46.6      52.9      49.8      51.6
vcc current (mA)                      3.06      2.81      3.13      3.02      3.16
vddl current (mA)                     0.311     0.215     0.329     0.303     0.325
====================================  ========  ========  ========  ========  ========

In ``make crossings`` the ff_wcs run stopped its 2.5 GHz and 3.6 GHz transients 50 ps after the
start with "timestep too small" in the bench's clock driver (an npn13G2 pair), so N = 20, N = 28
and the modulus loop had no figures there. A hand run of the 2.5 GHz case alone stopped the same
way. With the clock's first edge at 100 ps in place of 0 it ran, as it did with gear integration,
so the bench's clock now starts at 100 ps. The ff_wcs column is from the bench so changed
(``signoff sim -j 2 benches/crossings.toml blk_divider --corner tt,ss,ff,ff_wcs``), which leaves the
tt figures as they were to five digits, and gives at ss and ff N = 20.005 and 20.004, N =
28.005 and 28.002 and a modulus loop of 0.649 and 0.384 ns.

The chain divides correctly at every crossing. The modulus loop closes in 0.693 ns at ss_cold,
the slowest point, inside the 0.8 ns that the modulus loop is allowed at the slow corner, with
0.418 ns of slack at 3.6 GHz. The converter's duty stays within 46.6 % to 52.9 %, inside 45 % to
55 %.

Swallow counter and align hold (blk_swallow)
--------------------------------------------

================================================  ========  ========  ========  ========  ========
Figure (schematic)                                tt        ss -40 C  ff 125 C  ss bcs    ff wcs
================================================  ========  ========  ========  ========  ========
N, S = 2                                          24.00     24.01     24.00     24.00     24.00
divided high / low, N = 24 (ns)                   2.628     2.610     2.647     2.619     2.644
                                                  5.372     5.389     5.353     5.381     5.356
align to stop, N = 24 (ns)                        4.85      5.14      5.43      4.41      4.01
reference edge to release, N = 24 (ns)            2.49      2.74      3.09      3.32      3.04
time-out release, N = 24 (reference periods)      2.05      2.24      2.13      2.32      2.12
N after the time-out release, N = 24              24.00     24.00     24.00     24.00     24.00
shortest high / low around releases, N = 24 (ns)  2.628     2.609     2.646     2.619     2.643
                                                  5.372     5.389     5.353     5.381     5.356
time-out release, N = 28 (reference periods)      2.25      2.27      2.31      2.26      2.23
N after the time-out release, N = 28              28.01     28.01     28.01     28.01     28.00
shortest high / low, N = 28 (ns)                  3.390     3.372     3.407     3.379     3.406
                                                  4.610     4.628     4.592     4.620     4.593
================================================  ========  ========  ========  ========  ========

The count, the align hold and both releases work at every crossing. The time-out release stays
between 2.05 and 2.32 reference periods, and no release shortens a divided high or low time by
more than 2 ps.

Detector and pump (detector)
----------------------------

At N = 24, the detector bench as CI runs it.

=====================================  ========  ========  ========  ========  ========
Figure (schematic)                     tt        ss -40 C  ff 125 C  ss bcs    ff wcs
=====================================  ========  ========  ========  ========  ========
hold trip, lag (ns)                    1.56      2.06      1.31      1.52      1.64
pump stop after the divided edge (ns)  2.06      2.82      1.79      2.31      1.96
tri after the divided edge (ns)        1.81      2.46      1.53      1.90      1.81
hold after the divided edge (ns)       1.98      2.70      1.67      2.13      1.93
pump on current (uA)                   46.0      46.7      44.4      42.9      47.3
long-pulse report, DN side, lag (ns)   0.71      1.02      0.58      0.67      0.79
long-pulse report, UP side, lag (ns)   0.69      1.03      0.61      0.73      0.77
report below the hold (ns)             0.85      1.03      0.70      0.79      0.85
in-lock UP pulse (ns)                  0.59      0.78      0.57      0.86      0.46
in-lock DN pulse (ns)                  0.62      0.79      0.56      0.84      0.44
CPU (min)                              1.92      2.33      1.88      1.87      2.17
=====================================  ========  ========  ========  ========  ========

Every detector row of the project's own holds at the four crossings: the hold trip is at least
1.31 ns (row: at least 1.1), the pump stops within 2.82 ns (at most 3), the long-pulse report
sets at a lag of 0.58 ns or more (at least 0.2) and 0.70 ns or more before the hold (at least
0.05). The longest pump stop is at ss_cold, 0.18 ns inside the row. ss_bcs has the longest in-lock
pulse (0.86 ns, slow logic at 125 C), while its bcs passives shorten the hold's rppd and cap_cmim
delay, so that the trip (1.52 ns) lies below tt's. The pump current is lowest there too
(42.9 uA, -7 %).

Phase detector, level shifters and pump (blk_pfdcp)
---------------------------------------------------

=======================================  ========  ========  ========  ========  ========
Figure (schematic)                       tt        ss -40 C  ff 125 C  ss bcs    ff wcs
=======================================  ========  ========  ========  ========  ========
in-lock UP / DN pulse (ps)               571       761       542       802       420
                                         571       761       541       801       419
charge a cycle, in phase (fC)            2.46      0.96      2.70      2.31      -0.17
charge gain, code 4 (uA)                 46.08     47.37     45.09     44.86     47.23
reset delay (ps)                         190       241       190       268       140
level shifter delay (ps)                 353       492       359       553       238
level shifter UP - DN skew (ps)          -22.2     -26.6     -25.6     -29.9     -16.2
long-pulse report, DN / UP lag (ps)      700       950       600       700       750
                                         750       1000      600       700       750
hold trip, lag (ps)                      1550      2050      1300      1500      1600
hold after a 1 ns lag (V)                0.000     0.000     0.000     0.000     0.000
hold / tri after the divided edge (ns)   1.97      2.69      1.66      2.12      1.93
                                         1.81      2.45      1.53      1.90      1.81
power-up copy, tri clear after clr (ns)  0.34      0.46      0.32      0.47      0.25
preset settling (ns)                     532       504       534       590       438
C1 left from vmid after the preset (mV)  -21.9     -48.3     -7.6      -8.1      -45.6
static UP / DN current at 1.5 V (uA)     50.16     49.92     49.50     47.94     51.88
                                         49.38     49.44     48.88     48.23     50.82
UP change at 1.9 V (%)                   -2.1      -8.4      -11.4     -22.2     -0.6
DN change at 1.1 V (%)                   -1.14     -0.66     -0.85     -0.53     -1.93
leakage at 1.5 V with tri high (nA)      -0.000    -0.000    0.078     0.066     -0.000
=======================================  ========  ========  ========  ========  ========

In ``make crossings`` the hold sweep ended at a lag of 2.0 ns (40 cycles of 50 ps), and at
ss_cold the hold trips later (2.06 ns on the detector bench), so the measure of its first rise
found nothing, the deck printed the long-pulse sweep's stale cycle as the hold's lag (950 ps), and
signoff voided the run. The sweep now runs 50 cycles, to 2.5 ns. The ss_cold column is from the
bench so changed (``signoff sim -j 2 benches/crossings.toml blk_pfdcp --corner
ss_cold,tt,ss,ff``), whose other figures at ss_cold equal those of the first run to every printed
digit, and which leaves tt as it was. At ss and ff the hold trips at lags of 1950 and 1200 ps.

Every other part works at every crossing. The hold stays clear after a 1 ns lag, the power-up
copy clears tri within 0.47 ns of clr, and the static UP and DN currents stay within 2.1 % of
each other.

The in-lock pulse spans 420 ps (ff_wcs) to 802 ps (ss_bcs), against the design point of 0.4 to
0.8 ns for the reset path. The detector bench's deck gives 0.44 to 0.86 ns over the same
crossings. Either spread (a ratio of 1.9 and 1.95) would fit a window of ratio 2 only with the
reset delay centred to a few picoseconds, so the delay was left as it is, and the miss at ss_bcs
is listed rather than mended.

The UP source loses 22 % of its current at 1.9 V at ss_bcs (2.375 V, 125 C). That lies above the
1.73 V that C = 0.1 needs, so no lock point is affected, but vctrl would slew more slowly there
during an acquisition that takes it so high. The in-phase charge per cycle, divided by the pump
current, is a static offset of -4 ps (ff_wcs) to 60 ps (ff_hot), against 53 ps at tt; the static
phase error under mismatch is the pump bench's row.

Bias (blk_bias)
---------------

===========================================  ========  ========  ========  ========  ========
Figure (schematic)                           tt        ss -40 C  ff 125 C  ss bcs    ff wcs
===========================================  ========  ========  ========  ========  ========
vmid (V)                                     1.503     1.571     1.296     1.407     1.547
each ib output (uA)                          20.37     15.10     31.05     33.20     14.53
vcc current (uA)                             348       267       465       472       293
ib change over vcc +-5 % (%)                 1.12      1.28      1.00      1.12      1.25
ib change, 0.5 V to vcc - 0.5 V (%)          -0.88     -0.80     -1.19     -1.35     -0.88
vcc to vmid at 1 MHz (dB)                    -23.9     -24.0     -22.6     -21.7     -25.9
start-up, 1 us ramp (us)                     1.01      1.02      0.86      0.89      1.03
start-up, 10 ns ramp (us)                    0.17      0.18      0.17      0.18      0.18
start-up, 100 us ramp (us)                   91.4      92.6      91.1      92.3      92.1
vmid at release less final, 10 ns ramp (mV)  -0.068    -0.229    -0.017    -0.029    -0.197
vmid noise, 10 kHz to 20 MHz (uV)            18.9      15.8      23.4      23.7      15.3
vmid jitter, estimate (ps rms)               0.37      0.33      0.45      0.47      0.30
===========================================  ========  ========  ========  ========  ========

The cell starts with every ramp and its outputs hold at every crossing. Its current is the widest
spread met in these runs. A beta multiplier's current goes as 1/(mu R^2), so the hot crossings
with bcs resistors raise it to 31.1 and 33.2 uA and the cold crossings with wcs resistors lower it
to 15.1 and 14.5 uA, -29 % to +63 % of tt. The loop gain is set by ratios of currents and of
rppd, so it does not follow, but every tail current of the IP does. Of the other benches only
blk_dac and the noise copy in blk_vtoc take their current from the bias cell. The rest feed an
ideal 20 uA, so the ring's swing
and headroom, the dividers' tails and the output buffer's swing have not been run with the bias
current of the crossings.

Output buffer (blk_outbuf)
--------------------------

=================================  ========  ========  ========  ========  ========
Figure (schematic)                 tt        ss -40 C  ff 125 C  ss bcs    ff wcs
=================================  ========  ========  ========  ========  ========
narrowest pulse (period)           0.489     0.488     0.488     0.486     0.489
swing (mVpp)                       400.0     416.8     382.3     382.5     420.5
highest clk_p - clk_n, reset (mV)  -193.9    -199.0    -183.3    -176.6    -207.4
same, after release (mV)           -194.9    -199.6    -183.7    -176.2    -207.6
level at rest (mV)                 -199.3    -204.1    -189.8    -185.9    -212.0
excursion above rest (mV)          5.4       5.2       6.5       9.6       4.6
=================================  ========  ========  ========  ========  ========

The enable and the power-up clear work at every crossing. The narrowest pulse stays at 0.486
period or more, against the specification's 0.40, and the outputs stay at least 176 mV on the
closed side through power-up. The bench feeds ib from an ideal 20 uA, so the swing here
(382 to 421 mVpp) moves only with the rppd loads and the devices, not with the bias cell.

Open cases
----------

=============================================  =========  ================================
Case                                           Crossing   Pending row
=============================================  =========  ================================
blk_dac reaches no operating point             ss_cold    crossing-dac-ss-cold
combiner sink below V_DS,sat in blk_dac        ff_hot,    crossing-dac-combiner-headroom
with fixed diode currents                      ss_bcs
in-lock pulse above 0.8 ns                     ss_bcs     crossing-pfd-inlock-pulse
tails not run at the bias current of the       all        crossing-bias-tails
crossings
=============================================  =========  ================================

The blk_divider failure at ff_wcs and the short hold sweep of blk_pfdcp at ss_cold were mended in
their benches (see above), and every other bench ran to its end at every crossing.
