Logic flow
==========

The logic in ``rtl/`` (top module ``bogvco_logic``) is placed and routed by the stock OpenROAD
flow at ``$FLOW_HOME`` on its ihp-sg13g2 platform. ``flow/run.sh`` empties ``build/flow`` and runs
the flow's ``finish`` and ``drc`` targets there with ``flow/config.mk``, from synthesis through
floorplan, placement, clock tree, global and detailed routing to the final report, the GDS and the
flow's KLayout DRC. Nothing is written inside the flow. The bench ``flow`` (``python3 -m
bogvco.flow``) runs the script itself on every call, so CI builds the layout from source and the
bench's CPU time includes the whole flow. It then reads the flow's reports and prints its figures.
The flow's ``make lvs`` fails as installed, so no LVS is run on the routed logic.

Settings
--------

=========================  ==================================================================
Setting                    Value
=========================  ==================================================================
synthesis                  the flow's own Yosys script, ``SYNTH_HDL_FRONTEND = slang``
corners                    ``CORNERS = slow fast``: the kit's ``sg13g2_stdcell_slow_1p08V_125C``
                           and ``sg13g2_stdcell_fast_1p32V_m40C`` Liberty, repaired together
floorplan                  ``CORE_UTILIZATION = 45``, ``PLACE_DENSITY = 0.65``
repair margins             ``SETUP_SLACK_MARGIN = 0.1``, ``HOLD_SLACK_MARGIN = 0.1`` (ns)
clock tree                 ``CTS_CLUSTER_SIZE = 8``, ``CTS_BUF_DISTANCE = 100``
timing repair after tree   ``SKIP_CTS_REPAIR_TIMING = 1``, ``flow/post_cts.tcl``
tracks                     0.48 um in x and 0.42 um in y on Metal1 to Metal5 (``flow/tracks.tcl``)
global routing             layer adjustment 0.3 on Metal2 to Metal5 (``flow/fastroute.tcl``)
fill cells                 ``sg13g2_fill_1`` and ``sg13g2_fill_2``, no decap cells
threads                    ``NUM_CORES = 2``
=========================  ==================================================================

The kit's Liberty fanout limit of 8 binds the clock tree too, so its leaves are clustered by 8
at most. The platform's own tracks miss the cells' grid, and its own Liberty copies are an older
revision than the kit's, so both are replaced. The flow drops ``SDC_FILE`` after synthesis, so
``flow/post_cts.tcl`` reads the constraints under the name ``BOGVCO_SDC``, propagates the clocks
on the built tree, repairs timing at both corners and legalises the placement again.

Constraints
-----------

``flow/bogvco_logic.sdc`` holds the constraints. ``ref`` and ``div`` are clocks of 8 ns on their
ports. ``watch``, the divided clock halved, is a generated clock (divide by 2 from ``div``) on the
output of the flop ``u_watchdog.watch_clk``, and the constraints stop the flow unless exactly one
such flop is found. The three clocks are asynchronous groups, because every crossing between them
is a synchroniser, an event toggle or a request and acknowledge pair. The clock uncertainty is
0.1 ns for setup and 0.05 ns for hold. Cell and net delays carry a 5 % derate (0.95 early, 1.05
late). Inputs have a 0.2 ns transition and outputs a 10 fF load. The inputs other than the clocks
are asynchronous and are synchronised inside, and the outputs go to analog blocks with no clock of
their own, so no input or output delay is set. The 18 outputs and the D pins of five
synchronisers' first stages are therefore unconstrained endpoints, and no register pin is left
unclocked.

Results
-------

The figures below come from ``signoff sim signoff/bogvco.toml flow --out build/signoff/flow``,
which ran the flow once. The bench has no corners, since both Liberty corners are timed in that one
run. Timing is on the routed layout with parasitics extracted by the flow's OpenRCX. The platform's
extraction rules hold one RC model, so the slow and the fast corner share the same nominal wire
parasitics.

======================  ========  ===========================================================
Figure                  Value     Source
======================  ========  ===========================================================
route_violations        0         last count of the detailed router plus its antenna check
setup_slack_ns          3.3497    worst setup slack, slow corner (fast: 3.6736)
hold_slack_ns           0.1017    worst hold slack, fast corner (slow: 0.3199)
drc_violations          0         KLayout DRC shapes of width, space and enclosure rules
drc_density_violations  15        KLayout DRC shapes of global density and coverage rules
cells                   1512      standard cells without fill
cell_area_um2           27121.7   area of those cells
core_area_um2           52145.9   core area (die 265.6 um square, 70 567 um\ :sup:`2`)
cpu_min                 4.13      CPU time of the bench, flow included
======================  ========  ===========================================================

The slack of each corner is written by ``flow/final_timing.tcl`` in the flow's final report step,
with the derate applied, and the bench checks that the worst of the two equals the flow's own
final worst slack within 1 ps. The same step runs OpenSTA's checks for unclocked registers, pins
with more than one clock, combinational loops and generated clocks. The bench fails unless they
are clean, because a path left untimed would still show a positive slack.

Timed again outside the bench from the final database, SDC and SPEF, in an OpenROAD session with
one Liberty corner loaded (``sta::worst_slack``), the slow corner gave the same 3.3497 ns setup and
0.3199 ns hold, and the fast corner 3.6715 ns setup and 0.1034 ns hold, within 2.1 ps of the
two-corner session. Two earlier runs of the same flow gave the same figures, one through
``signoff sim`` before the constraint checks were added to the final report step (4.89 CPU
minutes) and one of ``python3 -m bogvco.flow`` outside signoff with an empty ``HOME`` (4.04).

The 1512 cells are 275 flip-flops, 915 combinational cells, 70 inverters, 135 buffers of timing
repair, and 63 buffers and 54 inverters of the clock trees, at 52 % utilisation of the core.
Detailed routing used Metal2 to Metal4 for 32.7 mm of wire. The worst clock skew of the final
report is 0.26 ns for setup.

Design rules
------------

The detailed router left no violation, and its antenna check found none. The flow's KLayout DRC
(``sg13g2_minimal.lydrc``) found no width, space or enclosure error, which the project's own row
logic_drc requires (``flow.drc_violations`` at most 0). It reports one shape for each of 15 global
density and coverage rules (Activ, GatPoly, Metal1 to Metal5, their fill coverage and TopMetal1 and
2), judged on the logic's own die as if it were a whole chip. Those densities are a matter of the
chip's fill and are not met by the logic alone. A run of ``flow/run.sh`` with the flow's metal fill
(``USE_FILL = 1``) still left 11 of them, so the fill was left to the chip.

Routed view
-----------

.. image:: plots/flow_routed.png
   :width: 60 %

``make flow-plot RUN=build/signoff COMMIT=hash`` renders ``doc/plots/flow_routed.png`` with the
kit's layer colours (``flow/render.py``) from the final GDS that the CI run's flow bench left in
``build/flow/results/ihp-sg13g2/bogvco_logic/base/6_final.gds``. The flow's own cell count and core
area must equal those that the bench printed, so a later flow run is not drawn as that one. The
title names the run.
