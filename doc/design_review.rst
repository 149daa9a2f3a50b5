Design review
=============

Two rounds of review found the cases below before design work, by reading the specification and
the bogvco architecture and working cases by arithmetic; no simulation was run in either round.
Two later rounds were held on the first loop on transistors and on the plan as revised after it.
The rounds after those read the landed logic, model and circuits (G, M, P, V and W rows), and their
rows are grouped below by the part that carries the fix: the logic, the swallow counter's align
hold, the detector and pump, the tail lines, the loop gain and the behavioural loop. The last
two rounds read the signed-off IP (K rows) and the plan beyond the specification (Z rows). Every
fix is in the architecture and in the part named. No limit was eased. The last
column names the test or run that covers the case, or says that the part is not built yet; such
cases also stand in ``signoff/pending``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The watchdog sampled a 62.5 MHz reference toggle with its own 62.5 MHz clock, so in steady
       lock every sample read the same level and loss of reference was flagged with the reference
       running.
     - serious
     - A two-bit Gray counter on the falling reference edge divides the reference by 4; each value
       holds 16 ns and changes 4 ns from the watchdog's edges.
     - Logic bench R1_steady_lock; model bench, steady lock between the outages of its run.
   * - R2
     - The flag count left out the two-flop synchroniser and came 14.5 to 16.5 periods after the
       last edge.
     - serious
     - The count is set for 11 to 13 periods with the synchroniser, and at least 60 ns after the
       hold.
     - Logic bench R2_flag_time (8 phases, high and low); model bench lor_flag row.
   * - R3
     - A search ending at band 0 or 7 with the count still wrong set cal_fail although C could
       still reach the target.
     - serious
     - The end code is measured once more and the loop closed there; cal_fail comes only from the
       64-window timeout. The DAC range is 2.17.
     - Logic bench R3_band0, R3_band7 and cal_fail; model bench cold starts at N = 20 and 28 at
       every corner.
   * - R4
     - vmid, filtered below 10 kHz, was 12 mV at reset release and took 30 us to settle, so the
       band search ran with the converter off.
     - serious
     - The vmid filter is bypassed while rst_n is low, the pump presets vctrl from a vmid
       follower, and rst_n is held low for 1 us after the supplies are valid.
     - Bias cell with its bypass and pump cell with its preset follower (blk_bias and blk_pfdcp
       benches at tt); the start-up on transistors at every corner is pending.
   * - R5
     - Any N but the reset value needed two SPI frames before the search, so cold start came at
       5.8 us.
     - serious
     - CTRL.start resets to 1 with N = 24; other N use NDIV and a self-clearing restart.
     - Model bench cold_start row (reset at N = 24, restart at 20 and 28); logic bench
       restart_n20 and restart_n28.
   * - R6
     - A hard-switched combiner and the converter's falling slope at the ends took the bandwidth
       below 1.5 MHz at C of 0.8 and above.
     - serious
     - The combiner sum is kept linear over the ring swing, and the filter is sized from df/dC and
       dC/dV measured on transistors; the pump is held within 3 ns of a missing edge.
     - osc bench prints df/dC and dC/dV at each point; the lock bench measures the slope at its
       lock point. Model bandwidth rows pending.
   * - R7
     - CI would have taken over 120 minutes on two cores.
     - serious
     - CI is budgeted at 180 CPU-minutes; the lock bench measures only the band and slope it uses,
       and the transistor lock run is timed in its first run.
     - CPU time of the lock run in the README.
   * - R8
     - A single missing reference pulse set the hold, which only a flag cleared, so the loop stayed
       open with lock asserted.
     - minor
     - The watchdog clears the hold after two changes of the divided reference.
     - Logic bench R8_single_miss.
   * - R9
     - Band bits at 1.2 V could never turn off the sg13_hv pMOS load switches near 2.5 V.
     - minor
     - The band DAC level-shifts its bits to 2.5 V inside the cell.
     - osc bench over all eight codes.
   * - R10
     - The modulus loop took 0.81 ns at the slow corner against 0.8 ns, and a zero-detect gate
       would have added 0.30 ns.
     - minor
     - The modulus comes straight from a counter flip-flop.
     - blk_divider bench; lock bench at every corner.
   * - R11
     - Holding the converter's input current to 30 nA forced a 20 uA tail and a resistor whose
       noise used most of the jitter budget.
     - minor
     - The leakage budget on the filter node is 100 nA, so the converter has a 60 uA tail and
       R_E near 6.8 kOhm.
     - blk_vtoc bench input current; model jitter by source pending.
   * - R12
     - The lock bench preset band 4, which would need C = 1.17 at ff.
     - minor
     - The lock bench selects its band from its own measurement at the corner.
     - lock bench band selection; lock_corners row.

Second round
------------

Every case of this round is in the logic.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Lock compared window counts with a tolerance of one count, so a ring 2% slow at the end of
       its band, or a band 0.5% short of the target, kept lock and an ungated output.
     - serious
     - The edge difference is accumulated across windows while locked and lock drops when it
       reaches two. Declaring lock also needs no long UP or DN pulse, as the detector's own
       long-pulse flop reports it, through the four windows.
     - Logic bench S1_drift and S1_short_band.
   * - S2
     - The output enable was out_en and lock, and lock drops while lor is set, so holdover gated
       the clock it was meant to keep.
     - serious
     - The output gate has its own state: opened by lock, held open through lor and the relock
       that follows unless lor_gate is set, closed by restart or ordinary lock loss. Holdover is
       measured at clk_p and clk_n.
     - Logic bench S2_gate_held and S2_lor_gate; model bench holdover row at clk_p and clk_n.
   * - S3
     - Writing NDIV changed the divider at once, so the loop pulled the live, ungated clock before
       restart gated it.
     - serious
     - NDIV and ICP are shadow registers, loaded into the divider and pump only inside the
       start-up sequence after the output gate has closed.
     - Logic bench S3_shadow_ndiv.
   * - S4
     - After a long loss of reference the filter leaked towards ground, and relock took over 3 us.
     - serious
     - Once lor has lasted 3 us from the flag, the preset follower holds vctrl at vmid until the
       reference returns (3 us rather than 2, see F4).
     - Logic bench S4_long_outage (1 ms simulated); model bench relock row after a 5 us outage,
       which ends at vmid as a 1 ms outage does.
   * - S5
     - The search kept the highest band counting below 32 at C = 0.5, which near a band edge
       could pick a band with almost no range left above it.
     - serious
     - After the search the next higher band is counted too and the count nearer 32 is kept.
     - Logic bench S5_lower_band and S5_upper_band.
   * - S6
     - Two stale changes left in the watchdog's synchroniser cleared the hold with no reference
       present, and the pump ran again.
     - serious
     - Changes are counted only from three watchdog cycles after the hold sets or lor rises.
     - Logic bench S6_stale_changes; model bench, reference stopped at four successive edges.

Review of the first loop
------------------------

