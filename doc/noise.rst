Noise budget
============

The noise budget estimates bogvco's random jitter from 10 kHz to 20 MHz and its reference spur
at one corner. It runs inside the model bench (``python3 -m bogvco.lock --bench model``) after
the block runs and the behavioural loop, from the same corner's header and netlist, and takes
the jitter points, lock points, pump gains, filter and in-lock pulse that the bench has just
measured. ngspice's devices are silent in a transient, so every jitter figure is an estimate from
.noise and the impulse sensitivity function. The decks under ``benches/noise`` instantiate the
cells by name from the netlist that signoff writes for the corner, so ecl_inv and combiner come
from their extracted layouts with each MOS device's fingers joined (``make merged``), and every
other cell (band DAC, converter, bias, pump, level shifter, detector, filter and dividers) from
its schematic with estimated wire loads.

Jitter points and loop
----------------------

A locked loop drifts to any C of its band with temperature and supply, so the budget is taken at
C of exactly 0.1, 0.5 and 0.9, not at the lock points. The model bench's block runs place every
band's curve of frequency against C (:doc:`model`). For each target C, each band's curve gives
its ring frequency at that C, and the settable N nearest it (even, 20 to 28), and the band whose
frequency lies nearest its N × 125 MHz is taken, the lower band on a tie. A curve's measured ends
can stop a few hundredths short of 0.1 or 0.9, so its end segments are extended by at most 0.03
in C for this choice. vctrl for exactly that
C comes from the band's converter curve, and two runs of the ring on transistors at vctrl ∓ 15 mV
(the short runs of the lock points) give the point's C, its frequency f_ring and the oscillator
gain Kv, as the means and the slope of the two. When C lies more than 0.02 from the target, vctrl
moves by the pair's own dC/dvctrl and the pair runs again, at most twice, and the bench stops if C
still misses. The model bench prints each point's band, N, C and its offset (f_ring − N × 125 MHz)
/ (N × 125 MHz) as ``jitter_c01_band``, ``jitter_c01_n``, ``jitter_c01_c`` and
``jitter_c01_offset_pct`` (and ``c05``, ``c09``), and the block runs keep vctrl, f_ring and Kv in
``blocks.json``.

The ring at C runs at f_ring, not at N × 125 MHz. The loop is taken at that N with its pump code,
through Kv/N, which does not depend on N: Kv and the tail line's df/dvtail are scaled by
N × 125 MHz / f_ring, so that the loop gain is the ring's own Kv/N' with N' = f_ring / 125 MHz,
and the open-loop phase noise of the ring and the combiner node, measured at f_ring, is scaled
to the output frequency N × 125 MHz by (N × 125 MHz / f_ring)². An offset beyond 10 % stops the
bench. The loop at the point is otherwise the one of the loop model: the charge gain of the pump
code that the bring-up code writes for that N, the fitted R, C1 and C2, and the detector's
sampling delay. Each source reaches the output phase through its own transfer, with L the open
loop and Z the filter's impedance:

==============================  ====================================  ==========================
Source enters as                Transfer to the output phase          Sources
==============================  ====================================  ==========================
phase of the free ring          1 / (1 + L)                           ring, combiner node
voltage at vctrl                Kv / (s (1 + L))                      converter, combiner split,
                                                                      vmid, filter
voltage on the tail line        2π (df/dvtail) / (s (1 + L))          dac, bias through ib_dac
current into the filter node    Z Kv / (s (1 + L))                    pump
phase at the detector's input   N L / (1 + L)                         reference, detector,
                                                                      divider
==============================  ====================================  ==========================

Each output PSD is integrated over 10 kHz to 20 MHz on 400 points spaced in log, and the jitter
is its rms phase over 2π f, with f = N × 125 MHz. The total is the sum of the sources' PSDs,
which are independent.

Ring sensitivity
----------------

