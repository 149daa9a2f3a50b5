Crossings
=========

Every block bench is run at the typical corner and at four crossings of the specification's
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
configuration and adds these four corners and the rows below. ``signoff sim --at`` sets vdd, temp
and deck parameters, but not the kit's res, cap and hbt sections (``--at res=bcs`` is taken as a
deck parameter and refused), so the passive crossings need corners of their own. The HBT follows
the MOS process there. The file lies beside the benches so that CI, which signs off every
configuration in ``signoff/``, does not run the crossings.

Every block bench takes its currents from the bias cell, as the IP does, so each tail follows the
bias cell's spread over the crossings (14.5 to 33.2 uA against 20.4 uA at tt). The detector bench,
which CI runs, keeps its ideal 20 uA, and blk_pfdcp runs the same detector, level shifters and
pump on the bias cell.

``make crossings`` runs the nine benches at the five points, six runs at a time::

    signoff sim -j 6 benches/crossings.toml blk_vco blk_vtoc blk_dac blk_divider blk_swallow \
      blk_pfdcp blk_bias blk_outbuf detector --corner tt,ss_cold,ff_hot,ss_bcs,ff_wcs \
      --out build/signoff/crossings

signoff sim judges every row of ``benches/crossings.toml`` at each of the five points, and exits
non-zero on a failed run or a missed row. Every crossing row names all five points.

Every figure below comes from that command on commit 5fa237a unless its section names another
run, on the schematics with kit wire loads and with no extracted layout. It took 41 minutes on six cores. The rows and their figures
are in the last section.

Oscillator (blk_vco)
--------------------

Band 4, with the band DAC and the converter on the bias cell. The combiner's diodes are fed by
the stand-in for the converter at 24 times the bias current.

===============================  ========  ========  ========  ========  ========
Figure (schematic)               tt        ss -40 C  ff 125 C  ss bcs    ff wcs
===============================  ========  ========  ========  ========  ========
f at C = 0.1 (GHz)               3.860     3.256     4.574     4.104     3.613
f at C = 0.5 (GHz)               3.101     2.620     3.657     3.303     2.890
f at C = 0.9 (GHz)               2.537     2.162     2.985     2.748     2.333
df/dC at C = 0.5 (GHz)           -1.906    -1.528    -2.316    -1.846    -1.943
tap swing (mV)                   360.2     287.1     501.7     531.6     285.7
ring current (mA)                6.91      5.06      10.39     10.90     5.12
start, tap to 150 mV (ns)        0.84      1.00      0.58      0.71      0.92
vco subcircuit at vmid (GHz)     3.095     2.616     3.649     3.295     2.886
stand-in against vco (%)         0.19      0.18      0.23      0.25      0.13
bias cell output (uA)            20.38     15.11     31.09     33.25     14.54
combiner sink over V_DS,sat (V)  0.233     0.187     0.335     0.356     0.182
inverter sink over V_DS,sat (V)  1.279     1.171     1.095     1.036     1.442
===============================  ========  ========  ========  ========  ========

The ring starts and runs at every crossing. At C = 0.5 band 4 runs from 2.620 GHz (ss_cold) to
3.657 GHz (ff_hot), -16 % and +18 % from tt, inside the spread of Td of about 25 % that the band
DAC's range was sized for. The stand-in for the converter stays within 0.25 % of the vco
subcircuit. The tail current now follows the bias cell, and the rppd loads follow their own
corner, so the tap swing follows I times R: 286 and 287 mV at the cold crossings with wcs
resistors, 502 and 532 mV at the hot crossings with bcs resistors, against 360 mV at tt. The
beta multiplier's current goes as 1/(mu R^2), so I times an rppd load goes as 1/(mu R) and is not
held. Both tail sinks keep their V_DS,sat at every crossing.

Converter (blk_vtoc)
--------------------