This round read the leaf-cell netlists, the benches and the waveforms of one CI run of the first
loop on transistors, with a few block runs and hand calculations.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The hold flop holds itself and only clr resets it, so a hold that powers up set kept the
       pump tri-stated through the search. The lock bench started with clr high, which hid it.
     - serious
     - The logic holds clr through reset and the start-up sequence, and clr also clears the
       detector's UP and DN flops. The lock bench takes its start state with clr low.
     - blk_pfdcp power-up case with the hold set and arm low; logic bench cold_start_n24 (hold set
       at power-up); lock bench start state.
   * - L2
     - At ff the hold trips 1.44 ns after the divided edge, so a reference 1 ns late tripped it
       with the reference present, while the lock rule accepted pulses up to 2 ns.
     - moderate
     - The pfd cell reports a long pulse from flops clocked about halfway along the hold's delay
       line, and the lock rule refuses lock while that report is seen.
     - blk_pfdcp prints in-lock pulse, bound and trip at each corner; logic bench L2_lag.
   * - L3
     - The output buffer's retimer flops had no reset, so the gate could power up open.
     - serious
     - Both flops are cleared to closed from rst_n, level-shifted to 2.5 V inside the cell.
     - blk_outbuf power-up case with the ring running and en low.
   * - L4
     - The count figure counted oscillator cycles in each reference cycle of a run started at the
       lock voltage, so a wrong modulus would not show.
     - minor
     - The count is taken in tap cycles between successive divided-clock edges.
     - lock_count row; test of the count on a clock divided by 23.
   * - L5
     - The osc bench had no operating point at ff, band 6, C = 0.1.
     - minor
     - Each band run starts from every node of the nearest point of its own C sweep.
     - osc rows at every corner in CI.
   * - L6
     - At ff the fitted settling run ended 7.5 mV below its preset vctrl.
     - minor
     - The preset was interpolated across two points 6 mV apart and carried 50 mV past them. The
       lock point is now taken between the two points that bracket the target, as the fitted
       oscillator's table interpolates.
     - lock bench at ff: the settling run ends within its 3 mV ripple of the start.
   * - L7
     - The converter and the combiner's diodes give about 3.1 ps by hand at tt against 2.0 ps
       budgeted.
     - moderate
     - Diodes at four times their current, output mirrors out of weak inversion, noise of C
       measured with the real diode network.
     - Not built yet: noise budget by source (model jitter row).
   * - L8
     - The oscillator gain over f falls at high C, which could take a band locking near C = 0.9
       at ss to 1.5 MHz.
     - moderate
     - The model bench computes bandwidth and margin at every band and N that can lock, from that
       corner's block runs, with the pump's own charge gain there.
     - model bench loop_bandwidth and phase_margin rows at every corner, band and N.
   * - L9
     - The whole transistor loop settles at the pump's static offset, which the fitted divider's
       ideal edge hides in the two-run form.
     - minor
     - The fitted stand-in is to present the divider's real output stage, or the static offset is
       taken from transistors.
     - Not built yet: comparison with one whole transistor run per corner.

Review of the revised plan
--------------------------

This round worked the mode changes of the plan as revised after the two rounds above.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Resetting the hold on disarm let the pump sink 50 uA at the flag with DN latched and the
       reference stopped, so holdover failed at every corner.
     - serious
     - Only clr resets the hold. The pump is tri-stated while the hold or lor is set, with lor
       from the watchdog's domain.
     - Logic bench F1_dn_stuck; model bench holdover row at clk_p and clk_n.
   * - F2
     - An outage that began while the hold was disarmed never set it, so nothing cleared the
       tri-state when the reference returned.
     - serious
     - The watchdog counts from three of its cycles after the hold sets or lor rises, whichever
       comes first.
     - Logic bench F2_search and F2_relock; the planted logic fault.
   * - F3
     - A window holding a missing edge left +1 in the lock accumulator, so a second miss later
       dropped lock with the reference present.
     - serious
     - A window in which the hold sets or lor is seen is discarded and the accumulator zeroed;
       the lock state clears when lor rises.
     - Logic bench F3_two_misses, F3_burst and F3_outage.
   * - F4
     - The vmid preset 2 us after the flag fell inside the holdover window.
     - serious
     - The preset comes 3 us after the flag.
     - Logic bench F4_vmid_preset; model bench holdover row.
   * - F5
     - A fixed pulse bound of 0.7 ns lay below the in-lock pulse at ss, -40 C and 1.14 V.
     - serious
     - The bound comes from the detector's own flops, so it tracks the corner.
     - blk_pfdcp at each corner (pulse, bound, trip); model bench cold start at ss.
   * - F6
     - A frame cut by an outage resumed mid-count when the reference returned.
     - moderate
     - The SPI receiver is reset by its chip select.
     - Logic bench F6_cut_frame.

Review of the logic and the model: logic rows
---------------------------------------------

Three reviewers read the landed logic and model, ran the logic bench against single-line slips
in the RTL and ran OpenSTA on the mapped netlist. Two later readings of the revised plan added the
V and W rows. The rows below are the logic's part of those rounds.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Band 2 forced and locked near C = 0.9, then the ring drifts 4 % fast: the hold trips every
       few cycles, every window is discarded for it and zeroes the accumulator, so lock and the
       gate stay set with the output several percent off and no flag.
     - serious
     - Three counted windows in a row with the hold seen and lor not seen drop lock, close the
       gate and disarm the hold.
     - Logic bench G1_hold_storm.
   * - G2
     - The Gray count sampled on the falling reference edge was converted and subtracted by logic
       ending in rising-edge flops, half a cycle, and OpenSTA gave negative setup slack at typical
       and slow.
     - serious
     - The falling-edge sample is registered again on the rising edge, and the binary count is
       registered before any subtraction, so every reader sees the same count.
     - ``make logic-sta`` (OpenSTA, typical and slow Liberty), figures in :doc:`logic`; logic
       bench G2_count_offsets.
   * - G3
     - A restart in lock moved the band and raised preset on the edge on which en fell, and
       clearing start raised preset, off and clr a cycle before en fell.
     - moderate
     - The cycle of the command closes the gate, and band, preset, off and clr change one
       reference cycle later.
     - Logic bench G3_gate_first (restart and clearing start at band 7 and band 0).
   * - G4
     - Bench gaps: S1_short_band passed without a lock after its restart, F6 read back ICP only,
       the stop phases of R2 covered two watchdog phases and none out of lock, and no case fixed
       the number of equal windows before lock, a frame cut by csn or a restart during the search.
     - moderate
     - Each named check asserts its own case.
     - Logic bench S1_short_band, F6_cut_frame, R2_flag_time, V6_search cases, G4_csn_cut_frame,
       G4_restart_search and G4_lock_windows.
   * - V1
     - A count registered on the rising edge reads n or n + 1 at random in lock, where the divided
       edge sits on that edge, so four equal windows take about 30 windows.
     - serious
     - Sample on the falling edge, 4 ns away, then register that sample on the rising edge before
       any arithmetic.
     - Logic bench G2_count_offsets (divided edge from -1 to +1 ns of the rising edge with jitter,
       every count 32, lock after four equal windows); ``make logic-sta``.
   * - V2
     - A second outage 0.5 us into the relock after a short one, with the hold disarmed, left DN
       running until the flag, so the output ended 1.7 to 12 % off.
     - serious
     - The hold stays armed through the relock after a short outage, which starts in phase
       (align). After 3 us of lor the gate closes first, then vctrl is held at vmid, and that
       relock is a full acquisition with the hold disarmed and the output gated.
     - Logic bench V2_second_outage, V2_long_outage and S4_long_outage.
   * - V3
     - The watchdog's flag came 19.7 reference periods after the last edge with the ring at 0.65
       of its target during the search.
     - serious
     - The Gray value is sampled on both edges of the halved divided clock.
     - Logic bench V6_search_055, V6_search_065, V6_search_100 and V6_search_140.
   * - V6
     - With the sample count set for 10 to 13 periods in lock, the flag came 18 to 22 periods
       after the last edge with the ring at 0.55 of its target.
     - serious
     - Six equal samples: more than 7 and at most 8 sample intervals after the last Gray change,
       7.0 to 7.5 periods in lock, at most 8 / r periods with the divided clock at r of its target.
     - Logic bench R2_flag_time, the V6_search cases (at most 14.43 periods at 0.55) and
       V6_running_no_flag.
   * - W1
     - A reference that returns for about six periods and stops again left the swallow counter
       held with no reference edge, so the divided clock and the watchdog stopped, and no flag
       came.
     - serious
     - The swallow cell also releases its hold from its own count after about 1.5 reference
       periods; the bench's loop model does the same.
     - Logic bench W1_return_stop (3 to 8 periods at eight phases).
   * - W2
     - An outage inside a search window left the divided edges of the outage in it, so the search
       ended at a band that could not lock and cal_fail followed.
     - serious
     - A search, end-code or next-band window in which lor was seen, or its event within 4 cycles
       after it, is discarded and counted again.
     - Logic bench W2_search_outage (an outage in each step, lock at band 7) and F2_search.
   * - W3
     - The search returned to the kept band as the preset opened, so the band DAC's tail line
       settled through its filter with the loop running.
     - moderate
     - The kept band is written while the preset is high, and the preset opens 8 reference
       cycles later.
     - Logic bench W3_band_settled (every sequence of the bench).

