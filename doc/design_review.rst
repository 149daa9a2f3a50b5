Design review
=============

Two rounds of review found the cases below before design work, by reading the specification and
the bogvco architecture and working cases by arithmetic; no simulation was run in either round.
The first round's fixes are in the architecture, and the second round's in the description of the
logic. No limit was eased. The last column names the test or run that covers the case, or says
that the part is not built yet; such cases also stand in ``signoff/pending``.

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
     - Pending: logic bench and model run of steady lock with the watchdog armed.
   * - R2
     - The flag count left out the two-flop synchroniser and came 14.5 to 16.5 periods after the
       last edge.
     - serious
     - The count is set for 11 to 13 periods with the synchroniser, and at least 60 ns after the
       hold.
     - Pending: model lor_flag row, reference stopping high and low at 8 phases.
   * - R3
     - A search ending at band 0 or 7 with the count still wrong set cal_fail although C could
       still reach the target.
     - serious
     - The end code is measured once more and the loop closed there; cal_fail comes only from the
       64-window timeout. The DAC range is 2.17.
     - Pending: model cold start at ss, N = 28 and ff, N = 20; logic bench cases.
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
     - Pending: model cold_start row at every N.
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
     - Pending: logic bench and model case of one missing pulse.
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

Every case of this round is in the logic, which is not built yet. Each rule below is written into
the logic's description (:doc:`logic`) and the case stands in ``signoff/pending`` until the logic
bench and the model run that cover it exist.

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
       reaches two. Declaring lock also needs UP and DN pulses shorter than 2 ns through the four
       windows.
     - Pending: logic bench cases of a ring 2% slow and a band 0.5% short.
   * - S2
     - The output enable was out_en and lock, and lock drops while lor is set, so holdover gated
       the clock it was meant to keep.
     - serious
     - The output gate has its own state: opened by lock, held open through lor and the relock
       that follows unless lor_gate is set, closed by restart or ordinary lock loss. Holdover is
       measured at clk_p and clk_n.
     - Pending: model holdover row measured at the output pins.
   * - S3
     - Writing NDIV changed the divider at once, so the loop pulled the live, ungated clock before
       restart gated it.
     - serious
     - NDIV and ICP are shadow registers, loaded into the divider and pump only inside the
       start-up sequence after the output gate has closed.
     - Pending: logic bench case of an NDIV write in lock.
   * - S4
     - After a long loss of reference the filter leaked towards ground, and relock took over 3 us.
     - serious
     - Once lor has lasted 2 us, the preset follower holds vctrl at vmid until the reference
       returns.
     - Pending: model relock after a 1 ms outage.
   * - S5
     - The search kept the highest band counting below 32 at C = 0.5, which near a band edge
       could pick a band with almost no range left above it.
     - serious
     - After the search the next higher band is counted too and the count nearer 32 is kept.
     - Pending: logic bench check of the chosen C.
   * - S6
     - Two stale changes left in the watchdog's synchroniser cleared the hold with no reference
       present, and the pump ran again.
     - serious
     - Changes are counted only from three watchdog cycles after the hold sets.
     - Pending: holdover bench with the reference stopped at each of four successive edges.
