Logic
=====

The logic is synthesisable SystemVerilog in ``rtl/`` (top module ``bogvco_logic``). It runs on
the rising edge of the 125 MHz reference, and its loss-of-reference watchdog runs on both edges
of the divided clock halved, so the watchdog keeps running when the reference stops. Every
crossing between the domains is a two-flop synchroniser, an event toggle or a request and
acknowledge pair, and each clock domain releases its own reset through two flops. The few
flops on the falling reference edge release on a falling edge of their own. Every output is a
flip-flop or a gate of flip-flop outputs, so no input reaches an analog block without a register
between.

``make logic`` lints ``rtl/`` with ``verilator --lint-only -Wall`` and maps it with Yosys
(``read_slang``) onto the kit's typical Liberty (``sg13g2_stdcell_typ_1p20V_25C``). The mapping
fails if a latch is inferred. The kit has one flip-flop with an asynchronous reset
(``sg13g2_dfrbpq_1``), so set values and falling-edge clocks are legalised onto it with inverters,
and Yosys ``autoname`` names each cell after the net it drives. The mapped netlist has 1185 cells
and 275 flip-flops on 22 077 um\ :sup:`2` (Yosys ``stat``, build/logic/stat.txt).

Ports
-----

``ref`` is a keyword of SystemVerilog, so the RTL declares that port as the escaped identifier
``\ref``. Its name in the netlist is still ``ref``. ``align`` is the last port.

========  ====  ===========================================================================
Port      Dir   Function
========  ====  ===========================================================================
ref       in    125 MHz reference, the logic's clock (rising edge)
rst_n     in    asynchronous reset, active low
div       in    divided clock from the pulse-swallow counter (rising edge is the divided edge)
hold      in    the pfd cell's hold flop
wide      in    the pfd cell's long-pulse report of its last completed cycle
sclk      in    SPI clock, mode 0, at most 15 MHz
csn       in    SPI chip select, active low
mosi      in    SPI data in
miso      out   SPI data out
lock      out   lock flag
lor       out   loss-of-reference flag, from the watchdog's own domain
band      out   band DAC bits [2:0]
icp       out   pump code [2:0], Icp = (4 + code) 6.25 uA
s         out   swallow count [2:0], N = 2 (10 + S)
preset    out   vctrl driven to vmid through the pump's preset follower
off       out   pump tri-stated (the pfd cell ORs it with hold)
arm       out   arms the pfd's hold flop
clr       out   clears the pfd's hold flop and its UP and DN flops
en        out   output gate state, retimed by the output buffer on the ring clock
align     out   holds the swallow counter at its terminal count for an in-phase relock
========  ====  ===========================================================================

The values at reset are band 4, icp 4, s 2, preset, off and clr high, and lock, lor, arm, en,
align and miso low.

In the behavioural loop the logic is reached through ``model/logic_cosim.sv``, whose output
vector carries align in out[0], en in out[1] and every other output one bit above its place
before align existed. ``model/loop.sp`` lists ``align_d`` as the last node of the logic's outputs.

Registers
---------

SPI frames are 16 bits, MSB first: a read bit (1 for a read), seven address bits and eight data
bits. The reference oversamples sclk and mosi through two flops, so the registers answer only
while the reference runs. Data are taken on the rising sclk edge. A read returns its byte on miso
from the falling edge after the eighth bit. miso changes at most three reference cycles (24 ns)
after a falling sclk edge, inside the 33 ns half period at 15 MHz. A write takes
effect at the sixteenth rising edge. csn clears the receiver asynchronously and the receiver is
released two reference cycles after csn falls, so a frame cut by csn or by a stopped reference is
discarded. A frame cut by a stopped reference is discarded even when the reference returns inside
the next frame, which is then discarded too.

=======  ======  ==============================================================  =====
Address  Name    Bits                                                            Reset
=======  ======  ==============================================================  =====
0x00     CTRL    0 start, 1 out_en, 2 band_force, 3 lor_gate, 4 restart           0x03
0x01     NDIV    2:0 S, N = 2 (10 + S); a write above 4 is stored as 4            0x02
0x02     ICP     2:0 pump code                                                    0x04
0x03     BAND    2:0 band; the search writes its result here                      0x04
0x04     STATUS  0 lock, 1 lor, 2 cal_fail, 3 busy, 4 lor_seen (read only)        0x00
=======  ======  ==============================================================  =====