Align hold in the pulse-swallow counter
---------------------------------------

These cases were met while the align hold was added to ``swallow`` (:doc:`cells`, pulse-swallow
counter). The first was found by working the counter's state sequence, the second in a run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - A hold released by the first reference edge after align rose ends before it stops anything
       whenever that edge comes before the counter reaches 001, which takes up to one divided
       period after align rises near a divided edge, so the relock starts at the phase that the
       outage left.
     - serious
     - The release flop samples the counter stopped in 001, so only a reference edge after the
       stop releases, and the timeout counts from the stop.
     - blk_swallow at tt, ss and ff, a reference edge between align and the stop is ignored.
   * - A2
     - The arming flop powered up set with align low (blk_divider, tt), so the counter stopped in
       001 until the timeout released it.
     - moderate
     - The hold is the arming flop's Q and align.
     - blk_divider at tt, ss and ff with align low.

Detector and pump
-----------------

The cases of the review that the detector, the level shifter and the pump carry. The figures are
from the detector bench on the schematic (``signoff sim signoff/bogvco.toml detector``, N = 24, at
tt, ss and ff and at the two crossings); the cells document gives them all.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The hold judged DN width (lag plus the reset pulse) with kit delay cells that spread 2:1
       over corners, so a reference 1 ns late in lock set it at tt, ff and ss at -40 C.
     - serious
     - The hold sets when DN is high without UP at the end of an rppd and cap_cmim stage started
       by DN (10.4 kOhm, 131 fF); only clr resets it.
     - Detector bench rows detector_hold_trip (trip from 1.24 ns of lag at ff, the lowest of the
       five points, against at least 1.1) and detector_pump_stop.
   * - P2
     - The long-pulse samplers judged width, so at ss, -40 C and 1.14 V they reported the in-lock
       pulse at zero offset and lock would never be declared.
     - serious
     - The same edge-order judgement on both sides (DN without UP, UP without DN) with a 54 fF
       stage, so the bound no longer depends on the in-lock pulse.
     - Detector bench rows detector_wide_dn, detector_wide_up and detector_wide_below_hold
       (clear at zero and at 150 ps, set at least 0.65 ns before the hold).
   * - P5
     - A missing reference edge stopped the pump current 1.1 to 3.0 ns after the hold, through the
       level shifter of tri and the dump switches, so 3 ns from the divided edge was missed at
       four of five points.
     - serious
     - tri opens four series switches of the pump through a 2.5 V path of its own (one sg13_hv
       pull-down and one inverter), in the sources' drains and ahead of the output switches, and
       reaches them straight from the stage's match, without waiting for the hold flop.
     - Detector bench row detector_pump_stop; the planted fault detector_stage_from_reference.
   * - V4
     - An rppd precharge recovered only within the divided clock's low time, so the periodic trip
       at the fast corner fell near 1 ns.
     - serious
     - The stage is precharged by a pMOS switch while DN is low (about 7 ns of each cycle in
       lock), and the bench runs the divided clock periodically from the swallow cell's kit
       flip-flop with its high and low times at N = 20, 24 and 28; a stage started by div itself
       raced div's falling edge at ss, 2.67 ns after its rise at N = 24.
     - Detector bench (N = 24 in CI; N = 20 and 28 by ``make detector-crossings``).
   * - W5
     - The 3 ns pump stop was budgeted as the trip plus the fast path, without the hold flop's
       clock to output and the OR with lor, which came to about 3.2 ns at ss.
     - minor
     - The bench measures the whole sum from the divided edge; the pump path no longer holds the
       hold flop, and the stage was cut from 182 to 131 fF after four recorded attempts.
     - Detector bench row detector_pump_stop (2.79 ns at ss, 2.82 ns at ss and -40 C, the two
       highest of the five points).

Converter and band DAC tail lines
---------------------------------

These rows of the review of the landed cells and of the revised plan are fixed in the converter
and band DAC cells. Their figures are in the cells manual (:doc:`cells`), from blk_vtoc and
blk_dac on the schematic at tt, ss and ff. Jitter figures are estimates from .noise.

With both filtered cells in the oscillator, the model bench met every row it judges at ff (sim run
of e84e99d, 14.1 CPU minutes) and at ss (sim run of 6a005c0, 21.0 CPU minutes, least bandwidth
1.82 MHz), the osc bench met its rows at ff (sim run of 8168fc6), and the lock bench locked at tt
with a count error of 0 and a correction of 92.5 % (sim run of 8168fc6). The first attempt to
bring them in hung at ff in ngspice's transient operating point; the note on that hang gives the
cause and the fix.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P3
     - The converter's emitter sinks copied the unfiltered ``ib`` line, so the bias cell's output
       noise reached C as (C - 0.5) * dI/I. blk_vtoc with the bias cell as the source gives
       41.3 nV/rtHz at vctrl at 1 MHz and C = 0.1 at tt (44.6 at ss), against 29.1 (33.7) once
       the tail is filtered.
     - serious
     - A 100 kohm rhigh and 8 pF cap_cmim between the ``ib`` diode and the sinks' gates, a pole
       near 200 kHz, bypassed while ``rst_n`` is low. The tail is within 0.29 % at reset release
       and 0.74 % at the end of the 16-cycle preset, and C(vctrl) is unchanged.
     - blk_vtoc start-up run and noise at C = 0.1 and 0.9, tt, ss and ff. The jitter by source
       waits for the noise budget.
   * - P4
     - The combiner's translinear diodes at their first current and the converter's output
       mirrors (about 2.1 and 1.7 ps by hand).
     - moderate
     - Not part of this change. It stays with the noise budget, which sizes the diodes' and
       the converter's currents from the noise of C with the real diode network.
     - Not built yet: noise budget by source.
   * - P6
     - The band DAC's shared tail line was unfiltered. blk_dac with the bias cell feeding
       ``ib_dac`` gives 38.5 nV/rtHz on vtail at 1 MHz at tt and, from the ring's measured
       df/dvtail (2.4 GHz/V) and a 3 MHz loop, an estimate of 3.0 ps at tt and 3.7 ps at ss
       against the line's 0.5 ps.
     - serious
     - An 89 kohm rhigh and 24 pF cap_cmim between the master and the tail gates, a pole near
       75 kHz, bypassed while ``preset`` is high. The DAC runs at twelve times its current with
       2 um mirrors, so that every search step settles with the bypass closed (within 0.15 % in
       8 cycles). The estimate is now 0.18 to 0.21 ps at tt, ss and ff.
     - blk_dac band steps, bypass release, noise and jitter estimate at tt, ss and ff.
   * - W4
     - A filter sized by its pole alone passes its resistor's own thermal noise: 200 kohm and 8 pF
       on vtail were estimated at 0.33 to 0.93 ps against the line's 0.5 ps.
     - moderate
     - Both filters are run with the resistor's noise in .noise. On vtail the resistor's noise
       above the pole goes as 1/(R * C^2), and 89 kohm with 24 pF equals the 50 kohm with 32 pF
       of the plan. In the converter the resistor raises the vctrl noise by at most 3 nV/rtHz
       below the pole.
     - blk_dac noise and jitter estimate, blk_vtoc noise, tt, ss and ff.