================================  ========  ========  ========  ========  ========
Figure (schematic)                tt        ss -40 C  ff 125 C  ss bcs    ff wcs
================================  ========  ========  ========  ========  ========
vctrl for C = 0.1 (V)             1.732     1.753     1.613     1.742     1.724
vctrl for C = 0.9 (V)             1.275     1.389     0.985     1.077     1.371
C = 0.1 less vmid (V)             0.229     0.183     0.318     0.335     0.177
C = 0.9 less vmid (V)             -0.227    -0.181    -0.310    -0.329    -0.176
vmid (V)                          1.503     1.570     1.296     1.406     1.547
dC/dV at vmid (1/V)               1.880     2.355     1.360     1.281     2.430
slope at 0.22 V over centre       0.768     0.504     0.916     0.930     0.447
Ic (uA)                           488       360       742       790       350
largest input current (nA)        37.0      70.7      -3.1      62.7      26.0
largest V_BC of q1 (V)            0.191     0.450     0.029     0.265     0.058
sink headroom over V_DS,sat (V)   0.275     0.352     0.058     0.122     0.355
bandwidth (MHz)                   81        79        84        88        77
noise at vctrl, 1 MHz (nV/rtHz)   11.4      10.5      12.7      12.9      10.4
same, C = 0.1 (nV/rtHz)           15.7      13.3      19.8      19.5      13.4
tail after the reset release (%)  -0.22     -0.46     -0.08     -0.05     -0.52
================================  ========  ========  ========  ========  ========

The converter's window is its tail current times R1, so it follows the bias cell as the ring's
swing does. C = 0.1 and C = 0.9 lie 0.177 to 0.183 V from vmid at the cold crossings with wcs
resistors and 0.310 to 0.335 V at the hot crossings with bcs resistors, against 0.227 and 0.229 V
at tt, and the rows that hold them within 10 mV of 0.22 V are missed at all four crossings. The
centre slope moves with the window (1.28 to 2.43 per volt). The pump's current follows the same
bias (blk_pfdcp below), and the filter's resistor is rppd, so the loop's gain Icp R Kvco keeps the
ratio of the two, and the bandwidth follows only df/dC, which moves by -20 % to +22 % of tt
here. At ff_hot C = 0.9 needs vctrl
at 0.985 V, below the 1.1 V at which the pump's compliance is judged. The input current stays
within 71 nA, inside its 100 nA budget, and the sinks keep 0.058 V or more over V_DS,sat.

Band DAC (blk_dac)
------------------

The DAC fed by the bias cell, with the ring's seven tails held as load, the combiner's diodes fed
by the converter on the bias cell, and a running ring on a copy of the DAC.

===========================================  ========  ========  ========  ========  ========
Figure (schematic)                           tt        ss -40 C  ff 125 C  ss bcs    ff wcs
===========================================  ========  ========  ========  ========  ========
range, code 7 over code 0                    2.119     2.122     2.127     2.129     2.102
tail probe at code 4 (uA)                    27.20     19.97     40.56     42.54     20.38
vtail at code 4 (V)                          0.872     0.910     0.853     0.973     0.805
weight at vmid + 0.22 V                      0.114     0.045     0.211     0.226     0.038
weight at vmid - 0.22 V                      0.890     0.958     0.794     0.778     0.965
combiner's diodes (uA)                       488       360       741       789       350
combiner sink over V_DS,sat, C near 0.1 (V)  0.209     0.164     0.300     0.308     0.170
same, C = 0.5 (V)                            0.203     0.161     0.293     0.303     0.163
same, C near 0.9 (V)                         0.188     0.143     0.276     0.288     0.147
inverter sink over V_DS,sat (V)              1.272     1.138     1.140     1.095     1.408
worst search step after 8 cycles (%)         0.024     0.069     0.014     0.032     0.034
worst restart after 16 cycles (%)            0.0001    0.0001    0.0000    0.0001    0.0004
vtail step at preset release (mV)            -0.76     -0.40     -0.78     -0.36     -1.24
vtail noise, 1 MHz (nV/rtHz)                 2.90      1.85      5.34      5.55      1.80
ring at band 4, C = 0.5 (GHz)                3.100     2.619     3.656     3.303     2.887
df/dvtail (GHz/V)                            2.598     2.525     1.994     1.218     3.362
vtail jitter, estimate (ps rms)              0.19      0.14      0.23      0.16      0.17
===========================================  ========  ========  ========  ========  ========

