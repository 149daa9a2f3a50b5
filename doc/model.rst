Loop model
==========

The loop model predicts how bogvco locks at a corner from figures measured on its transistor
blocks at that same corner. The model bench (bench ``model`` in ``signoff/bogvco.toml``, run as
``python3 -m bogvco.lock --bench model``, the lock bench's own script) simulates the oscillator,
converter, pump, loop filter and detector in short runs through the corner's header and netlist,
writes the figures to ``blocks.json`` in its run folder, evaluates the linear loop at every band
and N that can lock, and then runs the behavioural loop with the logic from those figures.
Nothing is carried from one corner or bench to another.

Loop gain
---------

The open loop is

.. math::

   L(s) = K_d \, Z(s) \, \frac{K_v}{N s} \, e^{-s T/2},
   \qquad Z(s) = \frac{1 + s R C_1}{s (C_1 + C_2) (1 + s R C_1 C_2 / (C_1 + C_2))}

with Kd the pump's charge gain over 2π (A/rad), Kv = 2π df/dV (rad/s/V) at the lock point and
T = 8 ns the reference period. The factor e^(−sT/2) is the detector's sampling delay, which costs
4.6° at 3.2 MHz. The bandwidth is the unity-gain crossover of L and the phase margin is
180° plus its phase there. The loop is built with python-control, and the delay is applied
exactly to the phase.

A band can lock at N when its lock point, where the band's frequency meets N × 125 MHz, lies at
C from 0.1 to 0.9. Kv is measured on transistors at every such lock point. Two runs of the
oscillator at vctrl 15 mV below and above the lock point, each from its own operating point, give
the frequency from interpolated tap crossings over the same window in both, and
Kv = 2π (f₊ − f₋) / 30 mV. The lock vctrl and C are interpolated between the two runs, with C the
mean share of the combiner's tail in the Vx pair over the window. Kv is never taken from a fitted
law or from one band's curve scaled to another.

The lock points are first placed on each band's curve scaled from band 4 (below), and every band
and N whose estimate lies within C of 0.04 to 0.96 is measured. A lock point that falls outside its
two runs is run again with the two runs centred on it, at most twice. The bench writes every
measured point (band, N, C, vctrl, Kv, bandwidth, margin) to ``loopgain.csv`` in its run folder,
and prints the bandwidth and margin of each, their least and greatest (``bw_min_mhz``,
``bw_max_mhz``, ``pm_min_deg``) and the number of lock points.

The runs stop at 4.2 ns, and the window runs from 1.2 ns to the end, six or more cycles. After a
step of vctrl the converter's mirror pole and slower parts take tens of nanoseconds to settle, so a
single run stepped through the lock points would cost more, and the start-up drift that two runs
share drops out of their difference. At tt in band 4 the window reads Kv about 1 % below a 20 to
30 ns window, and the crossings alone err by about 10 ppm of f, below 0.1 % of the 15 mV step.

Block figures
~~~~~~~~~~~~~

Every run below is on transistors, with the corner's supplies, temperature and models.

.. list-table::
   :header-rows: 1
   :widths: 18 32 50

   * - Figure
     - Run
     - Method
   * - vmid
     - osc bench deck, operating point
     - the bias cell's output with the ring at its balance point
   * - converter, C against vctrl
     - osc bench deck, dc sweep, every band
     - vmid − 0.50 V to vmid + 0.40 V in 30 mV steps, two sweeps from vmid outward, ring at its
       balance point and latch loads left out. C is the collector current of the combiner's cx transistor over the pair's sum.
       Points with C outside 0.02 to 0.98 are left out of the lock point. A sweep that fails is
       taken point by point as the osc bench does, and a point that lands on a wrong solution
       (C out of order) is run again from its neighbour's state
   * - ring frequency
     - osc bench band runs (5 ns, frequency after 1.5 ns), every band at C = 0.5, band 4 also at
       C = 0.1, 0.3, 0.7 and 0.9
     - band 4's curve scaled through each band's own point at C = 0.5 places the lock points. The
       band's points for the behavioural loop are every measured point (C = 0.5, and both runs
       of each lock point), with the scaled ones farther than 0.1 in C from all of them. Td of each
       band is the fit of those points
   * - oscillator gain
     - osc bench band runs (4.2 ns, frequency after 1.2 ns) at each lock point −15 mV and +15 mV
     - Kv = 2π (f₊ − f₋) / 30 mV at every band and N whose lock point lies at C from 0.1 to 0.9
   * - pump charge gain
     - ``benches/model/pump.sp``, codes 0, 4 and 7
     - detector, level shifter, pump and filter with the bias cell, reference and divided clock
       through 50 Ω, filter started at vmid. One cycle with the reference 0.5 ns ahead and one
       0.5 ns behind, gain = (Q_ahead − Q_behind) / (2 × 0.5 ns), so the static charge of a cycle
       cancels. Codes 1 to 3, 5 and 6 are interpolated linearly
   * - filter R, C1, C2
     - ``benches/model/filter.sp``
     - ``.ac`` of the lpf cell biased at vmid, least-squares fit of its admittance from 10 kHz to
       300 MHz (relative error below 2 % at every point)
   * - pump's tri path
     - ``benches/model/pump.sp``, code 4
     - the same run goes on with the hold armed at 41 ns and the reference edge at 44 ns missing.
       The tri path is the time from tri rising to the last time the magnitude of the pump's
       current lies at or above 10 % of its DN value (its mean over the 0.2 ns that end 0.2 ns
       before tri rises), judged to the record's end, which must lie 2 ns or more after it. The
       pump stop is the time from the divided edge to that point. The figures below came from
       the earlier measure, the first fall of the DN current through half its peak, and the
       model bench has not run with the present one. At ff the pump's own fast path stopped the
       current 62 ps before tri reached mid-swing on that measure (model bench, CI run of
       be90338), and the loop takes such a path at 11 ps, the least that its buffer allows, so
       its pump stops later than the cell's
   * - detector pulse and lag bounds
     - ``benches/model/detector.sp``
     - two copies of the pfd cell, each loaded by its level shifter, the reference through 50 Ω
       and each copy's divided clock through 50 Ω from a periodic source whose lag grows by
       100 ps a cycle after three aligned cycles. In copy late the reference lags, in copy early
       the divided clock lags. The in-lock pulse is the longer of UP and DN in the third aligned
       cycle. A bound is the lag midway between the last cycle in which an output stays clear and
       the first in which it sets: the hold (armed) and wide in copy late give the hold's lag and
       the DN sampler's, wide in copy early gives the UP sampler's. The hold's rise is taken from
       the divided edge of its first set cycle. The run stops once the hold has set
   * - preset follower
     - ``benches/model/preset.sp``
     - bias cell and pump with preset high and tri high, vctrl swept from 0 V to vcc in 5 mV
       steps by a dc sweep. The current into vctrl is the follower's curve, its slope over
       vmid ± 10 mV gives the output resistance, and its largest values below and above vmid the
       currents that it sources and sinks
   * - divider latency
     - ``benches/model/divider.sp``
     - divider chain at N = 24 from the tap buffer's replica at 3.0 GHz through 50 Ω, loaded by a
       kit flip-flop's clock pin, counters cleared at the start. Each divided edge is traced back
       stage by stage (tap, ÷2, ÷2/3, CML-to-CMOS, counter), each stage's edge being the last
       edge of the stage before it, and the latency is the largest time from the tap edge so found
   * - logic output delay
     - ``benches/model/flop.sp``
     - the kit's sg13g2_dfrbp_1 toggling, its clock from the reference through 50 Ω and a kit
       buffer, loaded by a kit inverter and 10 fF. The delay is the larger of clock to Q rising
       and clock to Q falling