Measured loop gain and bench time
---------------------------------

These two rows were worked on the model, osc and lock benches at tt, ss and ff on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Kv at band-end lock points came from band 4's curve scaled to the band, 14 to 30 % high
       there, so the least bandwidth was overstated. At tt band 4 at N = 20 was taken to lock at
       C = 0.896 with 1.36 GHz/V and 2.01 MHz, and band 7 at N = 28 with 2.54 GHz/V, against
       2.09 GHz/V measured there.
     - serious
     - The model bench measures Kv at every lock point from two oscillator runs at vctrl −15 mV
       and +15 mV, each from its own operating point, and computes bandwidth and margin from it.
       Where ff passed the 4.2 MHz aim (4.31 MHz at N = 22, 4.22 MHz at N = 26), the pump runs
       at code 3 for those N.
     - Model bench loop_bandwidth and phase_margin rows at tt, ss and ff (2.05 to 4.05 MHz,
       at least 55.0°, from 18, 18 and 16 lock points), every point in ``loopgain.csv``; tests of
       the gain pair in ``tests/test_loopgain.py``.
   * - V5
     - The osc bench (11.8 to 19.8 CPU minutes a corner), the lock bench (19 to 28) and the model
       bench at ff (13.4) overran their budgets of 10, 15 and 12.
     - serious
     - The osc bench measures C of 0.1, 0.5 and 0.9 only, in 7.5 ns runs, from a converter swept
       in 60 mV steps. The lock bench's fitted settling run stops at 0.6 µs and holds the output
       buffer static. The model bench's band runs are 5 ns, and its converter sweeps run from
       vmid outward.
     - cpu_min printed by every bench. Osc bench 3.71, 8.39 and 6.54, lock bench 14.09, 21.73
       and 18.93, model bench 7.71, 18.43 and 14.16 CPU minutes at tt, ss and ff (sim runs on the
       schematic). The lock and model benches at ss and ff stand in ``signoff/pending``.

Review of the logic and the model: behavioural loop
---------------------------------------------------

The model's cases of the review of the landed logic and model, as fixed in the behavioural loop
(:doc:`model`).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M2
     - The model's long-pulse check sampled only the divided-ahead side, and its in-lock pulse
       was 0.2 ns against the cell's 0.55 ns, so neither L2 nor F5 could show in the model, and
       at the N = 20 restart lock was declared through windows with the reference 1.0 to 1.2 ns
       ahead.
     - serious
     - The behavioural detector judges edge order: the hold samples DN without UP at its lag
       after the divided edge, the long-pulse report DN without UP after the divided edge and UP
       without DN after the reference edge, each at its own lag, and the in-lock pulse is the
       cell's. All five figures come from a lag sweep of the pfd cell at the corner.
     - Model bench detector figures, cold start and relock rows at each corner; the detector
       part test in tests/test_behaviour.py.
   * - M3
     - One converter fit served every band with band 4's deviation, so the behavioural loop's
       Kv was 0.81 to 1.20 of the loop gain's.
     - moderate
     - A converter fit and a deviation per band in the Verilog-A oscillator, the deviation
       fitted through the gain at each lock point; the bench stops if the model's gain at a lock
       point differs from the measured one by more than 5 %.
     - Model bench kv_error_pct; gain check tests against a stand-in list.
   * - M4
     - Holdover turned the pump off at once, where the cell goes through its tri path; the
       preset follower, the divider latency and the logic's output delay were set by hand.
     - moderate
     - The pump's path from tri to its current, the preset follower's curve, the divider chain's
       latency and the kit flip-flop's clock-to-output delay are measured at the corner and set
       the model.
     - Model bench holdover row; the delays and preset entries of blocks.json.
   * - M5
     - Restarts at N = 20 and 28 only.
     - minor
     - Restarts at N = 20, 22, 26 and 28 after the cold start at N = 24.
     - Model bench cold_start row.

Output bench
------------

These rows concern the no-runt row and the output buffer's power-up case (L3), which the output
bench judges with the buffer clocked by the ring on transistors (:doc:`cells`, output bench).
Its figures are from ``signoff sim signoff/bogvco.toml output`` on the schematic at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - The no-runt row had no bench. blk_outbuf clocks the buffer from a bench CML pair driven by
       a pulse source, not from the ring and its tap buffer, so a runt from the ring's own edges
       or from a frequency kick could not show.
     - moderate
     - The output bench runs the bias cell, the vco at a lock point near 3.0 GHz found at the
       corner, the loop filter, ``div2`` and the buffer, with enables and disables at sixteen
       phases of the ring period and a pump run of 3 ns on ``vctrl`` while the gate is held
       open. The narrowest pulse is 0.4647, 0.4614 and 0.4689 of a period at tt, ss and ff.
     - Output bench, no_runt row at tt, ss and ff.
   * - O2
     - The power-up case of L3 was a figure of blk_outbuf that fed no row, and its copy of the
       buffer took its bias line and its tap from behavioural sources.
     - minor
     - In the output bench the ring starts from its operating point with ``rst_n`` low and
       ``en`` low, ``rst_n`` rises at 5 ns, and any output edge before the first enable counts
       as a pulse of zero width in ``min_pulse_frac``. No such edge appeared at tt, ss or ff.
     - Output bench, no_runt row at tt, ss and ff; tests/test_output.py.

Power bench
-----------

These cases were met while the power bench was built (:doc:`cells`, power). E1 to E3 were found
by reading the bench's deck against the top level, E4 and E5 in runs of the bench at tt.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A block wired to the deck's supply past its probe would drop out of the block figures while
       the total still counted it.
     - moderate
     - The blocks must add up to the power that the two supply sources deliver within 1 %, or the
       bench fails.
     - Power bench; tests/test_power.py with the sources 2 % off in either direction.
   * - E2
     - The probed copies of the top level and the oscillator can drift from ``pll`` and ``vco``,
       so the bench would measure a circuit that is not the product.
     - moderate
     - The bench flattens both versions to the leaf cells and wire loads and fails on any
       difference but the split supply nets.
     - Power bench; tests/test_power.py with a moved net, a lost or changed wire load and a
       changed product netlist.
   * - E3
     - The lock bench returns the 50 ohm loads to vcc directly, so a probe on the buffer's supply
       pin alone misses the 4.2 mA of the output stage that flows through them (10.5 mW).
     - moderate
     - The loads return to vcc through their own probe, which is counted with the output buffer.
     - Power bench power_outbuf_mw.
   * - E4
     - With no reference edge at the first divided edge, the detector held DN for a whole period
       and the loop lost lock (divided edges 0.17 to 1.08 ns late).
     - serious
     - A first 5 ns run finds the first divided edge, and the measured run puts the reference on
       it. The bench fails if a divided edge lies more than 0.2 ns from its reference edge.
     - Power bench; tests/test_power.py with the late edge in either cycle.
   * - E5
     - At 25 steps a cycle the run stopped at 2.63 ns with the time step too small in the output
       stage's npn13G2, after NaN in its self-heating node.
     - minor
     - 50 steps a cycle of 3.0 GHz, as before.
     - Power bench at tt.

Osc bench decks and cell drawings
---------------------------------