``benches/noise/ring.sp`` holds the cells of the ``vco`` subcircuit (band DAC, converter,
combiner, five inverters and the tap buffer, with its wire loads) and the bias cell, with vctrl
at the jitter point, so that current sources can reach the ring's inner nodes. The tap carries
35 fF per side for its wire and the inputs of the divide-by-2 and the output buffer, an estimate.
After eight periods of free running, triangular kicks of 0.25 fC and 4 ps go into inverter 1's
output and the combiner's output in turn, four periods apart, each node's kicks stepping through
its cycle in ten equal parts. The kicks are spaced by the period of f_ring, and the run uses a
fixed step of 1/160 of that period and reltol 1e-5.

The tap's rising crossings from 1.5 periods after one kick to the next kick, and from 1.5
periods after it to the kick after that, are fitted by one line with a step at the kick. The
step Δt gives the sensitivity h = −2π Δt / (T q) in rad/C at the kick's phase after the kicked
node's own rising crossing. A fit that leaves any crossing by more than 0.2 ps stops the bench.

Inverter 1's output stands for all five inverter outputs. By the ring's symmetry each inverter's
sensitivity and bias follow inverter 1's shifted by its own phase, so its noise adds the same
phase noise, and the ring counts five times inverter 1. This holds only as far as the five
stages are equal, and inverters 2 and 4 drive the combiner as well as the next inverter. The
combiner's output has its own kicks.

The same run steps the tail line by 5 mV at the gates, through a source between the DAC's filter
and the tail devices, six periods after the last kick. The frequencies over six periods before
the step and after two periods of settling give the ring's df/dvtail, from two windows of one
transient rather than two transients, since an operating point of the ring costs more than its
periods.

Device noise
------------

The stages' noise comes from ``.noise`` at 12 bias points across one free-running cycle, with
ngspice's default solver (KLU breaks .noise). The inputs of each stage are held at their values
in the ring run, the tail line and band switches at their levels, and the outputs see a
differential short (1 F through a 0 V source, read as 1 V/A by a current-controlled source), so
the analysis gives each device's short-circuit noise current. The decks hold 1 Tohm from every
node to ground, without which the combiner's operating points did not converge at ss. The PSD of
dφ/dt from one device is

.. math::

   S_{\dot\phi}(f) = \overline{h^2 S_w} + \left(\overline{h\,\sigma \sqrt{S(f) - S_w}}\right)^2

with the means over the bias points, S_w the device's PSD at the first harmonic of the ring
(the second for the tail devices) and σ the sign with which its current reaches the outputs.
The white part folds down from every harmonic, and the slow part sees only the mean of the
signed sensitivity. σ is +1 except for the stage's tail device, whose current reaches the
outputs with the sign of the stage's steering (the collector currents' difference over their
sum at the bias point). The phase PSD of the free ring is S_φ̇ / (2πf)².

=================  ==========================================  ===============================
Deck               Circuit                                     Sources
=================  ==========================================  ===============================
``inverter.sp``    one ecl_inv at 12 bias points               ring (five times)
``combiner.sp``    combiner with the converter at the jitter   combiner node: quad, loads,
                   point and the bias cell, 12 bias points     switches and tail
``combiner.sp``    the same, quad held so that its outputs     combiner split (lower pair,
(static point)     carry Ix and Iy, noise referred to vctrl    diodes, R9), converter, vmid
``dac.sp``         bias cell and band DAC with seven tail      dac, bias through ib_dac
                   devices, noise on vtail
``pump.sp``        bias cell, level shifter and pump, output   pump
                   held at the jitter point, on and off
``filter.sp``      lpf cell at the jitter point, pump open     filter
``ripple.sp``      detector, level shifter and pump in lock    reference spur
=================  ==========================================  ===============================

The split is taken with the quad held (x high, y low), where the outputs carry the two halves of
the combiner's tail, so that every device that sets C (the converter, the bias cell through vmid
and the converter's tail, the lower pair and the translinear diodes) shows as noise of Ix − Iy.
Referred to vctrl by the run's own gain, it enters the loop through the measured Kv, as a change
of C does. The combiner's tail moves both halves together and is counted with the combiner node.
The vmid source is the bias cell through vmid and the converter's tail, and through ``ib_dac``
to the tail line.