restart reads 0 and starts the sequence once. start is a level: while it is 0 the sequence
waits with the gate closed and off, preset and clr asserted, and setting it starts the sequence.
NDIV and ICP are shadow registers whose values reach s and icp only inside the sequence, so a
write never retunes a live output. BAND reaches the band DAC only inside the sequence as well,
and a value written while a search runs is overwritten by its result. busy is set from the start
of the sequence until lock or cal_fail. lor_seen is set by every flag, even one that the watchdog
has already cleared, and clears when STATUS is read. Any other address reads 0 and ignores
writes.

Start-up sequence
-----------------

The sequence starts at reset release (start resets to 1), on restart and when start is set. A
restart during a sequence starts it again from the beginning. The cycle of the command closes the
gate (en falls) and drops lock and arm. One reference cycle later off, preset and clr rise and
the band is set to 4 (or BAND with band_force), so no band, preset or pump change reaches a live
output. Clearing start in lock follows the same order: en falls on the cycle of the command and
off, preset and clr rise one cycle later. s and icp take NDIV and ICP two cycles after en falls.
clr is high from reset through the whole sequence, so a hold that powers up set is cleared before
the pump is first enabled.

After 16 settling cycles a binary search sets the band bits from the top. Each step sets the
trial bit, waits 8 cycles, counts divided edges over 32 reference cycles, and keeps the bit when
the count is below 32. The verdict waits 4 more cycles, because the lor event reaches the
reference domain up to three cycles after the count. A step in which lor was seen, in its wait,
count or those 4 cycles, is discarded and counted again with the same band, because the divided
edges keep coming while the reference-domain window is frozen. An end code (0 or 7) is counted
once more. The next higher band, if there is one, is then counted too, and it is kept only when
its count lies strictly nearer 32 than that of the searched band. The kept band is written to the
band DAC and to BAND while the preset is still high, and off, preset and clr fall together 8
cycles later. With band_force the sequence goes from the settling cycles straight to release.

======================================  ======  =======
Step                                    Cycles  Time
======================================  ======  =======
gate closed before the first change     1       0.008 us
settling, preset held                   16      0.128 us
three search steps (8 + 32 + 4 each)    132     1.056 us
end code counted again (0 or 7)         44      0.352 us
next higher band (codes 0 to 6)         44      0.352 us
kept band settled, preset held          8       0.064 us
release, bands 1 to 7                   201     1.608 us
release, band 0                         245     1.960 us
earliest lock after release             132     1.056 us
cal_fail after release                  2052    16.42 us
======================================  ======  =======

Each step discarded for lor adds 44 cycles.

Divided-edge count
------------------

The divided edges are counted by an 8-bit Gray counter on the divided clock. The Gray value is
sampled through two flops on the falling reference edge, which lies 4 ns from a divided edge in
lock (a rising-edge sample there would read n or n + 1 at random). That sample is registered
again on the rising edge, converted to binary, and the binary count is registered on the rising
edge before any subtraction. No logic therefore has half a cycle, and the search and the lock
detector read the same register, so every window is 32 cycles long for both.

Lock
----

After release the lock detector runs windows of 32 reference cycles. Its verdict on a window
comes four cycles after the window closes, because the hold, wide and lor synchronisers lag by up
to three cycles, and a hold, wide or lor seen in those four cycles marks the window too. Lock is
declared when four consecutive windows count exactly 32 divided edges and wide is never seen in
them. While locked, the count less 32 accumulates across windows, and lock drops when the sum
reaches +2 or -2. A window in which the hold or lor is seen is discarded and zeroes the
accumulator. Three counted windows in a row in which the hold was seen and lor was not drop lock,
close the gate and disarm the hold, because a divided clock that runs ahead by more than the
hold's trip every few cycles is a frequency error that the hold hides. The windows count
reference cycles, so an outage adds no window however long it lasts, and a window that sees lor
is never a held window even when it sees the hold. The lock state is cleared at every flag, and a
long outage clears it too. The lock output is the lock state gated by the
watchdog's lor, so it drops at the flag while the reference-domain logic is stopped. cal_fail is
set when no lock follows within 64 windows of release, and then the gate stays closed until the
next sequence.