These cases concern the form of the osc bench and of five leaf cells, not their circuits. Unless
a row names another run, the figures are from the osc bench on the schematic (``signoff sim
signoff/bogvco.toml osc --corner X``) run before and after the change at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The osc bench wrote its test circuit (tie cells, bias loads, tap loads, the held tap) and
       its analyses into each ngspice deck from Python strings, so the bench could be read only
       through the code that built it.
     - minor
     - Six plain decks in ``benches/osc/`` with the circuit in ``benches/osc/circuit.sp``;
       ``bogvco.osc`` fills in paths, band, vctrl, sweep limits and run length. The 98 printed
       figures were unchanged at ss, and 3 at tt and 11 at ff moved in their last printed digit
       (at most 0.022 %, a Td fit error of 4.638 against 4.637 % at ff). The deck's ``.if``
       blocks change ngspice's time steps: the band 5 run at C = 0.5 and ff, rerun by hand from
       its deck, gave 4.092052 GHz against the former 4.092041 GHz, and the same deck with its
       ``.if`` blocks resolved by hand gave 4.092041. The model bench, which takes its
       oscillator runs from the same decks, moved at tt by at most 0.04 % in its loop
       bandwidths and margins and from 0.1869 to 0.1862 % in its holdover error (``signoff sim
       signoff/bogvco.toml model --corner tt`` before and after, schematic and behavioural
       loop); it was not run at ss or ff.
     - tests/test_osc.py (every deck fills from the bench's keys; a missing or unknown field
       fails); osc bench rows at every corner.
   * - D2
     - ``ecl_inv``, ``combiner``, ``vtoc``, ``lpf`` and ``pfd`` joined every device by label
       stubs, so their topology did not show in xschem.
     - minor
     - Redrawn with wires, every device, size, comment and net name kept, and the device lines
       in their former order. The pfd's wire loads stay a group on labelled nets.
     - ``python3 -m bogvco.netlist`` against the netlists from before the redraw: no device
       line differs in any cell.
   * - D3
     - In the first redraw of the combiner the wire to Q9's base missed the pin, and xschem
       gave the base a net of its own (``net1``).
     - moderate
     - Q9 placed on the wire's end.
     - tests/test_netlist.py: no net that xschem named itself in any cell netlist.

Static phase error
------------------

The case of the reviews that the pump bench carries. Its figures are from the pump bench on the
schematic (``signoff sim signoff/bogvco.toml pump``, N = 24, 12 mismatch samples at each of tt,
ss and ff); the cells document gives them all.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SP1
     - The static phase error under the kit's mismatch had not been measured. blk_pfdcp draws no
       mismatch, and the review of the logic and the model estimated it by hand (a systematic
       -25 to -46 ps and a 12-sample worst near -75 to -90 ps, positive when the divided edge
       lags), so the specification's row had no bench.
     - moderate
     - The pump bench draws the kit's mismatch in the MOS devices, resistors and capacitors of
       the detector, level shifter, pump, filter and bias cell, one seed a sample, and finds the offset of zero net charge per reference
       cycle from five offsets held two cycles each.
     - Pump bench row static_phase_error: -36.3 to 54.1 ps over the 36 samples, against -150
       to 150 ps.

Noise budget
------------

These rows are measured by the noise budget (:doc:`noise`) inside the model bench. Its figures
are estimates from .noise and the impulse sensitivity function on the schematic, at the lock
points nearest C = 0.1, 0.5 and 0.9 at each corner.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L7
     - The converter and the combiner's translinear diodes gave about 3.1 ps by hand at tt
       against the 2.0 ps budgeted for the converter, the diodes, the converter's tail and vmid.
     - moderate
     - The budget takes the noise of C from the converter with the bias cell and the combiner's
       own diode network, referred to vctrl and carried through the measured Kv. It shows 2.23 to
       2.83 ps from the converter, 1.46 to 2.84 ps from the combiner's split (lower pair, diodes
       and R9) and 0.42 to 0.56 ps from the bias cell through vmid and the converter's tail over
       C and corners, 2.74 to 3.98 ps together. The jitter row holds at every corner (at most
       5.10 ps at ss), but the 4 ps stretch goal does not. One attempt at the fix (the
       converter's output mirrors copying four times, so that the diodes ran at 240 uA) cut the
       converter to 2.15 to 2.50 ps and the diodes to 0.86 to 1.96 ps at tt, but the oscillator
       deck's operating point then failed at ff, and it was reverted. Still open.
     - Model bench jitter_converter, jitter_combiner and jitter_vmid at each C and corner.
   * - P4
     - The combiner's translinear diodes at their first current and the converter's output
       mirrors (about 2.1 and 1.7 ps by hand at C = 0.5).
     - moderate
     - The budget shows the split at 2.42, 2.56 and 2.84 ps at C = 0.5 at tt, ss and ff, its
       largest, because a diode's noise moves C as C (1 - C), and the converter's output mirror
       M7 and its diode M6 at about 15 nV/rtHz each at vctrl at 1 MHz and C = 0.9 at tt. The diodes
       still run at their first current, after the attempt of L7 was reverted. Still open.
     - Model bench jitter_combiner and jitter_converter at each C and corner.

Crossings of the block benches
------------------------------

Cases met when every block bench was run once at tt and at four crossings (ss at -40 C, ff at
125 C with 2.375 V and 1.14 V, and each process with the passives of the other end), from the
schematic. The figures are in the crossings manual (:doc:`crossings`).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - blk_dac put the combiner's tail sink 0.075 V below V_DS,sat at ff and 125 C and 0.137 V
       below it at ss with bcs passives, where the bias cell gives 31 and 33 uA.
     - moderate
     - The bench feeds the combiner's diodes from fixed 30 uA sources, while in the IP the
       converter feeds them from the same bias. A copy of the deck with the converter cell fed by
       the bias cell keeps the sink 0.125 V and 0.161 V above V_DS,sat there, but reaches no
       operating point at tt, so the bench was not changed.
     - Hand runs in the crossings manual; ``signoff/pending`` (crossing-dac-combiner-headroom).
   * - X2
     - blk_dac reaches no operating point at ss and -40 C, so the band DAC has no figures there
       from its bench.
     - moderate
     - None yet. The range and headroom at that point come from a hand run without the ring's
       copy (cells manual).
     - ``signoff/pending`` (crossing-dac-ss-cold).
   * - X3
     - blk_divider at ff with wcs passives (-40 C, 2.625 V) aborts its 2.5 GHz and 3.6 GHz
       transients with "timestep too small" in the bench's clock driver, so N = 20, N = 28 and
       the modulus loop have no figures there.
     - moderate
     - The bench's clock driver stopped on an edge at time 0. The clock's first edge is now at
       100 ps, and the bench runs at tt, ss, ff and that crossing.
     - blk_divider at tt, ss, ff and ff with wcs passives (crossings manual); no row reads it.
   * - X4
     - blk_pfdcp's hold sweep ended at a lag of 2.0 ns, below the 2.06 ns trip at ss and -40 C,
       and the deck printed a stale lag there.
     - minor
     - The sweep runs 50 cycles, to 2.5 ns; the trip there is then 2.05 ns.
     - blk_pfdcp at tt, ss, ff and ss at -40 C (crossings manual); no row reads it.
   * - X5
     - The in-lock pulse reaches 0.80 to 0.86 ns at ss with bcs passives, above the reset path's
       design point of 0.4 to 0.8 ns; it is 0.42 to 0.44 ns at ff with wcs passives.
     - minor
     - None. The spread of the reset delay over the crossings (a ratio of 1.9) nearly fills the
       window, and no row judges the width.
     - Detector bench figures; ``signoff/pending`` (crossing-pfd-inlock-pulse).
   * - X6
     - The bias cell's current spans 14.5 to 33.2 uA over the crossings, and every block bench
       but blk_dac feeds an ideal 20 uA, so the ring's swing, the dividers' tails and the output
       buffer's swing have not been run with the bias current of the crossings.
     - moderate
     - None yet.
     - ``signoff/pending`` (crossing-bias-tails).
   * - X7
     - A slip in the loop filter moves the model's bandwidth and margin rows, whose bench is too
       long to rerun for a planted fault.
     - moderate
     - The filter bench (one AC run of the lpf cell) with rows on R, the zero and C1/C2, bounded
       from the bandwidth and margin that the loop needs.
     - Filter rows at tt, ss and ff; the fault filter_resistor_doubled fails filter_resistance.

Lock bench: static offset, model agreement and bench time
---------------------------------------------------------

These rows carry L9 and the lock bench's part of V5 further, and add the comparison of the model
with the transistors. They were worked on the lock bench at tt, ss and ff and on whole transistor
runs outside CI, all on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L9
     - The whole loop on transistors settles at its static offset (−26.4 ps at tt from the ten
       cycles on transistors), while the fitted settling run settles at its own, within 1 ps of
       zero at tt. The fitted divider's ideal edge is a third of the difference (a kit flip-flop
       driving the fitted divided clock moved the fitted offset by about 9 ps), and the rest was
       not traced.
     - minor
     - The pump's charge in each cycle is measured through a zero-volt source, and the static
       offset is where a straight line through charge against phase error meets zero. The lock
       figure is the fitted run's settled error with its own offset replaced by that of the ten
       cycles on transistors.
     - lock bench ``static_offset_ps``, ``fitted_offset_ps`` and ``phase_error_ps`` at every
       corner. The whole run at tt (0.6 µs, ``make lock-whole``) settled at 45.4 ps, the lock
       bench at 52.3 ps (25.6 ps before the offset is replaced), and their last 20 cycles lie
       1.9 to 6.9 ps apart. At ff (0.3 µs) they lie within 6.0 ps. At ss the 0.3 µs whole run
       ends in the undershoot, 37 ps from the two-run form, so the row stays in
       ``signoff/pending``.
   * - A1
     - The lock bench did not compare the model with the transistors, so the model agreement row
       was not measured.
     - minor
     - The behavioural loop's parts in a step deck, started at the same lock point with the same
       1 ns step, with the pump gain, in-lock pulse and divider latency from the model bench's
       decks at the corner and the band's measured tuning table.
     - lock bench ``model_error_pct`` (stretch row model_agreement): 11.0, 19.4 and 5.95 % at
       tt, ss and ff.
   * - V5
     - The lock bench took 14.8, 21.8 and 20.3 CPU minutes at tt, ss and ff (CI run of be90338)
       against 15.
     - serious
     - vmid from an operating point instead of a 12 ns run, KLU, the first divided edge from a
       run that stops at it. Open-loop runs of 9 ns were tried and withdrawn, because they
       weakened the settling check to four periods a window.
     - lock bench cpu_min and the CPU of each part: 13.60, 18.13 and 19.06 CPU minutes at tt,
       ss and ff (lock bench of 4bff31a on the schematic, on a machine shared with other
       runs). ss and ff stay over 15 and stand in ``signoff/pending``.