The pump's PSD is that of its sources on for the in-lock pulse's share of the reference period
(the detector's pulse measured by the model bench) and off for the rest. The filter's PSD is its
own noise at vctrl with the pump open.

Edges
-----

The reference path, the detector and the dividers add timing noise to the edges that reach the
pump's switches. Each node that an edge passes is held, with every other node of its path and the
cells' states, at its voltage in a transient at the moment that the node crosses the middle of its
swing, and ``.noise`` gives the current noise into the node at that bias point. The node's own
source is the noise run's input, so the run's gain is the node's admittance, from which the
conductance G (at 1 kHz) and the capacitance C (from the rest of the magnitude at 100 GHz) are
taken. The edge's timing error is the voltage that this noise leaves on the node at the threshold,
divided by the edge's slope there (the threshold divided by the slew, with the node's noise
integrated over its own edge):

.. math::

   \sigma_t^2 = \frac{S_w T}{2 C^2 s^2} \, \frac{1 - e^{-2GT/C}}{2GT/C},
   \qquad S_t(f) = S_x(f) \left(\frac{T}{C s} \, \frac{1 - e^{-GT/C}}{GT/C}\right)^2

with s the slope at the crossing, T the time that the slope takes for half the swing, S_w the
noise current's PSD at 1 GHz and S_x its excess over that floor. A node with little conductance
integrates its noise over T, and a resistive node (the 50 Ω source) holds kT/C. The conductance
is a magnitude, so a node that regenerates would be read as one that restores. Of a
differential pair, the pair's current difference is read and the p side's admittance taken.

=====================  ==============================================  ====================
Deck                   Edge and nodes                                  Source
=====================  ==============================================  ====================
``ripple.sp``          the second in-lock run (see Reference spur),    (transient)
                       which also records every node below
``detector.sp``        the reference edge: the 50 Ω source's node and  reference
                       the detector flop's clock inverter
``detector.sp``        the rest of that flop, the up buffer, the       detector
                       level shifter to ``up_h`` and ``up_hb``; the
                       divided edge from the other flop's clock to
                       ``dn_h`` and ``dn_hb``
``divider_edge.sp``    the divider chain from a tap replica at the     (transient)
                       lock point's frequency, loaded by a detector
                       flop, for 10.5 ns (a divided period after its
                       start); its last rising divided edge is taken
``divider.sp``         that edge back from ``div``: the output flop,   divider
                       the CML-to-CMOS converter, the ÷2/3's clock
                       followers and output latch, the ÷2's
=====================  ==============================================  ====================

Each reference period carries one edge of each path, and the pump sees only those, so the edges'
noise is sampled at the reference. The white part's whole variance, summed over the nodes,
folds into the band from 0 to half the reference (a one-sided PSD of 2σ²/f_ref), which
counts every alias of the devices' broadband noise once. The slow part is not folded. The
divider's earlier edges within a period carry their own noise, but each stage retimes on the
one edge that makes the divided edge, so only that edge's path counts. The reset edges of UP and
DN come from one reset and end both pulses together, so they are left out. The timing PSD times
(2π f_ref)² is a phase noise at the detector's input, which reaches the output as N L / (1 + L)
(in band, multiplied by N).

The edges are taken once a corner, at the lock point nearest C = 0.5 (its N for the divider and
its pump code for the detector), and referred through each jitter point's own loop. The divider's held
operating points start from the divider run's own operating point (see the note Divider's held
operating points). The divider run's bias comes from the bias cell, and the reference edge's
stimulus is the ripple run's pulse source through 50 Ω with 100 ps edges.

Reference spur
--------------