Output gate and hold arming
---------------------------

The gate state opens when lock is declared while out_en is set and cal_fail is clear. It closes
at the start of a sequence, when out_en is cleared, on cal_fail, when lock drops by the
accumulator or by three held windows, after a long outage, and when no lock follows within 64
windows while the gate is open. A short outage clears the lock state but leaves the gate open
through the outage and the relock that follows, unless lor_gate is set, in which case en falls
with lor itself.

The hold is armed when lock is declared and stays armed through a short outage and its relock,
so a second outage during that relock is caught by the hold like the first. arm falls at the
start of a sequence, when lock drops with the reference present, on the 64-window timeout and at
the long outage's gate close.

Watchdog
--------

A two-bit Gray counter on the falling reference edge divides the reference by 4. Its value
changes every reference period (each bit holds 16 ns), 4 ns from the divided edges in lock. The
watchdog clock is a toggle flop on the divided clock, and the Gray value is sampled on both of
its edges, so a sample is taken at every divided edge. Each sample is taken again on the opposite
edge as its synchroniser, which costs one sample interval. lor is set on the edge at which six
samples in a row are equal. The flag therefore comes more than seven and at most eight sample
intervals after the last change of the Gray value, which is the last falling reference edge. In
lock that is 7.0 reference periods after the last edge when the reference stops high and 7.5
when it stops low. The sample interval scales with the divided clock, so the flag comes at most
8 / r periods after the last edge with the divided clock at r of its target (14.55 periods at
0.55, 5.7 at 1.4). A running reference changes the value every period, which at 1.4 of the
target leaves at most two equal samples in a row, so it never flags. The stale count starts
three watchdog cycles after the watchdog's reset, because the first comparisons hold reset
values.

The hold is synchronised into the watchdog too. When the hold sets or lor rises, whichever comes
first, the watchdog waits three cycles to flush stale values, then counts changes of the Gray
value. After two changes it pulses clr for one watchdog cycle (16 ns), clears lor and raises
align, whether or not lor was set, so the pump is re-enabled without a new search. off is the
sequence's off ORed with lor, so the pump is tri-stated from the flag even though the
reference-domain logic has no clock. Each flag also toggles an event line, so the reference
domain sees a flag that the watchdog cleared before the reference returned.

The change count advances at most once a watchdog cycle (two reference periods in lock), so two
falling reference edges in one cycle count as one change. A return shorter than two changes,
such as a single reference edge, raises no clr and no align and leaves lor set, so the gate
closes 3 us after the flag as for a long outage. A counted change stays counted until the clear,
so after a return of one change the reference's real return ends the outage at its first change.

Once lor has lasted 187 watchdog cycles from the flag (3.0 us at 16 ns), the gate closes (en
falls at once, and the reference domain closes its gate state and disarms the hold when it runs
again), and one watchdog cycle later preset holds vctrl at vmid. The two changes that end such an
outage clear the preset but raise no align, so the relock is a full acquisition from vmid with
the hold disarmed and the output gated, and the gate opens again on lock. The watchdog keeps the
gate closed until the reference domain acknowledges the close.

Relock alignment
----------------

align rises on the watchdog edge that clears the hold after its two changes, after a short
outage or a single missing reference pulse, and never after a long outage. The reference domain
acknowledges it through two flops, and align falls at the second reference edge after it rose,
within three reference cycles (16 ns measured in R8_single_miss). If the reference has stopped
again, align stays high until it returns, and the watchdog withdraws the request when the next
hold or flag starts a new count. A new align edge waits until the last one is acknowledged, so
the clear that raises it can come a few cycles late after a reference that returned only
briefly.

The swallow cell holds its counter at the next terminal count after align rises and releases it
on a reference edge, so the first divided edge after the relock follows a reference edge by the
divider's latency. The logic bench's loop model releases the counter only on a reference edge
that finds it held (or after its own 12 ns). A cell that lets a reference edge between the rise
of align and the terminal count release the hold in advance starts the relock at a random phase
within a divided period. In the loop model that gave holds in three windows in a row after a
return, with the gate closed by the hold rule (note ``align-release-before-hold``).