Bring-up code
-------------

These rows were found while the C bring-up code was run against the logic and the loop model in
the bring-up bench (``python3 -m bogvco.bringup``). No transistor netlist takes part.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The driver checked BAND against its reset value after the reset, but the band search starts
       at reset release and writes BAND about 1.6 µs later, so a part whose search ended away from
       band 4 was reported as a register error instead of its own result.
     - moderate
     - The reset check reads CTRL, NDIV and ICP only. BAND is read once lock is reported.
     - Bring-up bench cal_fail_reported (search ends at band 0), reset.
   * - B2
     - Time-outs stated in nanoseconds were counted as one platform tick a poll, but each poll also
       carries a 16-bit frame (1.19 µs at 14.7 MHz), so every wait lasted 3.4 times its stated
       time on the bench's 500 ns tick.
     - moderate
     - The lock, relock and reference waits are counts of polls, with defaults sized from the
       shortest poll at 15 MHz (1.07 µs).
     - Bring-up bench lock_wait_timeout, outage_no_reference.
   * - B3
     - A driver that takes a clear busy bit as lock passed every case, because after an outage the
       loop model relocks before the driver's first STATUS read.
     - moderate
     - A case in which the lock is lost with the reference running and no relock follows, so the
       driver's relock wait must time out and rerun the search. The planted fault
       bringup_busy_as_lock guards it.
     - Bring-up bench drift_recalibrate; fault bringup_busy_as_lock (spec:bringup).

Logic flow: routing and slack at the Liberty corners
----------------------------------------------------

These rows come from the stock OpenROAD flow of the logic, worked on the flow bench (``signoff sim
signoff/bogvco.toml flow``) on the routed and extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The logic had no placed and routed view. Its slack was known only from OpenSTA on the
       Yosys netlist with ideal clocks at the typical and slow Liberty, with no wire load, clock
       tree or fast corner.
     - moderate
     - The stock flow at the kit's slow and fast Liberty with a 5 % derate, a hold margin of
       0.1 ns and timing repair on the built clock tree.
     - flow bench: 0 routing violations, setup slack 3.3497 ns (slow), hold slack 0.1017 ns
       (fast) on the extracted layout.
   * - F2
     - The flow's first run created no clock on the watchdog's halved divided clock, because
       its synthesis names that net after the reset synchroniser's clock port. The
       watchdog's 48 register clock pins were left unclocked while the slack read positive.
     - serious
     - The generated clock is created on the output of the flop ``u_watchdog.watch_clk``, and
       the constraints stop the flow unless exactly one such flop is found.
     - flow bench: a missing flop stops the flow, and the bench fails on any unclocked
       register, loop or generated clock that OpenSTA reports in the final report step.
   * - F3
     - The flow's KLayout DRC reports the 15 global density and coverage rules on the logic's
       own die. The flow's metal fill left 11 of them.
     - minor
     - None in the logic. The densities are met by the chip's fill.
     - flow bench ``drc_density_violations`` (15, a row in ``signoff/pending``), and the
       project's row logic_drc on ``drc_violations`` (0).

Lock bench decks, bench time and the whole run at ss
----------------------------------------------------

These rows carry L9 and V5 further and cover the lock bench's move to plain decks. The figures
are from the lock bench on the schematic (``signoff sim signoff/bogvco.toml lock --corner X``)
and from the whole transistor run at ss (``make lock-whole CORNER=ss``, outside CI), on a machine
shared with other runs.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D4
     - The lock bench wrote its top level with stand-ins, its sources and its analyses into each
       ngspice deck from Python strings.
     - minor
     - Plain decks in ``benches/lock/`` (operating point, open-loop, first-edge and settling
       runs) around one circuit, a top level with each block's cell filled in and a second top
       level for the oscillator at the divided rate, filled by ``bogvco.lock``. Every figure of
       the lock bench at tt was the same before and after (52.98 ps, fitted offset 0.6534 ps,
       Kv 2.7911 GHz/V, and the rest).
     - tests/test_lock.py (both top levels against the IP's top level line by line, every deck
       fills and a missing or unknown field fails); lock bench rows at every corner.
   * - D5
     - In the first plain form the reference pulse and the forced vctrl took their values as
       ``{parameters}``. The fitted settling run then took other time points (3214 against 3218
       over 0.1 µs at tt), its fitted offset moved from 0.65 to 1.18 ps and the lock figure from
       52.98 to 53.19 ps. ``.if`` inside the top level's subcircuit also took the wrong branch.
     - minor
     - The values are filled in as numbers, formatted as before, and the top level has no
       ``.if``. Hand runs of the fitted deck showed the old and new forms equal to the last
       digit.
     - the lock bench at tt before and after (D4).
   * - L9
     - The whole run at ss, now over 0.6 µs, settles towards its own offset of −9.8 ps, 22 ps
       from the ten cycles' −32.0 ps. Its last 20 cycles (−47.7 to −29.3 ps) lie 10.3 to
       14.6 ps from the two-run form's (−58.0 to −43.9 ps), and its lock figure is 47.71 ps
       against the bench's 58.03 ps.
     - minor
     - Not fixed. A fit of the pump's line on both sides of zero was not tried.
     - ``signoff/pending`` row review-l9-static-offset, with tt (6.9 ps, 0.6 µs) and ff (6.0 ps,
       0.3 µs) from the earlier whole runs.
   * - V5
     - The lock bench took 14.7, 20.1 and 20.8 CPU minutes at tt, ss and ff in the CI run of
       f72ca02 against 15; every open-loop run of the band walk carried the whole PLL on
       transistors.
     - serious
     - The open-loop runs hold the swallow counter, detector, level shifters and pump static
       and keep the prescaler and the output buffer as the tap's loads. A run at tt takes 0.28
       CPU minutes instead of about 0.95, and the walk's frequencies move by at most 1.1, 1.3
       and 20 ppm at tt, ss and ff. Starts with ``uic`` (from a supply ramp, from the stored
       state), one run in a band passed through and a walk from a predicted band were tried or
       weighed and not taken.
     - lock bench cpu_min: 10.34, 11.99 and 13.61 CPU minutes at tt, ss and ff, with the band,
       lock vctrl and Kv as before (ff: 2.6703 against 2.6715 GHz/V from the bracketing points
       on transistors).