``blocks.json`` records which points were measured. Each band's entry lists the indices of its
measured points (``measured``), and the pump's entry lists its measured codes.

The behavioural oscillator also reads the lock points of the loop gain (every band and N that
can lock, each with the oscillator gain measured there on transistors by its pair of runs at
±15 mV). They are fitted and checked in Hz/V.

Pump code per N
~~~~~~~~~~~~~~~

The pump code is one table in ``bogvco/loopgain.py``, which the bring-up code writes to ICP.

==  ====
N   Code
==  ====
20  4
22  3
24  4
26  3
28  4
==  ====

At code 4 for every N the ff corner gave 4.31 MHz in band 1 at N = 22 and 4.22 MHz in band 2 at
N = 26, above the design aim of 1.8 to 4.2 MHz, because both lock points sit near C = 0.3 where the
measured Kv is highest. The loop gain follows C rather than N, but the bring-up code knows only N,
and N = 22 and 26 are the ratios that lock lowest in C at ff, so their pump runs one code lower.

Results
~~~~~~~

The figures below come from the model bench on the schematic netlists (``signoff sim
signoff/bogvco.toml model --corner CORNER``), so the bandwidths and margins are those of the linear
model fed with block figures and Kv from schematic runs at the same corner. No extracted layout is
included. The tt and ss columns are runs of commit f82c8cf, with the pump code table above. The ff
run is of commit b4ce402, made with code 4 at every N, and its loop figures here are
``bogvco.loopgain.evaluate`` on that run's ``blocks.json`` with the table above, because the table
selects only which of the pump gains that the run measured enters the loop.

==========================================  ========================  ========================  ========================
Block figure                                tt                        ss                        ff
==========================================  ========================  ========================  ========================
vmid (V)                                    1.4977                    1.3866                    1.5529
Td, band 0 and band 7 (ps)                  73.39, 30.83              89.44, 39.54              59.29, 23.74
charge gain, codes 0, 3, 4 and 7 (µA)       23.5, 40.6, 46.4, 63.6    28.7, 50.9, 58.3, 80.3    23.2, 40.3, 46.0, 63.1
R (kΩ), C1 (pF), C2 (pF)                    3.99, 51.6, 3.23          4.46, 56.8, 3.55          3.57, 46.4, 2.91
in-lock pulse, reset delay (ps)             550, 199                  777, 282                  401, 145
hold trip after the divided edge (ns)       1.98                      2.83                      1.45
oscillator runs, measured lock points       42, 21                    42, 20                    32, 16
CPU of the oscillator's runs (min)          5.16                      15.84                     11.35
CPU of the block runs (min)                 5.98                      16.72                     12.31
CPU of the whole bench (min)                7.71                      18.43                     14.16
==========================================  ========================  ========================  ========================

=================================  =================  =================  =================
Loop figure                        tt                 ss                 ff
=================================  =================  =================  =================
Lock points (C from 0.1 to 0.9)    18                 18                 16
Bandwidth (MHz)                    2.05 to 3.67       2.06 to 3.66       2.10 to 4.05
Least phase margin (°)             57.18              56.05              55.02
=================================  =================  =================  =================