``ripple.sp`` runs the detector, level shifter and pump at the code of the C = 0.5 point, the
reference and divided clock through 50 Ω and the pump into a source at that point's vctrl. A
first run with the clocks aligned gives the charge of one cycle, and the static offset is the
lead that cancels that charge at the pump's charge gain. A second run at that offset gives the pump current's component at
the reference, I1, over one reference period. At every lock point the spur is the frequency
modulation's sideband 20 log10(β/2), with β = (Kv/2π) I1 abs(Z(f_ref)) / f_ref, I1 scaled by the
ratio of that point's pump gain, and the bench prints the worst.

Results
-------

Figures are estimates from .noise and the impulse sensitivity function, from the model bench's
own block runs at each corner with the budget as committed (ten kicks a node, 160 steps a cycle,
12 bias points, the edges of this document's Edges section), with ecl_inv and combiner extracted
and every other cell schematic. They come from ``signoff sim signoff/bogvco.toml model --corner
tt`` (and ``ss``, ``ff``) on commit 583665b, one corner at a time outside CI. Kv and df/dvtail are
the ring's own at f_ring, before the scaling to N × 125 MHz. The combiner's figure in the printed
``jitter_combiner`` lines is its node and its split together, and the reference path, the
detector and the dividers print as ``jitter_reference``, ``jitter_detector`` and
``jitter_divider``.

.. list-table:: tt, model bench, ring cells extracted
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - C = 0.1
     - C = 0.5
     - C = 0.9
   * - jitter point: band, N, C
     - 2, 24, 0.100
     - 3, 20, 0.500
     - 6, 24, 0.899
   * - offset from N × 125 MHz (%)
     - -1.18
     - +0.53
     - +0.58
   * - Kv at f_ring (GHz/V)
     - 1.97
     - 2.48
     - 1.35
   * - df/dvtail at f_ring (GHz/V)
     - 2.64
     - 2.04
     - 2.64
   * - ring, five inverters (ps)
     - 2.78
     - 1.91
     - 2.12
   * - combiner node (ps)
     - 1.85
     - 1.14
     - 1.05
   * - combiner split (ps)
     - 1.12
     - 1.63
     - 0.64
   * - converter (ps)
     - 1.13
     - 1.43
     - 1.23
   * - bias through vmid and the converter tail (ps)
     - 0.38
     - 0.46
     - 0.52
   * - bias through ib_dac (ps)
     - 0.17
     - 0.11
     - 0.29
   * - band DAC tail line (ps)
     - 0.21
     - 0.13
     - 0.31
   * - pump (ps)
     - 0.55
     - 0.64
     - 0.49
   * - filter (ps)
     - 0.72
     - 0.89
     - 0.58
   * - reference path (ps)
     - 0.03
     - 0.03
     - 0.03
   * - detector (ps)
     - 0.19
     - 0.21
     - 0.18
   * - dividers (ps)
     - 0.17
     - 0.19
     - 0.16
   * - converter, split and vmid together (ps)
     - 1.64
     - 2.22
     - 1.48
   * - total (ps)
     - 3.85
     - 3.34
     - 2.93

.. list-table:: ss, model bench, ring cells extracted
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - C = 0.1
     - C = 0.5
     - C = 0.9
   * - jitter point: band, N, C
     - 4, 24, 0.100
     - 5, 20, 0.500
     - 7, 20, 0.899
   * - offset from N × 125 MHz (%)
     - +0.50
     - -0.02
     - +4.10
   * - Kv at f_ring (GHz/V)
     - 1.55
     - 1.74
     - 0.89
   * - df/dvtail at f_ring (GHz/V)
     - 1.80
     - 1.42
     - 1.61
   * - ring, five inverters (ps)
     - 2.59
     - 1.84
     - 2.00
   * - combiner node (ps)
     - 1.64
     - 1.13
     - 0.98
   * - combiner split (ps)
     - 1.04
     - 1.51
     - 0.67
   * - converter (ps)
     - 1.15
     - 1.35
     - 1.25
   * - bias through vmid and the converter tail (ps)
     - 0.42
     - 0.46
     - 0.53
   * - bias through ib_dac (ps)
     - 0.18
     - 0.13
     - 0.32
   * - band DAC tail line (ps)
     - 0.18
     - 0.13
     - 0.29
   * - pump (ps)
     - 1.02
     - 0.70
     - 0.53
   * - filter (ps)
     - 0.70
     - 0.82
     - 0.56
   * - reference path (ps)
     - 0.04
     - 0.04
     - 0.03
   * - detector (ps)
     - 0.35
     - 0.38
     - 0.31
   * - dividers (ps)
     - 0.24
     - 0.27
     - 0.22
   * - converter, split and vmid together (ps)
     - 1.61
     - 2.08
     - 1.52
   * - total (ps)
     - 3.71
     - 3.22
     - 2.87

.. list-table:: ff, model bench, ring cells extracted
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - C = 0.1
     - C = 0.5
     - C = 0.9
   * - jitter point: band, N, C
     - 1, 26, 0.101
     - 2, 22, 0.500
     - 3, 22, 0.900
   * - offset from N × 125 MHz (%)
     - -1.13
     - +0.08
     - +0.38
   * - Kv at f_ring (GHz/V)
     - 2.56
     - 3.35
     - 1.53
   * - df/dvtail at f_ring (GHz/V)
     - 2.91
     - 2.27
     - 2.71
   * - ring, five inverters (ps)
     - 2.75
     - 2.01
     - 2.43
   * - combiner node (ps)
     - 1.89
     - 1.22
     - 1.06
   * - combiner split (ps)
     - 1.22
     - 1.72
     - 0.64
   * - converter (ps)
     - 1.14
     - 1.46
     - 1.21
   * - bias through vmid and the converter tail (ps)
     - 0.38
     - 0.46
     - 0.57
   * - bias through ib_dac (ps)
     - 0.15
     - 0.09
     - 0.26
   * - band DAC tail line (ps)
     - 0.21
     - 0.12
     - 0.32
   * - pump (ps)
     - 0.49
     - 0.57
     - 0.44
   * - filter (ps)
     - 0.74
     - 0.92
     - 0.61
   * - reference path (ps)
     - 0.03
     - 0.03
     - 0.02
   * - detector (ps)
     - 0.12
     - 0.13
     - 0.11
   * - dividers (ps)
     - 0.14
     - 0.16
     - 0.13
   * - converter, split and vmid together (ps)
     - 1.71
     - 2.30
     - 1.49
   * - total (ps)
     - 3.87
     - 3.48
     - 3.17

The limit is 6 ps at every C and corner, and the stretch goal 4 ps. The worst figure is
3.87 ps at ff and C = 0.1, where the ring leads. The converter, the combiner's split and the
bias cell through vmid together give 1.48 to 2.30 ps against the plan's 2.0 ps, missed at C = 0.5
at every corner (see the note Converter and combiner diodes above their noise share), and the
ring gives 1.84 to 2.78 ps against 1.5 ps. The band DAC's tail line stays at 0.12 to 0.32 ps,
inside its 0.5 ps, the pump at 0.44 to 1.02 ps and the filter at 0.56 to 0.92 ps, and the
reference path, the detector and the dividers at 0.02 to 0.04, 0.11 to 0.38 and 0.13 to 0.27 ps,
together inside their 1.0 ps.

The edges' white timing on one edge, summed over each source's nodes, at the lock point nearest
C = 0.5:

======  ========  ====  ====================  ====================  ====================
Corner  N         Code  Reference path (ps)   Detector (ps)         Dividers (ps)
======  ========  ====  ====================  ====================  ====================
tt      20        4     0.097                 0.492                 0.461
ss      20        4     0.126                 0.944                 0.666
ff      22        3     0.083                 0.290                 0.393
======  ========  ====  ====================  ====================  ====================

Reference spur:

======  ==================  ==========================  =========================
Corner  Worst spur (dBc)    I1 at the C = 0.5 code      Static offset of the run
======  ==================  ==========================  =========================
tt      -58.73              194 nA, code 4              5.81 ps
ss      -57.62              355 nA, code 4              24.90 ps
ff      -59.57              105 nA, code 3              17.39 ps
======  ==================  ==========================  =========================

The offset is the reference's lead at which a cycle's charge is zero in ``ripple.sp``, the
detector, level shifter and pump alone with the filter node held, so it is the pump's own share
of the static phase error and not the loop's.

CPU
---

The budget's CPU time (``cpu_noise_min``), against its 5 CPU-minutes a corner, from the same
runs:

======  =====  ========  ========  ======  ===============  ======
Corner  Ring   Combiner  Ripple    Edges   Other noise      Total
                                           decks
======  =====  ========  ========  ======  ===============  ======
tt      1.99   0.38      0.27      1.31    0.07             4.12
ss      2.26   0.55      0.26      3.22    0.11             6.50
ff      2.31   0.39      0.23      1.47    0.13             4.62
======  =====  ========  ========  ======  ===============  ======

The total includes the Python's own time. The edges take the detector's edge deck, the divider
run and the divider's edge deck. At ss every held operating point of the divider's edge deck
failed dynamic gmin stepping before true gmin stepping converged, and that deck alone took
1.94 CPU-minutes (see the note Divider's held operating points), so the budget is over its
5 CPU-minutes at ss. The whole model bench took 13.34, 18.29 and 17.35 CPU-minutes at tt, ss and
ff in these runs, ss and ff side by side on two cores.

Accuracy of the settings
------------------------

Both checks below were run on the cells before the converter's current was raised (the first
cut's converter, edges not yet in the budget). The kick's linearity was checked once at tt by
doubling it to 0.5 fC (``python3 -m bogvco.noise
--blocks blocks.json --kick-scale 2`` on the tt block figures, twelve kicks a node and 16 bias
points, outside CI). The rms sensitivity of the inverter and combiner nodes moved by 0.4 to 1.4 %
at the three lock points, and the jitter of each source by at most 1.1 % (the ring at C = 0.5),
the totals by at most 0.2 %. The mean of the sensitivity, which carries the slow noise, moved far
more (from 1.07e11 to 1.16e11 rad/C and from -2.75e11 to -5.35e11 rad/C at C = 0.5 and 0.9 for
inverter 1, against an rms near 1e13), but the slow part of the ring's noise is small against its
white part, so it moved the jitter little.

The cost of the committed step and kick count was taken by one longer run at tt outside CI, with
320 steps a cycle and twenty kicks a node (``python3 -m bogvco.noise --blocks blocks.json --steps
320 --kicks 20`` on the tt block figures, 9.42 CPU-minutes against 4.23):

==============================  ==================  ==================  ==================
Figure at tt (ps)               C = 0.1             C = 0.5             C = 0.9
==============================  ==================  ==================  ==================
ring, committed / longer run    2.76 / 2.86         1.95 / 1.98         2.31 / 2.57
combiner node                   1.74 / 1.81         1.16 / 1.18         1.15 / 1.12
total                           4.88 / 4.96         4.32 / 4.34         3.97 / 4.12
==============================  ==================  ==================  ==================

The committed setting reads the ring 1.5 to 10 % low and the total 0.5 to 3.6 % low at tt. The
other sources do not use the kicks and agree to the digits shown, and df/dvtail agrees within
0.3 %. The worst total of the present cells would stand up to 3.6 % higher with the same error,
inside the 6 ps limit.

.. figure:: plots/phase_noise_ss.png

   Phase noise L(f) by source at ss, band 3, N = 22, C = 0.114, the C of the worst figure at ss
   (model bench at ss of 30e9e16, schematic), an estimate from .noise and the impulse sensitivity
   function. Made by ``bogvco.plots`` (``python3 -m bogvco.plots --corner ss --plots phase_noise
   --noise`` on that run's folder) from the bench's ``noise.json``.