Drawn ring cells
----------------

These rows cover the drawing of the ring's two leaf cells and the configuration of kind analog
that judges them on their extracted layouts.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - ecl_inv and combiner had no layout, so no DRC, LVS or extracted netlist existed, and every
       bench simulated the schematics with estimated wire loads.
     - serious
     - One Magic script for each cell over the kit's devices (KLayout PCells and the kit's
       npn13G2 cell, read read-only), with mirrored differential wiring and the tail, rail and
       collector wires sized for 1.27 mA, the stage current at band 7, ss and 125 °C.
     - drc, lvs and pex of signoff/ring.toml: no violation in the kit's deck, 18 and 26 devices
       matched, 148.5 and 180.4 fF of wiring.
   * - Y2
     - The drawn ring's top frequency at band 7 and C = 0.1 was not measured.
     - serious
     - The ring bench on the two extracted cells, with the band DAC, converter and bias on
       their schematics and the divider and buffer inputs on the tap, C set through the
       converter from a slow vctrl ramp.
     - ring_top at tt, ss and ff (ring bench, extracted, fingers joined), lowest 3.94 GHz at
       ss against 3.6.
   * - Y3
     - No planted fault covered the layout.
     - moderate
     - tests/faults/layout_tail_strap_open.patch cuts ecl_inv's tail strap short of the
       emitter bar; its build redraws the cells from the scripts.
     - faults of signoff/ring.toml: caught by lvs:ecl_inv.

Model and osc bench time
------------------------

This row carries V5 further for the model and osc benches. It was worked on them at tt, ss and ff
on the schematic, with ``signoff sim`` on a machine shared with other runs, where equal runs
differed by up to 20 % in CPU time.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V5
     - The model bench took 16.07, 24.78 and 16.97 CPU minutes at tt, ss and ff (sim runs of
       f72ca02), of which the noise budget took 3.93, 3.61 and 3.52, against 12 for the block runs
       and the behavioural loop and 5 for the noise budget. The oscillator's runs took 6.09, 15.53
       and 8.07 of it. Every oscillator run solves a cold operating point, which at ss steps gmin in
       every run and took 9 to 10 of the 12 CPU seconds of a 4.2 ns run with the default solver.
     - serious
     - The band runs use the KLU solver, and once a band run at the corner has stepped gmin, the
       later ones skip the plain Newton iterations and step gmin by 3. Starts with ``uic`` from a
       supply ramp or from a stored state, the same options in the converter's sweeps, KLU in the
       sweeps and the model bench's other decks, and reltol 1e-3 were measured and not taken (note
       on the model bench's CPU time).
     - model bench ``cpu_min``, ``cpu_noise_min`` and ``cpu_oscillator_min``: 13.25, 18.39 and
       15.71, of which the noise budget 3.17, 3.41 and 3.43 and the oscillator's runs 4.66,
       9.68 and 7.28 (sim runs of 1e2b25f at tt and 5401498 at ss and ff). The block runs and
       the behavioural loop took 10.08, 14.98 and 12.28, so ss and ff stay over 12 and stand in
       ``signoff/pending``. Bandwidth, margin and jitter moved by at most 0.05 % at each corner.
       osc bench ``cpu_min``: 3.36, 5.17 and 5.85 (sim runs of ad14650) against 3.78, 9.29 and
       6.43, with every figure within 0.03 %.

Noise budget: edges and converter current
-----------------------------------------

These rows carry the budget's remaining sources and L7 and P4 further. Figures are estimates
from .noise and the impulse sensitivity function (jitter) on the schematic, from the model bench
run by ``signoff sim`` at ss and ff and its noise budget run on the model bench's block figures
at tt, and blk_vtoc and the osc bench on the same cells at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The budget left out the reference path, the detector and the dividers (1.0 ps in the
       plan), so the printed total summed seven sources only.
     - moderate
     - Edge decks hold each node of the reference, divided and tap-to-divided edges at its
       crossing, take its noise current and admittance from ``.noise``, and turn the voltage
       left at the threshold into timing by the slope. Each edge is sampled once a reference
       period, its white variance folded below half the reference. The three sources give
       0.03 to 0.04, 0.13 to 0.35 and 0.14 to 0.25 ps at tt, ss and ff.
     - Model bench jitter_reference, jitter_detector and jitter_divider at each C and corner.
   * - L7
     - The converter, the combiner's split and vmid gave 2.74 to 3.98 ps together against their
       2.0 ps share.
     - moderate
     - Attempt 2, the converter at four times its current with a quarter of R_E and the first
       cut's current densities, and attempt 3, the combiner's diodes at twice the converter's
       current; both kept the osc bench's operating points at ff. The three give 1.43 to 2.32 ps
       at tt, ss and ff; the share is met at C = 0.1 and 0.9 and missed at C = 0.5 (2.32, 2.07
       and 2.30 ps at tt, ss and ff). Three attempts are recorded, so the row stays in pending
       with its best figure.
     - Model bench jitter_converter, jitter_combiner and jitter_vmid; the note on the
       converter and combiner diodes.
   * - P4
     - The diodes at their first current and the converter's output mirrors.
     - moderate
     - The diodes run at 480 uA (R9 at 0.96 kohm), the converter's mirror diodes at the pair's
       120 uA a side and its output mirrors at twice that. The split at C = 0.5 fell from 2.42,
       2.56 and 2.84 ps at tt, ss and ff to 1.71, 1.47 and 1.72 ps. The lower pair Q5 and Q6,
       at the ring's tail current, are now a large part of it.
     - Model bench jitter_combiner at each C and corner.

Combiner's diode resistor in the layout
---------------------------------------

This row carries Y1 and Y2 further after P4 shortened R9 in the schematic. It was worked with
``make layout``, ``make merged`` and ``signoff run -j 2 signoff/ring.toml`` on the extracted
cells.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y4
     - The drawn combiner kept R9 at 29.35 um after the schematic's 3.67 um (0.96 kohm, diodes
       at 480 uA), so the layout no longer matched and ``make merged`` failed.
     - serious
     - R9 redrawn as a straight rppd of 1 x 3.67 um with its k end in place, and its wire to
       the gnd rail 0.6 um wide for 480 uA. Nothing else in the cell moved.
     - drc, lvs and pex of signoff/ring.toml: no violation, 26 devices and 14 ports matched,
       175.8 fF of wiring, 2635 um2; ring_top lowest 3.96 GHz at ss against 3.6.

Review of the built IP
----------------------

