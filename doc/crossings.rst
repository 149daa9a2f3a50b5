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

The crossings are corners of ``signoff/crossings.toml``, which includes the project's
configuration and adds nothing else. ``signoff sim --at`` sets vdd, temp and deck parameters, but
not the kit's res, cap and hbt sections (``--at res=bcs`` is taken as a deck parameter and refused),
so the passive crossings need corners of their own. The HBT follows the MOS process there.

``make crossings`` runs the nine benches at the five points, two runs at a time::

    signoff sim -j 2 signoff/crossings.toml blk_vco blk_vtoc blk_dac blk_divider blk_swallow \
      blk_pfdcp blk_bias blk_outbuf detector --corner tt,ss_cold,ff_hot,ss_bcs,ff_wcs \
      --out build/signoff/crossings

Every figure below comes from that command on commit 274da30, on the schematics with kit wire
loads; none comes from an extracted layout. A figure marked "failed" was not produced because the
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
3.502 GHz (ff_hot), -14 % and +13 % from tt, inside the spread of about 25 % that the band DAC's
range was sized for. The passive crossings stay within 5 % of tt, because the swing tracks the
rppd loads while the bench's tail current does not: the tap swing falls to 295 mV with bcs
resistors and rises to 372 mV with wcs resistors.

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
that any crossing comes to saturation. The noise at C = 0.1 with the bias cell
feeding the tail rises from 29.1 nV/rtHz at tt to 41.3 at ss_cold and 47.2 at ff_wcs, the two
cold crossings with wcs passives. Its cause was not traced, and its share of the jitter budget at
those crossings is not estimated here.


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