======  ====  ==  =====  =========  ==========  ========  ======
Corner  Band  N   C      vctrl (V)  Kv (GHz/V)  bw (MHz)  PM (°)
======  ====  ==  =====  =========  ==========  ========  ======
tt      1     20  0.175  1.648      2.40        3.31      57.9
tt      2     20  0.349  1.518      2.70        3.67      57.2
tt      3     20  0.552  1.379      1.94        2.74      58.5
tt      2     22  0.236  1.605      2.90        3.20      58.1
tt      3     22  0.400  1.483      2.71        3.01      58.3
tt      4     22  0.585  1.358      1.99        2.28      58.1
tt      2     24  0.124  1.695      2.58        3.00      58.4
tt      3     24  0.291  1.566      3.19        3.62      57.3
tt      4     24  0.432  1.461      2.75        3.18      58.1
tt      5     24  0.648  1.321      2.00        2.39      58.3
tt      3     26  0.194  1.644      3.21        3.02      58.3
tt      4     26  0.329  1.541      3.34        3.12      58.2
tt      5     26  0.481  1.426      2.73        2.60      58.5
tt      6     26  0.704  1.290      2.08        2.05      57.5
tt      4     28  0.240  1.612      3.62        3.54      57.5
tt      5     28  0.375  1.508      3.30        3.25      58.0
tt      6     28  0.524  1.396      2.67        2.69      58.5
tt      7     28  0.777  1.254      2.09        2.16      57.8
ss      3     20  0.240  1.538      1.96        3.66      56.0
ss      4     20  0.371  1.407      1.83        3.45      56.8
ss      5     20  0.530  1.254      1.46        2.82      58.6
ss      6     20  0.778  1.075      1.17        2.30      59.2
ss      3     22  0.112  1.670      1.77        2.73      58.8
ss      4     22  0.254  1.530      2.15        3.24      57.4
ss      5     22  0.383  1.399      1.92        2.92      58.3
ss      6     22  0.527  1.257      1.58        2.46      59.1
ss      7     22  0.755  1.086      1.30        2.06      59.1
ss      4     24  0.141  1.646      2.12        3.34      57.1
ss      5     24  0.274  1.516      2.28        3.57      56.4
ss      6     24  0.391  1.395      2.01        3.19      57.6
ss      7     24  0.530  1.254      1.67        2.70      58.8
ss      5     26  0.172  1.622      2.38        3.05      58.0
ss      6     26  0.289  1.506      2.41        3.09      57.9
ss      7     26  0.403  1.386      2.13        2.77      58.7
ss      6     28  0.196  1.605      2.60        3.49      56.6
ss      7     28  0.305  1.494      2.48        3.35      57.1
ff      0     20  0.230  1.635      3.30        4.05      56.9
ff      1     20  0.446  1.508      3.06        3.78      57.2
ff      2     20  0.820  1.343      1.77        2.33      56.1
ff      0     22  0.108  1.719      2.63        2.69      57.1
ff      1     22  0.327  1.577      3.90        3.83      57.2
ff      2     22  0.544  1.456      2.66        2.72      57.2
ff      1     24  0.228  1.641      3.89        3.98      57.0
ff      2     24  0.406  1.532      3.80        3.90      57.1
ff      3     24  0.684  1.392      2.41        2.60      56.9
ff      1     26  0.128  1.709      3.39        2.91      57.4
ff      2     26  0.312  1.590      4.49        3.75      57.3
ff      3     26  0.500  1.479      3.48        2.98      57.5
ff      4     26  0.804  1.345      2.32        2.10      55.0
ff      2     28  0.227  1.645      4.52        3.97      57.0
ff      3     28  0.393  1.542      4.37        3.85      57.2
ff      4     28  0.579  1.437      3.04        2.78      57.3
======  ====  ==  =====  =========  ==========  ========  ======

Every lock point with C from 0.1 to 0.9 meets the 1.5 to 5 MHz limits and the 50° margin at all
three corners, and lies within the design aim of 1.8 to 4.2 MHz. The least bandwidths are 2.05 MHz
at tt (band 6, N = 26), 2.06 MHz at ss (band 7, N = 22) and 2.10 MHz at ff (band 4, N = 26), each at
a lock point between C = 0.70 and 0.80, where the ring's df/dC has fallen. The greatest is 4.05 MHz
at ff (band 0, N = 20, C = 0.23). The margin stays between 55.0° and 59.2°, because the crossover
moves along the filter's flat phase peak.

The lock points just outside the band were measured and left out of the rows, since C from 0.1 to
0.9 defines a band's range: band 1 at N = 22 (C = 0.033), band 3 at N = 28 (C = 0.092) and band 4
at N = 20 (C = 0.9007) at tt, band 2 at N = 20 (C = 0.068) and band 5 at N = 28 (C = 0.060) at ss,
and none at ff. Band 4 at N = 20 at tt lies 0.0007 outside, where Kv has fallen to 1.14 GHz/V, and
the same evaluation there gives 1.71 MHz and 55.8°, inside the limits and below the aim.

The scaled curve of the earlier model put band 4 at N = 20 at tt inside at C = 0.896 with Kv of
1.36 GHz/V and 2.01 MHz, and band 7 at N = 28 at 2.54 GHz/V, against 2.09 GHz/V measured, so the
least bandwidth at tt is now 2.05 MHz at another lock point, with the measured gain and the pump
code table.

Behavioural loop
----------------

The behavioural loop is an ngspice transient of the whole PLL in which the logic is the real
SystemVerilog, compiled by Verilator and run inside ngspice through d_cosim, and every analog
block is replaced by a model set from the block figures measured at the corner. It gives the
start-up, loss-of-reference, holdover and relock rows, which need microseconds of loop time with
the logic closing its own loops. The deck is ``model/loop.sp``. The Python in ``bogvco.behaviour``
fits the models, writes the corner's parameters and each run's stimulus beside the deck, runs it
and measures the records.

Parts
~~~~~