This round read the signed-off IP and ran checks of its own that share no code with the project
(detector at five corner points, a linear loop model against the lock bench's ten cycles, twenty
single-line slips in the RTL, temperature drift after calibration, the ring's noise at C = 0.1),
against one clean-clone CI run. The detector's statements, the loop's step and the drift held.
The rows below are the cases that it found.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The jitter row was judged at the lock point nearest each C rather than at C itself, so
       the point named 0.9 lay at C = 0.72 at ss and the point named 0.1 at 0.19 at ff. A
       locked loop drifts to any C of its band, and the oscillator gain is lowest at the ends.
     - serious
     - The noise budget runs the ring at C of exactly 0.1, 0.5 and 0.9, in the band whose output
       lies nearest a settable N times 125 MHz, with the oscillator gain measured there on
       transistors and the loop at that N and its pump code (:doc:`noise`). The CI run of e32cfff
       puts every point within 0.001 of its C.
     - Model bench rows jitter and jitter_stretch; ``jitter_c01_c``, ``jitter_c05_c`` and
       ``jitter_c09_c`` printed with band, N and offset at every corner.
   * - K2
     - At the passive crossings the combiner's tail sink sat 0.075 and 0.137 V below V_DS,sat,
       the band DAC had no operating point at ss with -40 C, and every block bench but blk_dac
       ran on an ideal 20 uA where the bias cell gives 14.5 to 33.2 uA.
     - serious
     - The band DAC's level shifters keep one cross-coupled pull-up and a weak pull-up with its
       gate on gnd on the other side, so they have one state for each input and the DAC's
       operating point is found at ss with -40 C. blk_dac feeds the combiner's diodes from the
       converter on the bias cell, as the IP does, so the diode line rises with the tail: the sink
       keeps 0.143 V or more over V_DS,sat at every crossing. Every block bench takes its currents
       from the bias cell. That run found the ring's swing, the converter's window, the buffer's
       swing and the pump's UP source following the bias cell's 1/(mu R^2) current, which
       ``signoff/pending`` lists with their figures.
     - Rows of ``benches/crossings.toml`` judged by ``make crossings``, figures in
       :doc:`crossings` from the run of 5fa237a (schematic).
   * - K3
     - The logic bench had no case for a reference that returns with a single edge after an
       outage, for lor_seen across a read of another register, or for an outage of three lock
       windows with the hold set and shorter than the 3 us close.
     - moderate
     - Cases K3_single_edge, K3_return_timeout, K3_lor_seen_read, K3_outage_windows and
       K3_outage_burst, each with its own expected outputs (:doc:`logic`).
     - Logic bench, 51 checks in the run of 95dbe41; the planted fault
       logic_count_from_hold is still caught.
   * - K4
     - The lock plot showed an older 1.5 us schematic run, the phase-noise plot a point that the
       cited run does not have, the tuning plot was labelled schematic, and the routed-logic
       picture was 1.9 MB.
     - minor
     - ``make plots RUN=... COMMIT=...`` draws every committed plot from one CI run, names that
       run and the netlist kind in its title, and keeps each PNG under 200 kB.
     - README and datasheet captions; tests of bogvco.plots; file sizes.
   * - K5
     - The wide variant as first sketched switched its second combiner with a register bit, which
       costs the basic ring about one stage delay at C = 0 and its top frequency at ss.
     - serious
     - A build variant with its own configuration and limits. The basic ring is unchanged.
     - Not built yet; the wide rows and cells stand in ``signoff/pending``.
   * - K6
     - After a missing reference edge at ff, a check of its own judged the pump's current on its
       magnitude, late kicks included, and gave a stop 2.64 ns after the divided edge, where the
       detector bench gave 1.54 ns.
     - minor
     - The detector bench judges the magnitude until the next clock edge and fails on a window
       shorter than 6 ns. The 2.64 ns was traced to trapezoidal ringing after the cut, which
       carries no net charge (note on the pump stop judged on the current's magnitude, with its
       waveform). The bench's 1.54 ns stands.
     - Detector bench row detector_pump_stop at ff; unit tests of the stop measure.
   * - K7
     - The buffer's block testbench gives 400.1, 433.0 and 381.6 mVpp at tt, ss and ff on the
       schematic, and no row judges the output swing.
     - moderate
     - The buffer's tail sized for 400 mVpp at ff and 3.6 GHz with its drawn wires, judged by the
       outbuf configuration.
     - Not built yet; outbuf:spec:outbuf_swing and cell-outbuf stand in ``signoff/pending``.
   * - K8
     - wide stayed set after acquisition, because long pulses alone clocked its flops, so some
       starts never locked at ff.
     - serious
     - A report flop takes the long-pulse flops as each cycle ends, and they clear between
       pulses.
     - Row detector_wide_clears; model cold_start.

Review of the plan beyond the specification
-------------------------------------------

This round read the plan's repairs, drawn blocks and wide variant with the built design's
figures and worked them by arithmetic. No simulation was run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - The wide ring's span of 1.94 comes from a law that gives the combiners no delay. With the
       second combiner's stage delay it is about 1.73, and the basic bands give 1.77 at tt,
       against the row's 1.8.
     - serious
     - Slow the x paths by about 25 % with dummy load, and budget the span with the combiners'
       delays on schematic cells before drawing.
     - Not built yet; wide:spec:band_span in ``signoff/pending``.
   * - Z2
     - The same stage makes band 7 at C = 0.1 run 1.375 times slower, so the ss top of 3.963 GHz
       falls to about 2.88 GHz, and more tail current from the DAC does not help in the drawn
       cells.
     - serious
     - Wide inverter and combiner cells of their own, with loads that hold 300 mV at about 1.25
       times the current at the top codes and sinks sized for it.
     - Not built yet; wide:spec:band_cover_high and cell-vco_wide in ``signoff/pending``.
   * - Z3
     - The wide benches at the plan's figures come to about 78 CPU-minutes against 45, and CI
       with the drawn CML path passes 250 CPU-minutes.
     - serious
     - One transient per band with vctrl stepped through the three values of C, the wide model
       taking its gain points from the same runs, and every new bench budgeted from measured
       figures.
     - Not built yet; the README's CPU table gives each bench's CPU of the CI run.
   * - Z4
     - The wide configuration had no holdover, flag or relock row, while its leakage and pump
       kick give 1.05 to 1.15 % against 1 %.
     - serious
     - Holdover, flag and relock rows in the wide limits, and pump codes that keep the bandwidth
       below about 4.2 MHz at the ff lock points.
     - Not built yet; wide:spec:holdover, wide:spec:lor_flag and wide:spec:relock in
       ``signoff/pending``.
   * - Z5
     - The bring-up code writes ICP per N and cannot tell which variant it drives.
     - moderate
     - STATUS bit 5 reads the variant, and the bring-up code keeps a table of pump codes for each.
     - Not built yet; stands with the wide variant in ``signoff/pending``.
   * - Z6
     - The buffer's 8 mA into 25 ohm gives exactly 400 mVpp before loss, 379 mVpp with a
       back-termination 10 % low, and about 290 mVpp at the crossings' lowest bias.
     - moderate
     - Size the tail with margin (about 10 mA) or set it from a replica of the back-termination.
     - Not built yet; outbuf:spec:outbuf_swing in ``signoff/pending``. The crossings run gives
       the schematic's swing on the bias cell (:doc:`crossings`).
   * - Z7
     - The nearest multiple of 125 MHz at ss and C = 0.9 (2.625 GHz) is N = 21, which the
       divider cannot set.
     - minor
     - The budget takes the nearest settable N (even, 20 to 28), prints the offset from N times
       125 MHz and uses Kvco/N at that C. At ss and C = 0.9 the run of 583665b takes band 7 and
       N = 20 with an offset of +4.10 %.
     - Model bench, ``jitter_c09_n`` and ``jitter_c09_offset_pct`` at every corner.