The DAC reaches its operating point at every code and crossing, ss_cold included, since its
level shifters lost their second state (note on blk_dac's operating points). The range holds at
2.10 to 2.13. The combiner's sink keeps at least 0.143 V over V_DS,sat (ss_cold, C near 0.9),
because the converter feeds its diodes from the same bias cell, so the diode line rises with the
tail current. The weights at vmid +- 0.22 V move with the converter's window, as above.

Divider chain (blk_divider)
---------------------------

====================================  ========  ========  ========  ========  ========
Figure (schematic)                    tt        ss -40 C  ff 125 C  ss bcs    ff wcs
====================================  ========  ========  ========  ========  ========
divided period, 3.0 GHz, N = 24 (ns)  8.001     8.002     7.999     7.998     8.001
N at 2.5 GHz, S = 0                   20.01     20.00     20.00     20.00     20.00
N at 3.6 GHz, S = 4                   28.01     28.01     28.00     27.99     28.00
modulus loop (ns)                     0.493     0.667     0.467     0.803     0.421
modulus slack at 3.6 GHz (ns)         0.618     0.444     0.644     0.308     0.691
x below vref before mod falls (mV)    197       127       279       190       160
converter duty, 900 MHz (%)           50.98     49.22     49.53     45.01     55.48
prescaler current (mA)                2.84      1.96      4.32      4.43      2.22
vcc current (mA)                      3.04      2.11      4.62      4.74      2.38
vddl current (mA)                     0.313     0.251     0.272     0.186     0.292
====================================  ========  ========  ========  ========  ========

The chain divides correctly at every crossing. The prescaler's current follows the bias cell,
1.96 mA at ss_cold to 4.43 mA at ss_bcs. The modulus loop closes in 0.803 ns at ss_bcs, 3 ps over
the 0.8 ns that the plan allows the slow corner, with 0.308 ns of slack left at 3.6 GHz, and the
converter's duty at 900 MHz is 55.48 % at ff_wcs and 45.01 % at ss_bcs against 45 % to 55 %. Both
rows are missed at one crossing each.

Swallow counter and align hold (blk_swallow)
--------------------------------------------

============================================  ========  ========  ========  ========  ========
Figure (schematic)                            tt        ss -40 C  ff 125 C  ss bcs    ff wcs
============================================  ========  ========  ========  ========  ========
N, S = 2                                      23.99     23.99     23.97     23.94     23.99
divided high, N = 24 (ns)                     2.629     2.608     2.647     2.619     2.644
divided low, N = 24 (ns)                      5.372     5.393     5.352     5.381     5.357
align to stop, N = 24 (ns)                    4.18      4.44      4.11      4.62      4.02
reference edge to release, N = 24 (ns)        3.15      3.37      3.11      3.52      3.05
time-out release, N = 24 (reference periods)  2.13      2.32      2.13      2.34      2.12
N after the time-out release, N = 24          24.00     24.00     24.00     24.00     24.00
shortest high around releases, N = 24 (ns)    2.628     2.607     2.647     2.619     2.643
shortest low around releases, N = 24 (ns)     5.372     5.393     5.352     5.381     5.357
time-out release, N = 28 (reference periods)  2.25      2.34      2.24      2.29      2.24
N after the time-out release, N = 28          28.01     28.01     28.00     28.02     28.00
shortest high, N = 28 (ns)                    3.390     3.371     3.409     3.377     3.406
shortest low, N = 28 (ns)                     4.610     4.629     4.592     4.623     4.594
============================================  ========  ========  ========  ========  ========

The count, the align hold and both releases work at every crossing. The time-out release stays
between 2.12 and 2.34 reference periods, and no release shortens a divided high or low time by
more than 2 ps.

Detector and pump (detector)
----------------------------

At N = 24, the detector bench as CI runs it, with its ideal 20 uA, on the cells of 118ad73
(``signoff sim -j 4 benches/crossings.toml detector blk_pfdcp --corner
ss_cold,ff_hot,ss_bcs,ff_wcs``, and the detector bench at tt). The CPU times come from runs that
shared the machine's eight cores with more runs than cores.

=====================================  ========  ========  ========  ========  ========
Figure (schematic)                     tt        ss -40 C  ff 125 C  ss bcs    ff wcs
=====================================  ========  ========  ========  ========  ========
hold trip, lag (ns)                    1.56      2.11      1.31      1.52      1.64
pump stop after the divided edge (ns)  2.06      2.81      1.79      2.31      1.96
tri after the divided edge (ns)        1.81      2.45      1.53      1.90      1.81
hold after the divided edge (ns)       1.98      2.69      1.66      2.13      1.92
pump on current (uA)                   46.0      47.2      43.9      43.5      47.4
pump stop window (ns)                  7.96      7.87      7.99      7.87      8.00
long-pulse report, DN side, lag (ns)   0.71      1.02      0.58      0.72      0.79
long-pulse report, UP side, lag (ns)   0.74      1.03      0.60      0.73      0.72
report below the hold (ns)             0.83      1.08      0.70      0.79      0.85
aligned cycles until the report falls  1         1         1         1         1
in-lock UP pulse (ns)                  0.58      0.78      0.57      0.87      0.44
in-lock DN pulse (ns)                  0.61      0.80      0.56      0.84      0.42
CPU (min)                              3.48      5.01      3.91      3.79      4.40
=====================================  ========  ========  ========  ========  ========

Every detector row of the project's own holds at the four crossings: the hold trip is at least
1.31 ns (row: at least 1.1), the pump stops within 2.81 ns (at most 3), the long-pulse report
sets at a lag of 0.58 ns or more (at least 0.2) and 0.70 ns or more before the hold (at least
0.05), and it falls at the end of the first aligned cycle (at most 1). The longest pump stop is
at ss_cold, 0.19 ns inside the row. ss_bcs has the longest in-lock pulse (0.87 ns, slow logic at
125 C).

Phase detector, level shifters and pump (blk_pfdcp)
---------------------------------------------------

The pump and its level shifters on the bias cell, every column from the same runs as the detector
bench's (blk_pfdcp at tt with ``--corner tt``).

=======================================  ========  ========  ========  ========  ========
Figure (schematic)                       tt        ss -40 C  ff 125 C  ss bcs    ff wcs
=======================================  ========  ========  ========  ========  ========
in-lock UP pulse (ps)                    569       757       539       798       418
in-lock DN pulse (ps)                    568       757       538       798       417
charge a cycle, in phase (fC)            2.48      2.04      -0.21     -6.51     0.84
charge gain, code 4 (uA)                 46.81     36.00     68.66     68.15     34.41
reset delay (ps)                         190       241       190       269       140
level shifter delay (ps)                 353       492       359       554       239
level shifter UP - DN skew (ps)          -22.3     -27.0     -24.2     -29.2     -17.0
long-pulse report, DN lag (ps)           700       1000      600       700       750
long-pulse report, UP lag (ps)           700       1000      600       700       750
hold trip, lag (ps)                      1550      2050      1300      1500      1600
hold after a 1 ns lag (V)                0.000     0.000     0.000     0.000     0.000
hold after the divided edge (ns)         1.97      2.68      1.66      2.11      1.92
tri after the divided edge (ns)          1.81      2.45      1.53      1.89      1.81
power-up copy, tri clear after clr (ns)  0.32      0.44      0.30      0.45      0.24
preset settling (ns)                     526       622       417       451       578
C1 left from vmid after the preset (mV)  -21.8     -59.9     -5.6      -6.5      -56.3
static UP current at 1.5 V (uA)          51.06     38.17     71.20     61.92     38.22
static DN current at 1.5 V (uA)          50.29     37.64     75.00     78.93     37.32
UP less DN over their mean (%)           1.5       1.4       -5.2      -24.2     2.4
UP change at 1.9 V (%)                   -2.3      -2.3      -27.0     -32.4     -0.5
DN change at 1.1 V (%)                   -1.13     -0.78     -0.76     -0.52     -2.20
leakage at 1.5 V with tri high (nA)      -0.021    -0.002    0.248     0.064     0.008
=======================================  ========  ========  ========  ========  ========

The leakage step is one transient from the static copy's quiet state, with tri and DN rising at
10 ns and the output held at 1.5, 1.1 and 1.9 V for 300 ns each, the current averaged over the last
20 ns of each, because an operating point with tri and DN held high was not found at ss_cold (note
on blk_pfdcp at ss and -40 C). The row holds at every point (0.000 V). The transient's leakage is
an upper bound that still holds settling current, and every figure lies far inside the 100 nA of
leakage that the holdover estimate assumes.

The pump's current follows the bias cell: the charge gain runs from 34.4 uA (ff_wcs) to 68.7 uA
(ff_hot), against 46.8 uA at tt. At the hot crossings the UP source runs out of headroom. At
1.5 V it gives 61.9 uA against DN's 78.9 uA at ss_bcs (-24.2 %), and -5.2 % at ff_hot, and at
1.9 V it loses 27 and 32 %. At the sign-off corners the pump bench's static phase error holds.
At ss_bcs the offset that balances the charge, the in-lock pulse times (I_DN - I_UP)/I_UP, comes
by arithmetic to 0.8 ns x 17.0/61.9 = 0.22 ns, above the specification's 150 ps. That was not
simulated in the loop, and no crossing row judges it.

The in-lock pulse spans 418 ps (ff_wcs) to 798 ps (ss_bcs), against the design point of 0.4 to
0.8 ns for the reset path, and the detector bench gives 0.42 to 0.87 ns over the same crossings.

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
start-up, 100 us ramp (us)                   91.4      92.6      91.1      92.3      92.0
vmid at release less final, 10 ns ramp (mV)  -0.068    -0.227    -0.016    -0.029    -0.196
vmid noise, 10 kHz to 20 MHz (uV)            18.9      15.8      23.4      23.7      15.3
vmid jitter, estimate (ps rms)               0.37      0.33      0.45      0.47      0.30
===========================================  ========  ========  ========  ========  ========

The cell starts with every ramp and its outputs hold at every crossing. A beta multiplier's
current goes as 1/(mu R^2), so the hot crossings with bcs resistors raise it to 31.1 and 33.2 uA
and the cold crossings with wcs resistors lower it to 15.1 and 14.5 uA, -29 % to +63 % of tt.
Every tail of the IP follows it.

Output buffer (blk_outbuf)
--------------------------

=================================  ========  ========  ========  ========  ========
Figure (schematic)                 tt        ss -40 C  ff 125 C  ss bcs    ff wcs
=================================  ========  ========  ========  ========  ========
narrowest pulse (period)           0.489     0.487     0.490     0.488     0.489
swing (mVpp)                       407.1     319.5     585.9     635.4     311.0
highest clk_p - clk_n, reset (mV)  -197.6    -150.4    -287.3    -300.4    -152.2
same, after release (mV)           -198.6    -147.0    -287.1    -300.6    -152.6
level at rest (mV)                 -202.9    -155.8    -291.6    -305.4    -156.4
excursion above rest (mV)          5.3       8.8       4.4       5.0       4.2
=================================  ========  ========  ========  ========  ========

The enable and the power-up clear work at every crossing. The narrowest pulse stays at 0.487
period or more, against the specification's 0.40, and the outputs stay at least 147 mV on the
closed side through power-up. With its tail on the bias cell the swing runs from 311 mVpp
(ff_wcs) to 635 mVpp (ss_bcs), against 407 mVpp at tt. No row of the buffer's swing is judged
here. The drawn buffer's row in its own configuration will judge it.

Rows and open cases
-------------------

signoff sim judged the rows of ``benches/crossings.toml`` on the run above.
Every row is met at every point except these.

==============================  ==========================  ====================================
Row                             Missed at                   Figure against the row
==============================  ==========================  ====================================
crossing_vtoc_window_low        ss_cold, ff_hot, ss_bcs,    0.183, 0.318, 0.335 and 0.177 V
                                ff_wcs                      against 0.21 to 0.23
crossing_vtoc_window_high       ss_cold, ff_hot, ss_bcs,    -0.181, -0.310, -0.329 and -0.176 V
                                ff_wcs                      against -0.23 to -0.21
crossing_divider_modulus_loop   ss_bcs                      0.803 ns against at most 0.8
crossing_divider_duty           ff_wcs                      55.48 % against 45 to 55
==============================  ==========================  ====================================

Every miss and the open cases without a row stand in ``signoff/pending`` with these figures: the
converter's window and the tap and buffer swings that follow the bias cell, the divider's
modulus loop and duty, the pump's UP source at the hot crossings and the in-lock pulse at ss_bcs. The first of them has one cause. The beta multiplier's
current goes as 1/(mu R^2), so every I times R of the IP (the ring's and the buffer's swings, the
converter's window) goes as 1/(mu R). A bias output whose current times an rppd is held, such as
a reference voltage over an rppd, would hold them, and it is not built.

The combiner's tail sink (blk_vco and blk_dac), the band DAC's operating point at ss_cold and
the block benches' currents from the bias cell were the cases listed after the previous run of
the crossings. Each is now mended and judged by a row above. blk_pfdcp's stop at ss_cold was
found in this run and mended in the bench, as its section gives.