.. list-table::
   :header-rows: 1

   * - Part
     - Model
     - Set by
   * - Oscillator
     - Verilog-A (``model/oscillator.va``, compiled by OpenVAF). The phase is the integral of
       f = (1 + δ(C)) / ((6 + 4C) Td), and each tap is 150 mV times tanh(sin 2πφ) / tanh(1)
       about vcc − 0.15 V, so the differential tap swings ±300 mV.
     - Td per band from the osc bench's fit, C(vctrl) per band from that band's converter points,
       δ(C) per band from the band's points and its lock points
   * - Band inputs
     - Each band bit is a smooth step at vddl/2, and the eight band weights are their products,
       so Td and δ switch with the logic's levels.
     - none
   * - Divider
     - Five XSPICE counters (÷20 to ÷28) on the tap clock and a multiplexer on s, with the
       measured latency from the tap edge to div (``model/divider.sp``). A rising align_d arms
       the align hold: the next terminal count stops the counters' clock (restarted only while
       the tap is low) with div held low, and the first reference edge after that stop, or 12 ns
       of the stop with none, releases it, div rising the latency after the release. align_d is tied
       low while the logic has no align output.
     - delays divider_s
   * - Detector
     - XSPICE reset-type detector (``model/detector.sp``) whose in-lock pulse is the measured one,
       and clr clears it. The hold, armed by arm, samples DN without UP at the hold's lag after
       each divided edge, rises at the measured time after that edge and is cleared only by clr.
       The long-pulse flops sample DN without UP at the DN sampler's lag after DN rises and UP
       without DN at the UP sampler's lag after UP rises, each only while its pulse is still
       high, and are held clear while UP and DN are both low. The report takes their OR as the
       cycle's later pulse ends, and clr clears it.
     - detector pulse_s, hold_lag_s, hold_rise_s, wide_dn_lag_s, wide_up_lag_s
   * - Pump
     - Current gain(code) × (UP − DN) into vctrl, tri-stated while off or hold is high after the
       cell's measured path from tri to its current.
     - pump gain_a for codes 0 to 7, delays tri_s
   * - Preset
     - While preset is high, the follower's measured current against vctrl drives vctrl.
     - preset vctrl_v and current_a
   * - Filter
     - The corner's own lpf cell (rppd and cap_cmim from the kit at the corner).
     - the corner's netlist
   * - Output gate
     - en is retimed by two flops on falling tap edges, cleared by rst_n, so the gate moves only
       while the tap is low. The gated tap drives clk_p and clk_n at 200 mV per side.
     - none
   * - Logic
     - ``bogvco_logic`` through a wrapper with one input and one output vector, outputs the kit
       flip-flop's measured clock-to-output delay after their clock.
     - rtl/, delays logic_s
   * - Reference
     - 125 MHz pulse with 100 ps edges through 50 Ω, cut and restored in its low phase.
     - none

XSPICE gates and flops switch in 5 ps, bridges in 1 ps and level bridges in 20 ps, because the
default delay of 1 ns would add to every detector and divider path. The model's own gate delays
on each timed path (15 ps to the pulse's end and to a sampler's decision, 26 ps from the tap to
div, 30 ps from a reference edge to the align release) are taken off the measured figures, and
``tests/test_behaviour.py`` runs the detector and the divider alone to hold them to their
parameters within 15 ps.

Fits
~~~~

The converter of each band is fitted as C = (1 − tanh(k0 + k1·u + … + k5·u⁵))/2 with
u = vctrl − vmid, through that band's points with C inside 0.02 to 0.98 (order three where a band
has fewer than seven such points). The fit is rejected unless C falls with vctrl over the whole
0 to 2.5 V range. A cubic inside the tanh missed the ss points by up to 0.019 in C, and its slope
set the model's gain up to 77 % off at the band ends, where the fifth order misses them by 0.0015.

The deviation δ(C) of each band is a polynomial in C − 0.5 of order six, fitted by least squares
to the relative frequency error at the band's points, and at each lock point in the band to its
frequency (N × 125 MHz) and to its measured gain, turned into df/dC through the band's converter
fit. The lock points and the band's measured points weigh four times as much as the points scaled
from band 4. The order and weight were chosen on four sets of figures (the stand-in list in
tests/cases on blocks_tt.json, and the band curves' own gains from the model bench's block runs at
tt, ss and ff), by the worst gain error at a lock point and the worst frequency error at a band
point, both in percent:

=====  ======  ===========  ===========  ===========  ===========
Order  Weight  stand-in     tt           ss           ff
=====  ======  ===========  ===========  ===========  ===========
4      2       3.6, 7.0     13.7, 2.2    8.1, 2.0     14.8, 3.7
5      5       3.0, 3.4     7.0, 3.1     23.3, 3.0    23.8, 1.5
6      2       2.9, 2.3     2.2, 1.1     7.5, 1.8     4.1, 2.0
6      4       2.0, 3.0     2.1, 1.7     4.2, 3.7     4.3, 2.6
6      30      2.3, 3.3     3.4, 4.4     3.8, 8.8     8.8, 8.9
=====  ======  ===========  ===========  ===========  ===========

Before any run the bench finds, for every lock point, the vctrl at which the model's band meets
N × 125 MHz and the model's gain there over ±15 mV, as the transistor runs take it, and stops
with an error if that gain differs from the measured one by more than 5 %. The largest
difference is printed as ``kv_error_pct``.

Time step
~~~~~~~~~

The transient runs with a fixed 25 ps step. The phase is the integral of the frequency, so the
tap's period does not depend on the step, but the divider sees each tap edge at the first time
point after it, and at the fastest band (about 5 GHz during the search) 25 ps still leaves four
points in each half cycle. The ring check (five bands and control voltages, 40 ns each, the same
step) measures the tap frequency against the model's own equations.

At tt the converter fit is within 0.009 of every point in C, and the ring check agrees with the
equations within 0.0012 % (ring run below). Runs at 12.5, 25 and 40 ps gave the same start, flag
and relock figures. The holdover error was 0.159 % at 12.5 ps, 0.161 % at 25 ps and 0.182 % at
40 ps, because the output edges are read between time points, and the whole set of runs took
3.6, 2.5 and 1.8 CPU minutes (two sets running side by side). The 25 ps step is kept because at ff the fastest band reaches
6.8 GHz during the search, where 40 ps leaves fewer than two points in a half cycle.