Timing
------

``make logic-sta`` runs OpenSTA (``sta``, script ``rtl/sta.tcl``) on the mapped netlist
(build/logic/bogvco_logic_cells.v) with the kit's typical and slow Liberty. The clocks are ideal:
ref and div at 8 ns, and the watchdog clock generated at div/2 on the toggle flop's output, the
three in asynchronous groups. Inputs have 0.2 ns transitions and outputs a 10 fF load. The target
fails if a worst slack is negative or missing, and the reports are written to
build/logic/sta_CORNER.txt. The netlist has no wire loads, no clock tree and no buffering of high
fanout, so these figures are a lower bound on what a placed design will show.

=====================================================  ==============  ===============
Worst slack (ns), OpenSTA on the Yosys netlist          typ 1.20 V      slow 1.08 V
                                                        25 C            125 C
=====================================================  ==============  ===============
setup, worst of every check                             3.735           2.075
recovery, reference reset to its 185 flops              3.96            2.08
ref falling to rising edge, Gray sample, no logic       3.74            3.57
ref rising to rising edge, worst data path (SPI)        5.89            4.71
watch clock, worst path (falling to rising edge)        6.76            6.06
div clock, Gray counter                                 7.01            6.44
hold, worst of every check                              0.184           0.289
=====================================================  ==============  ===============

The first mapping of this logic released the falling-edge flops from the rising-edge reset
synchroniser, whose unbuffered fanout left half a cycle for their recovery: -2.44 ns at slow and
-0.40 ns at typical (note ``logic-sta-recovery``).

Logic bench
-----------

``python3 -m bogvco.logic`` runs ``make logic``, builds the bench with Verilator (``--binary
--timing``, C++ at -O2) and the reset test with Icarus, runs both and prints ``failures``,
``cases``, ``unknown_outputs`` and ``cpu_min``, with one ``miss = NAME`` line on stderr for each
failed check. A line of either log that it cannot parse, a missing summary, a crash or a non-zero
exit makes it fail.

The Verilator bench (``tb/bogvco_tb.sv``) closes the logic's loops around a loop model
(``tb/loop_model.sv``) advanced once per 8 ns reference slot. The reference and divided edges are
placed at their own times within each slot. The ring follows f = 1/((6 + 4C) Td) with the Td per
band of the first loop's osc bench at tt (schematic) and a scale that each case sets. A case can
instead hold the divided clock at a fixed share of its target. The converter is a piecewise-linear
C against vctrl built from the band 4 slopes of that bench, C = 0.5 at vmid (1.4977 V). The
detector resets 0.2 ns after its second edge, its hold sets when DN is still high 2 ns after a
divided edge while arm is high and clears only on clr. wide is taken at each reset, high when
the first edge of the cycle led the second by more than 0.7 ns and low otherwise, and clr clears
it. The pump gives 46.6 uA at code 4, scaled as (4 + code)/8,
and is tri-stated by off or hold. The filter is R = 3.8 kohm, C1 = 54 pF and C2 = 3.4 pF, solved
exactly between slots, and preset drives vctrl to vmid while C1 follows through R. The divider
is a phase accumulator, held at its terminal count after align rises until a reference edge or
12 ns release it, with the first divided edge 1 ns after the release (a setting of the bench, not
a measured latency). The logic's ref and div inputs pass through delays of their own, which one
case sets to offsets and jitter. The 1 ms outage is simulated in full, with the divided clock
running through it. Every wait in the bench gives up after a bound and the whole bench stops at
10 ms of simulated time, so a broken case fails its check instead of hanging.

The Icarus test (``tb/reset_test.sv``) drives rst_n low and then high with every other input
unknown, and counts the output bits that are X or Z.

The figures below come from one run of ``python3 -m bogvco.logic`` at commit 118ad73 from a
clean build (the loop model, 51 checks, 0 failures, 0 unknown outputs), which took 1.08
CPU-minutes in all, most of it the build of the bench with one compile job; the Verilator bench
itself runs in under 1 s. Every figure is from
the loop model, not from a transistor netlist.

