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
   * - detector pulse, reset, trip
     - ``benches/model/detector.sp``
     - pfd cell loaded by the level shifter. With aligned edges the in-lock pulse is the longer of
       UP and DN, and the reset delay runs from the later of them rising to the reset node
       falling. The hold trip time runs from the divided edge whose reference edge is missing
       (arm high) to hold rising. The pfd instance connects each port to the net of its name, so
       the long-pulse output ``wide`` lands on net wide, but its bound is not measured here

``blocks.json`` records which points were measured. Each band's entry lists the indices of its
measured points (``measured``), and the pump's entry lists its measured codes.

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
     - Td per band from the osc bench's fit, C(vctrl) from the converter points, δ(C) per band
       from the measured band points
   * - Band inputs
     - Each band bit is a smooth step at vddl/2, and the eight band weights are their products,
       so Td and δ switch with the logic's levels.
     - none
   * - Divider
     - Five XSPICE counters (÷20 to ÷28) on the tap clock and a multiplexer on s, 0.3 ns from the
       tap edge to div.
     - none
   * - Detector
     - XSPICE reset-type detector. UP and DN reset reset_s after both are high, and clr clears
       them. The hold flop, armed by arm, sets when DN is still high trip_s after a divided edge
       and only clr clears it. The wide flop samples UP or DN trip_s/2 after each divided edge.
     - detector reset_s and trip_s
   * - Pump
     - Current gain(code) × (UP − DN) into vctrl, tri-stated while off or hold is high.
     - pump gain_a for codes 0 to 7
   * - Preset
     - While preset is high, vctrl is drawn to vmid through 100 Ω, the output resistance assumed
       for the closed-loop follower.
     - vmid_v
   * - Filter
     - The corner's own lpf cell (rppd and cap_cmim from the kit at the corner).
     - the corner's netlist
   * - Output gate
     - en is retimed by two flops on falling tap edges, cleared by rst_n, so the gate moves only
       while the tap is low. The gated tap drives clk_p and clk_n at 200 mV per side.
     - none
   * - Logic
     - ``bogvco_logic`` through a wrapper with one input and one output vector, outputs 0.3 ns
       after their clock.
     - rtl/
   * - Reference
     - 125 MHz pulse with 100 ps edges through 50 Ω, cut and restored in its low phase.
     - none

XSPICE gates and flops switch in 5 ps, bridges in 1 ps and level bridges in 20 ps, because the
default delay of 1 ns would add to every detector and divider path.

Fits
~~~~

The converter is fitted as C = (1 − tanh(k0 + k1·u + k2·u² + k3·u³))/2 with u = vctrl − vmid,
through the points of every band, because the converter does not depend on the band. The fit is
rejected unless C falls with vctrl over the whole 0 to 2.5 V range. The deviation δ(C) of each
band is a polynomial in C − 0.5 of order four at most, through that band's points, so the model
passes through every measured frequency and follows the law between and beyond them.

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
     - Filter discharged and rst_n low for 1 µs. After the lock at N = 24, NDIV (S = 0), ICP
       (code 4) and CTRL (start, out_en, restart) are written by SPI at 12.5 MHz, and after the
       lock at N = 20 the same frames with S = 4.
     - 24.8 µs
   * - outages
     - Filter at vmid, short reset, lock at N = 24, then the reference stops four times, each
       after a relock and each one delivered edge later in the watchdog's cycle of four. The
       first three outages return 2.3 µs after the stop. The fourth returns 5 µs after it.
     - 30.9 µs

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
* The relock time is the time from the first returning reference edge to the rise of lock.

Figures at tt from the model (behavioural loop, runs above, block figures of the first loop's
osc and lock benches at tt, schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Budget
     - Limit
   * - Cold start, worst of N = 24, 20 and 28 (µs)
     - 2.746 (2.738, 2.746, 2.490)
     - 4.0
     - 5
   * - Loss-of-reference flag, worst of four stops (periods)
     - 13.10 (12.09, 13.10, 12.09, 13.10)
     - 13
     - 16
   * - Holdover error, worst of four stops (%)
     - 0.161
     - 0.65
     - 1
   * - Relock, worst of three short and one long outage (µs)
     - 1.544 (1.344, 1.240, 1.392, 1.544 long)
     - 1.7, 2.5 long
     - 3
   * - Ring check, tap against the model's equations (%)
     - 0.0012
     -
     -
   * - CPU time, ring, starts and outages (min)
     - 0.001, 0.86, 0.95 (2.0 with the fits and measurements)
     -
     - 6 in all

The flag comes 0.1 period after the thirteenth period in two of the four stops. The logic
raises lor on a divided-clock edge, and in the run that edge lies 0.48 ns after the thirteenth
reference period, because the missing edge's DN pulse has slowed the ring, and lor follows it by
the logic's assumed 0.3 ns output delay. The stop figure stays within its limit.

The holdover error is the step that the missing edge puts on vctrl. The DN pulse runs for the trip
time before the hold tri-states the pump, and vctrl then stays 1.6 to 1.8 mV low. The filter and the
pump are ideal while tri-stated, so leakage (0.32 % over 2 µs for 100 nA in bogvco architecture,
Budgets) is not in this figure.

.. figure:: plots/cold_start_tt.png

   Cold start at tt, N = 24, model (behavioural loop, starts run). The preset holds vctrl at vmid
   through reset, the search tries bands 4, 2 and 3 and keeps 4, and lock rises 2.74 µs after
   reset release.

Limits of the model
~~~~~~~~~~~~~~~~~~~

The model carries no noise, no supply or temperature drift and no leakage. The band DAC and the
converter follow their inputs at once, while on transistors the converter and the DAC take tens of
nanoseconds. The preset follower is a 100 Ω resistance to vmid, so it does not slew (the pump's
block bench, blk_pfdcp on the schematic, gives 543 ns at tt from 0 V to within 5 mV of vmid). The
divider has a fixed 0.3 ns latency and the logic a fixed 0.3 ns output delay. None of these three
is measured yet.

Use
~~~

``make model`` builds the oscillator with OpenVAF and the logic with ``ngspice vlnggen``. The
runs at one corner are ``python3 -m bogvco.behaviour`` under signoff (the corner from its
environment), or with ``--header`` and ``--netlist`` by hand, and ``--blocks`` names the block
figures. ``bogvco.behaviour.figures`` returns the same figures to the model bench.