Runs
~~~~

Each run is a transient from reset with the real logic. The stimulus is written by the Python
before the run, so every event has a fixed time and each run allows room for its lock.

.. list-table::
   :header-rows: 1

   * - Run
     - Stimulus
     - Length
   * - ring
     - The oscillator alone at five bands and control voltages.
     - 40 ns
   * - starts
     - Filter discharged and rst_n low for 1 µs, cold start at N = 24. Then restarts at N = 20,
       22, 26 and 28, each 5.2 µs after the one before: NDIV, ICP (the code of that N) and CTRL (start,
       out_en, restart) are written by SPI at 12.5 MHz, the last sclk edge of the CTRL frame
       being the restart. NDIV and ICP are shadow registers, so their frames go out while the
       loop still acquires.
     - 27 µs
   * - outages
     - Filter at vmid, short reset, lock at N = 24, then the reference stops four times, each
       after a relock and each one delivered edge later in the watchdog's cycle of four. The
       first three outages return 2.3 µs after the stop. The fourth returns 5 µs after it. With
       the align hold, a second outage of 2.3 µs begins 0.5 µs into the relock after the first.
     - 30.9 µs (36.7 µs with the align hold)
   * - returns (align hold only)
     - Lock at N = 24, then eight times: the reference stops until 0.3 µs after its last edge,
       returns for 3, 4, 5, 6, 7, 8, 3 and 6 periods and stops again for 0.3 µs, and the loop
       relocks for 2.2 µs. The count of delivered edges at each second stop takes every value
       modulo 8 once (the watchdog's Gray count at both phases of its own clock).
     - 26 µs
   * - search_outage (align hold only)
     - Filter at vmid, short reset, cold start at N = 24, the reference stopped 34 cycles after
       reset release (inside the first search window) and back 1 µs later.
     - 6.3 µs

The fourth outage stands for an outage of 1 ms. Once lor has lasted 3 µs from the flag, the logic
holds vctrl at vmid through the preset follower until the reference returns, so every longer
outage ends in the same state, and relock starts from vmid. In the run, vctrl was within 1 mV of
vmid 3.01 µs after the flag, 1.9 µs before the reference returned.

Figures
~~~~~~~

The measurements read the records as follows.

* The cold start is the time from reset release, or from the last rising sclk edge of the CTRL
  frame, to the rise of lock. The flag must be low there or fall first.
* The flag latency is the time from the last reference edge before a stop to the rise of lor, in
  reference periods.
* The holdover error is the largest frequency error of clk_p − clk_n over groups of 16 cycles,
  from the flag to 2 µs after it, relative to N × 125 MHz. Each rising crossing is refined by a
  cubic through four time points. The output must run through the whole span.
* The relock time is the time from the first returning reference edge to the rise of lock. The
  relock after the first outage is not taken where the second outage cuts it.
* In the second outage the holdover error is also taken at clk_p and at clk_n alone, each
  through its own middle level, and the worst of the three counts.
* After a return of a few periods the flag latency runs from the last reference edge to the
  first time that lor is high, a flag still high from the first outage counting at once. The
  divided clock, and with it the watchdog, must run on after the second stop, or the bench stops.
* For the long outage the gate's lead is the time from the output gate's close to the rise of
  preset after the flag, which must be positive.
* The outage during the search counts in the flag row, and its lock time from the return is
  printed alone (``search_relock_us``).

Figures from the model (behavioural loop, runs above), with block figures from the model bench's
own schematic runs at each corner (``signoff sim signoff/bogvco.toml model --corner CORNER``), the
logic with its align output, and the oscillator checked against the band curves' gain. These runs
were made before the oscillator gain measured at the lock points reached the behavioural loop, so
the gain check and the fit of these figures used the band curves' gain:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Budget
     - Limit
   * - Cold start, worst of N = 24, 20, 22, 26, 28 (µs)
     - 3.458 (3.450, 3.202, 3.202, 3.458, 3.202)
     - 3.458 (2.938, 2.946, 2.946, 2.946, 3.458)
     - 3.810 (2.938, 3.810, 3.202, 3.202, 3.202)
     - 4.1
     - 5
   * - Loss-of-reference flag, worst of every stop (periods)
     - 8.10 (stops 8.10, 8.10, 8.10, 8.10, 8.10; search 7.64; returns at most 0.00)
     - 9.19 (stops 8.14, 8.14, 8.14, 8.14, 8.14; search 9.19; returns at most 0.00)
     - 8.09 (stops 8.09, 8.08, 8.09, 8.09, 8.09; search 6.34; returns at most 0.00)
     - 8 (14.5 at 0.55)
     - 16
   * - Holdover error, worst of every stop (%)
     - 0.266 (second outage 0.251)
     - 0.392 (second outage 0.389)
     - 0.255 (second outage 0.245)
     - 0.65
     - 1
   * - Relock, worst of the short and long outages (µs)
     - 1.744 (1.288, 1.440, 1.336, 1.744 long)
     - 1.744 (1.288, 1.440, 1.336, 1.744 long)
     - 1.744 (1.288, 1.440, 1.336, 1.744 long)
     - 1.7, 2.5 long
     - 3
   * - Gate closed before the vmid preset, long outage (ns)
     - 15.6
     - 15.6
     - 15.4
     -
     - above 0
   * - Relock after the outage in a search (µs)
     - 3.520
     - 3.008
     - 3.008
     -
     - 
   * - Model gain against the lock points' gain, worst (%)
     - 2.10
     - 4.18
     - 4.33
     -
     - 5 (bench stops)
   * - Ring check, tap against the model's equations (%)
     - 0.0014
     - 0.0017
     - 0.0012
     -
     - 
   * - CPU, block runs: pump, detector, preset, delays, filter (min)
     - 0.80, 0.80, 0.02, 0.24, 0.00
     - 0.83, 1.16, 0.02, 0.25, 0.00
     - 0.79, 0.63, 0.03, 0.29, 0.00
     -
     - 
   * - CPU, loop runs: starts, outages, returns, search (min)
     - 0.80, 0.98, 0.83, 0.20
     - 0.72, 0.91, 0.79, 0.18
     - 0.76, 0.94, 0.75, 0.18
     -
     - 
   * - CPU, oscillator runs and whole bench (min)
     - 3.02, 8.24
     - 7.71, 13.09
     - 9.46, 14.34
     -
     - 12 a corner

The block figures that set the behavioural loop at each corner, from the runs above in the model
bench at tt, ss and ff on the cells of 118ad73 (schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - in-lock pulse (ps)
     - 568
     - 803
     - 414
   * - hold lag, hold rise after the divided edge (ns)
     - 1.55, 1.97
     - 1.95, 2.57
     - 1.15, 1.51
   * - long-pulse lags, DN and UP samplers (ns)
     - 0.65, 0.65
     - 0.85, 0.85
     - 0.55, 0.55
   * - tri to pump off, divided edge to pump off (ns)
     - 0.24, 2.05
     - 0.36, 2.71
     - 2.56, 3.95
   * - divider latency at 3.0 GHz (ps)
     - 555
     - 746
     - 418
   * - kit flip-flop clock to output (ps)
     - 222
     - 313
     - 156
   * - preset follower: R at vmid (Ω), source and sink (µA)
     - 33, 1076, 85
     - 48, 684, 95
     - 23, 1599, 87

Before this model, with the detector at its hand-set figures (0.2 ns in-lock pulse, a long-pulse
check on the divided-ahead side only, at half the trip), the pump off at once, a 100 Ω preset,
0.3 ns of divider and logic delay and the logic as it stood before its align output, the same
bench at tt gave a cold start of 2.746 µs (2.738, 2.746 and 2.490 at N = 24, 20 and 28), a flag
of 13.10 periods, a holdover error of 0.161 % and a relock of 1.544 µs. With the measured
detector and delays and the old logic (model bench at tt) they were 3.258 µs, 13.12 periods,
0.243 % and 1.856 µs. The cold start rose because the cell's long-pulse samplers set at 0.15 ns
of lag at tt, so lock waits one window more for the phase to settle below it (see the note on the
long-pulse bound), and the holdover error rose because the pump now runs until the hold's rise
(2.01 ns after the divided edge) plus its own tri path (1.07 ns), where it stopped at the trip
before. The logic with its align output lowered the flag to 8.10 periods and the short relock
to 1.29 to 1.44 µs at tt, and a second outage 0.5 µs into a relock now holds its output within
0.251 %, where the logic before its align output left it 19.0 % off (``python3 -m
bogvco.behaviour`` at tt on the block figures in tests/cases, with the case forced).

.. figure:: plots/cold_start_tt.png

   Cold start at tt, N = 24, model (behavioural loop with the logic, model bench at tt of the CI
   run named in the title). The preset holds vctrl at vmid through reset, the search tries bands
   until one holds the loop, and the lock flag rises after the time that the datasheet's cold
   start row gives.

Filter bench and its planted fault
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bandwidth and margin rows take the whole model bench, too long to rerun for a planted fault,
so the loop filter has a short bench of its own, ``filter`` (``benches/filter.sp``, run by
``bogvco.filter``). One AC run drives the lpf cell alone from a source at 0.6 vdd. C1 + C2 is
read at 1 kHz and C2 at 100 MHz, and R and C1 follow from the series branch at 1 MHz once C2 is
taken off, with the series branch's rest at 100 MHz taken off C2 in turn. The zero is
1/(2 pi R C1) and the ratio C1/C2.

Three rows of the project's own judge the filter at every corner. Their bounds take the crossover
as proportional to R and the margin as atan(f/fz) - atan(f/fp) less the detector's sampling delay
(4.6 degrees at 3.2 MHz, in proportion to f), over the crossovers of 1.85 to 3.6 MHz that the loop
is expected to span.

==================  =============  ==============  ===============================================
Row                 Figure         Bound           Derivation
==================  =============  ==============  ===============================================
filter_resistance   r_kohm         2.9 to 6.2      the crossovers stay within 1.5 to 5 MHz for R
                                                   from 0.81 to 1.39 of its design value; the
                                                   bounds add the resistor's spread on this bench
                                                   at ss (+11.9 %) and ff (-10.6 %), which the
                                                   converter's own rppd cancels in the loop
filter_zero         zero_khz       390 to 1150     a 50 degree margin at every crossover with
                                                   C1/C2 at 16 needs 387 to 1153 kHz
filter_cap_ratio    cap_ratio      10.2 or more    a 50 degree margin at every crossover with the
                                                   zero at 774 kHz needs 10.13 or more
==================  =============  ==============  ===============================================

==========================  ========  ========  ========  ==================================
Figure (schematic)          tt        ss        ff        tt, R1 drawn twice as long (fault)
==========================  ========  ========  ========  ==================================
R (kohm)                    3.988     4.462     3.567     7.906
C1, C2 (pF)                 51.59     56.76     46.43     51.59
                            3.230     3.554     2.907     3.231
zero (kHz)                  773.6     628.5     961.1     390.2
pole (MHz)                  13.13     10.67     16.31     6.62
C1/C2                       15.97     15.97     15.97     15.97
largest phase lead (deg)    62.71     62.71     62.71     62.71
CPU (min)                   0.006     0.006     0.006     0.005
==========================  ========  ========  ========  ==================================

The figures come from ``signoff sim signoff/bogvco.toml filter --corner tt,ss,ff`` on commit
37f9976, and the last column from the same command in a copy of that tree with the planted fault
applied; all are from the schematic. The model bench's own filter fit at tt (3.99 kohm, 51.6 pF,
3.23 pF) agrees with the first column.

The planted fault ``filter_resistor_doubled`` (``tests/faults/filter_resistor_doubled.patch``)
draws the zero resistor 30.5 um long in place of 15.25 um, a slip of one factor of two in the
resistor's length. It takes R to 7.06, 7.91 and 8.86 kohm at ff, tt and ss, so filter_resistance
fails at all three corners, and filter_zero at ss (316 kHz) as well. Its [[fault]] entry names
filter_resistance.

One model bench run at tt with the fault applied, outside CI, shows how far it moves the model's
rows. It was run as ``signoff sim signoff/bogvco.toml model --corner tt`` in a copy of commit
37f9976 with the patch applied and the netlists and model rebuilt, on the schematic, and took
11.77 CPU-minutes. The column without the fault is ``bogvco.loopgain.evaluate`` on that run's
``blocks.json`` with the filter entry replaced by the unpatched cell's figures from the filter
bench at tt (3.988 kohm, 51.59 pF, 3.230 pF), so both columns share the run's oscillator gains
and pump gains at each of its 19 lock points; no separate unpatched model run was made.

==========================================  =====================  =====================
Figure (model, tt)                          Filter as drawn        R1 twice as long
==========================================  =====================  =====================
Filter fit R, C1, C2 (kohm, pF, pF)         3.988, 51.59, 3.230    7.906, 51.59, 3.231
Bandwidth over 19 lock points (MHz)         1.79 to 3.68           3.01 to 5.66
Lock points above 5 MHz                     0                      7
Least phase margin (deg)                    56.3                   37.4
Lock points below 50 deg                    0                      17
Cold start, worst (us)                      not rerun              3.20
Loss-of-reference flag, worst (periods)     not rerun              8.15
Holdover error, worst (%)                   not rerun              0.404
Relock, worst (us)                          not rerun              1.49
==========================================  =====================  =====================

The fault fails loop_bandwidth (5.66 MHz at band 2, N = 20) and phase_margin (37.4 degrees at the
same point). The bandwidth grows by 1.54 to 1.68 times rather than 2, because the crossover moves
up towards the pole, which falls to 6.6 MHz, and the margin falls by 2.5 to 19.8 degrees. The rows
of the behavioural loop still pass with the fault, and the holdover error of 0.404 % is about
twice the 0.213 % of the CI run of commit be90338 at tt. The unpatched behavioural loop was not rerun on this commit, so that comparison crosses
commits.

Limits of the model
~~~~~~~~~~~~~~~~~~~

The model carries no noise, no supply or temperature drift and no leakage. The band DAC and the
converter follow their inputs at once, while on transistors the converter and the DAC take tens of
nanoseconds. The preset follower is its dc curve, so its own settling inside the cell is left out,
while its current limits, which set the slew of vctrl on the filter, are in. The tri path's delay
measured for the pump turning off serves for it turning on again too. The align hold's
time-out is a fixed 12 ns, where the swallow cell counts cycles of the ÷2/3 output.

Use
~~~

``make model`` builds the oscillator with OpenVAF and the logic with ``ngspice vlnggen``. The
runs at one corner are ``python3 -m bogvco.behaviour`` under signoff (the corner from its
environment), or with ``--header`` and ``--netlist`` by hand, and ``--blocks`` names the block
figures. ``bogvco.behaviour.figures`` returns the same figures to the model bench.

Model against transistors
-------------------------

The lock bench (``python3 -m bogvco.lock``) compares the behavioural loop with the transistors on
the same phase step. Both start at the lock point that the bench's open-loop runs give (the band
and vctrl where the measured tuning meets 3.0 GHz), with the filter charged to that vctrl and the
reference 1 ns ahead of the first divided edge, and both run ten reference cycles at N = 24.