=====================  =========  ==========================================================
Check                  Finding    Case and result
=====================  =========  ==========================================================
cold_start_n24         R5, L1     reset with the hold set at power-up, lock 3.19 us after release at band 4
reset_no_flag                     reset released at 16 phases, no flag and no align
restart_n20            R5         N = 20 by restart, lock 3.14 us after the command
restart_n28            R5         N = 28 by restart, lock 3.14 us after the command
cal_fail               R3         ring 0.40 of nominal Td, cal_fail set, lock and en never rise
R1_steady_lock         R1         10 us of lock, no flag, no hold, no clr, no align
R2_flag_time           R2, V6     stops after each of the eight edges of the watchdog's cycle in lock, flag 7.02 to 7.53 periods after the last edge, more than 7 and at most 8 samples after the last Gray change
R3_band7               R3         N = 28 with Td 1.2 of nominal, search ends at band 7 and locks at C = 0.42
R3_band0               R3         N = 20 with Td 0.7 of nominal, search ends at band 0 and locks at C = 0.45
R8_single_miss         R8         one missing pulse, clr 126 ns after the hold, one align of 16 ns, lock and gate kept
S1_drift               S1         band 2 locked at C = 0.02, ring drifts 2 % slow, lock drops and the gate closes
S1_short_band          S1, G4     band 2 whose top is 0.05 % short: locks after its restart, held 91 windows at most, dropped by the accumulator (bound 127 windows)
S2_gate_held           S2         1 us outage, gate open throughout, relock
S2_lor_gate            S2         the same with lor_gate, en falls with lor and opens at relock
S3_shadow_ndiv         S3         NDIV written in lock, s and gate unchanged, restart closes en before s changes
S4_long_outage         S4, V2     1 ms outage, gate closed 16 ns before the preset, vctrl at vmid from 3.03 us after the flag, relock 1.30 us after the return with en, arm and align low until lock
S5_lower_band          S5         Td 1.0275 of nominal, band 4 kept, C = 0.44 against 0.66 in band 5
S5_upper_band          S5         Td 1.1004 of nominal, band 5 taken, C = 0.52 against 0.31 in band 4
S6_stale_changes       S6         reference stopped at four successive edges, no clr and no pump charge until it returns
L2_lag                 L2         1 ns reference lag in lock, wide seen, no hold, lock kept
F1_dn_stuck            F1         reference stopped high with DN stuck for 4 us, no pump charge after the hold, arm high at the flag and low from the long outage's close, relock
F2_search              F2         outage in the band search, the step is counted again and the loop locks
F2_relock              F2         outage in the armed relock after another, flag cleared, lock follows
F3_two_misses          F3         two single misses 5 us apart, lock and gate kept
F3_burst               F3         three missing pulses in a row, no flag, lock kept
F3_burst_five          F3, V6     five missing pulses hold the Gray value for 6 periods, which is flagged; gate open, no accumulator drop, relock
F3_outage              F3         2.5 us outage (the longest that keeps the gate open), gate held open, relock
F4_vmid_preset         F4         lock at C = 0.30, vctrl held for 2.9 us after the flag, preset 3.02 us after it
F6_cut_frame           F6, G4     frames cut by outages, then every writable register written and read back in one sequence, cut frames and the frame the reference returns inside discarded
G4_csn_cut_frame       G4         a write cut by csn after twelve bits is discarded, the next frame is not merged
SPI_registers                     reset values, writes and reads of every register, clamp of NDIV, unused addresses, restart and lor_seen clearing
G1_hold_storm          G1         band 2 locked at C = 0.92, ring drifts 4 % fast, lock dropped by three held windows 2.41 windows after the first hold, gate closed, no flag
G2_count_offsets       G2, V1     divided edge at -1 to +1 ns of the rising reference edge in 0.1 ns steps with 50 ps of jitter, six windows each, all 126 counts 32, relock after exactly four equal windows
G3_gate_first          G3         restart and clearing start in lock at band 7 and band 0, en falls one reference cycle before band, preset, off and clr change
V2_second_outage       V2         second outage 0.5 us into the relock after a 1 us one, arm held through the relock, hold 2.0 ns after the divided edge, no pump charge after it, gate open, relock
V2_long_outage         V2         4 us outage at C = 0.30, en falls 3.00 us after the flag and 16 ns before the preset, arm falls with it, relock from vmid 1.80 us after the return with en, arm and align low until lock
W1_return_stop         W1         reference returns for 3 to 8 periods at eight phases and stops again, lor set 16 periods after the second stop with the divided clock running (where the first flag had been cleared, the new one came at most 9.2 periods after the second stop), relock each time, gate open
V6_search_055          V3, V6     stops at eight phases of the watchdog's cycle during the search with the divided clock at 0.55, flag at most 14.43 periods after the last edge
V6_search_065          V3, V6     the same at 0.65, at most 12.02 periods
V6_search_100          V3, V6     the same at 1.0, at most 7.90 periods
V6_search_140          V3, V6     the same at 1.4, at most 5.68 periods
V6_running_no_flag     V6         20 us of reference with the divided clock at 1.4 and at 0.55, no flag
W2_search_outage       W2         N = 28, Td 1.2: a 1 us outage in each of the four steps of the search, each counted again, lock at band 7
G4_restart_search      G4         restart at N = 20 during the search, the search runs again from its settling cycles, lock 3.20 us after the second command at the band of restart_n20
W3_band_settled        W3         over every sequence of the bench, the band last changed at least 64 ns before the preset opened
K3_single_edge         K3         a single rising or falling edge 104 to 132 ns after the flag, at four points of the watchdog's cycle: lor stays set with no clr, no align and no counter hold, both clocks run without a gap, hold and off stay set with no pump charge, en falls 3.01 us after the flag and before the preset, arm falls with it, relock from vmid at most 1.59 us after the return with en, arm and align low until lock
K3_return_timeout      K3         a return of three falling edges at eight points, stopped before the watchdog's clear: clr and align on one watchdog edge 20.4 to 28.4 ns after the last edge, the counter held at its terminal count and released by its own 12 ns time-out, longest divided-clock gap 20.6 ns, hold 2.0 ns after the first divided edge (93 fC of pump charge before it, none after), lor again 9.18 to 9.19 periods after the last edge (the counter's hold stretches one sample interval), en falls 3.01 us after that flag, relock from vmid
K3_lor_seen_read       K3         after a 300 ns outage and its relock, a BAND read leaves lor_seen set, STATUS reads 0x11 and clears it, an NDIV read leaves it clear, and STATUS then reads 0x01
K3_outage_windows      K3         0.8 and 2.0 us outages (3.1 and 7.8 windows) stopped at window cycles 1, 3, 16 and 31 with lor_gate clear: hold set at the flag, arm high throughout, lock falls with lor and returns within 1.44 us, en open throughout, no held window and no storm drop, divided error at most 0.92 % from the flag through the relock and 1.11 % before the flag
K3_outage_burst        K3         three 200 ns outages 32 reference cycles apart, so that three windows in a row see the hold and lor: no storm drop, gate open, arm high, lock falls at the first flag and returns 1.16 us after the last return, holdover error at most 0.33 %, 1.17 % in the relocks
G4_lock_windows        G4         all 154 lock declarations of the bench came after exactly four equal windows
=====================  =========  ==========================================================

G1_hold_storm locks at C = 0.92 rather than 0.90 because the bench's converter reaches C = 1.0,
so a ring 4 % faster than a lock at 0.90 is still within the band. From 0.92 the drift ends
0.7 % beyond the band's top, as S1_drift ends 0.7 % below its bottom.

The divided error before the flag in K3_outage_windows is the step across R from the one 2 ns DN
pulse after the missing edge, which relaxes with the filter's 12 ns and which the bogvco
architecture (Budgets) bounds below 4 %. The case holds it to 4 % and the error from the flag
through the relock to 1 %. In K3_outage_burst each return comes while the last relock still
settles, and the first UP pulses of each relock (the divided edge 1 ns behind the reference, a
setting of the bench) lift the relocks' error to 1.17 %. That case holds the holdover after each
flag to 1 %, as the specification's holdover row judges it, and the relocks to the 4 % of that
step.

No check is a listed miss.