Step deck
~~~~~~~~~

The model's run is ``model/step.sp``, built from the parts of the behavioural loop: the divider
(``model/divider.sp``) with its latency, the detector (``model/detector.sp``) with its in-lock
pulse, the pump as its charge gain times UP − DN, and the corner's own lpf cell. The logic's
outputs are tied (band fixed, pump code 4, arm low), and clr is held high until 1.5 ns so that a
divided edge before the step does not set DN. The oscillator is an XSPICE d_osc at the tap rate
whose table is the band's open-loop points of the lock bench, the same table that the fitted
settling run uses, so the model's gain at the lock point is the oscillator gain measured there.
The other figures come from the model bench's own decks at the corner, run by the lock bench:

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Figure
     - Run
     - Method
   * - charge gain, in-lock pulse
     - ``benches/model/pump.sp`` at code 4, filter held at the lock vctrl, 40 ns
     - gain as in the model bench; the pulse is the longer of UP and DN in the aligned cycle at
       12 ns
   * - divider latency
     - ``benches/model/divider.sp``
     - as in the model bench

``model_error_pct`` is the largest difference, over the eleven reference edges, of the two phase
errors, each divided by its own first error, in percent of the step. Its row (model_agreement) is
a stretch row of at most 20 %. The bench writes both responses to ``step_response.csv``.

Static offset
~~~~~~~~~~~~~

A zero-volt source between the pump and vctrl gives the pump's charge in each reference cycle,
and a straight line through that charge against the cycle's phase error meets zero at the loop's
static offset. The ten cycles on transistors give it from cycles 1 to 9 (the first cycle's pulse
of about 1 ns lies off the line), and the fitted settling run gives its own from its last 20
cycles. The fitted run settles near its own offset (0.26, 23.5 and 38.4 ps at tt, ss and ff), while the
transistors settle at theirs (−26.4, −31.9 and 25.1 ps), see the note on the static offset of the
lock bench. The lock
figure (``phase_error_ps``) is therefore the largest phase error of the fitted run's last 20
cycles after its own offset is taken off and the transistors' put on. The fitted run's figure as
it stands is printed as ``fitted_error_ps``, and both offsets as ``fitted_offset_ps`` and
``static_offset_ps``.

The whole form (``python3 -m bogvco.lock --form whole``, run outside CI by ``make lock-whole
CORNER=X``, bench ``lock_whole``) runs the settling run with every block on transistors and prints
its own phase error, the offset of its last 20 cycles and the model comparison over its first ten
cycles.

Results
~~~~~~~

Lock bench on the schematic (``signoff sim signoff/bogvco.toml lock --corner CORNER``, lock
bench of commit 4bff31a), with the oscillator gain measured on transistors and the model as
above:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band, lock vctrl (V), Kv (GHz/V)
     - 4, 1.4631, 2.790
     - 5, 1.5178, 2.301
     - 3, 1.3967, 2.669
   * - Model error over ten cycles (% of the step)
     - 11.0
     - 19.4
     - 5.95
   * - Static offset, transistors (ps)
     - −26.4
     - −31.9
     - 25.1
   * - Static offset, fitted run (ps)
     - 0.26
     - 23.5
     - 38.4
   * - Settled error, fitted run alone (ps)
     - 25.6
     - 11.4
     - 38.6
   * - Settled error with the transistors' offset (ps)
     - 52.3
     - 58.4
     - 25.3
   * - CPU: band selection, start, ten cycles, settling run, model, whole bench (min)
     - 3.34, 0.37, 6.60, 2.67, 0.62, 13.60
     - 7.58, 0.74, 6.65, 2.50, 0.66, 18.13
     - 6.39, 0.36, 8.52, 2.92, 0.86, 19.06

Every figure in the table met its row at all three corners, and the count error was 0. The model
runs slower than the transistors at tt and ss and faster at ff, where it lies within 6 % of the
step. At tt the difference is largest at the eleventh edge (model 31.8 ps, transistors −72.6 ps,
3.4 % and −7.6 % of the step). The transistors' pump gives 50.6 µA of charge per unit of phase
error over cycles 1 to 9, where the pump deck gives 46.1 µA at the same vctrl. A run of the fitted
form over the same ten cycles (outside the bench, with the same start and the pump's sense source,
see the note on the static offset) gave 44.6 µA, and its error at the tenth edge, 57.7 ps, lay
nearer the model's 84.8 ps (the step deck on the same figures) than the transistors' −16.3 ps.
Most of the difference therefore comes with the oscillator and divider on transistors. It was not
traced further.

At ss the transistors lose their first cycle. The start state is taken with off high, and after
the release the pump's current stays below 0.4 µA until 2 ns, although the first reference edge
comes at 1.03 ns (the tri path at ss is 1.94 ns in the model bench), so the first UP pulse
delivers nothing and the first DN pulse does. The first cycle's charge is −20.5 fC where a
1 ns step gives about +55 fC, vctrl falls by 3.8 mV, and the phase error grows to 969 ps before
the loop turns it. The model's pump acts from the first edge, so the largest difference (19.4 % of
the step) lies at the fifth edge. The cause lies in the bench's start, not in the loop, and the
settled figures and the count do not depend on it (see the note on the first cycle at ss).

Whole runs
~~~~~~~~~~

The whole form was run once a corner outside CI, on the schematic with the lock bench of commit
4bff31a: at tt for 0.6 µs (``make lock-whole CORNER=tt``, bench ``lock_whole``), and at ss and ff
for 0.3 µs (``make lock-whole WHOLE=lock_whole_short CORNER=X``), because a 0.6 µs run there did not
fit the time at hand. The comparison takes the two-run form's settling run over the same cycles,
with its own offset replaced by that of the ten cycles on transistors.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Length of the whole run (µs)
     - 0.6
     - 0.3
     - 0.3
   * - Whole run, largest error over its last 20 cycles (ps)
     - 45.4
     - 209.6
     - 150.9
   * - Whole run, static offset of its last 20 cycles (ps)
     - −20.3
     - −2.4
     - 31.9
   * - Two-run form over the same cycles, with the offset replaced and as it stands (ps)
     - 52.3, 25.6
     - 172.6, 117.1
     - 150.4, 137.2
   * - Largest difference of the two forms over those cycles, with the offset replaced and as
       it stands (ps)
     - 6.9, 24.8
     - 37.0, 92.5
     - 6.0, 16.7
   * - CPU of the whole run's settling run and of the whole bench (min)
     - 44.76, 49.10
     - 29.29, 39.91
     - 35.17, 43.91

With the transistors' offset in place, the two forms lie within 6.9 ps of each other over the
last 20 cycles at tt and 6.0 ps at ff, against 24.8 and 16.7 ps with the fitted run's own offset.
At ss the whole run of 0.3 µs ends in the undershoot, where the transistors fall to −210 ps and
the fitted run to about −170 ps, so the forms lie up to 37.0 ps apart there and 7.9 ps apart at the
last cycle. The whole runs' own offsets differ from the ten cycles' by 6 ps at tt and ff and by
29 ps at ss. The ten cycles read the pump's line at positive errors (UP longer than DN) and the
whole runs at negative ones, so where the two currents differ the two lines meet zero at different
errors. The whole run at ss was not run to 0.6 µs, so the settled agreement there is not shown.
