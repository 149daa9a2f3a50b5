bogvco datasheet
================

.. include:: datasheet_figures.rst
   :start-after: .. begin header
   :end-before: .. end header

bogvco is a transmit clock PLL for serial links on IHP SG13G2. It multiplies a 125 MHz reference
by N = 2 (10 + S), S = 0 to 4, and gives a differential CML clock from 2.5 to 3.5 GHz in 250 MHz
steps, with a lock flag and a loss-of-reference flag. The loop is integer-N with a reset-type
PFD and a current-steering charge pump. The oscillator is Walker's interpolating ECL ring (Walker,
A Monolithic High-Speed Voltage Controlled Ring Oscillator, section 3). A three-stage and a
five-stage ring share their inverters, and a Gilbert combiner weights the two by C, so that
f = 1 / ((6 + 4C) Td). A converter turns the control voltage into C, and a three-bit band DAC
scales every tail current of the ring to move Td between eight bands. The SystemVerilog logic
holds the SPI registers, searches the band at start-up, detects lock, and flags and rides out a
lost reference.

The HBT ring, the CML dividers, the pump and the output buffer run from vcc (2.5 V), and the
detector and logic from vddl (1.2 V), each within 5 %, from -40 to 125 °C.

.. code-block:: text

   ref (50 ohm) -> pfd -up/dn-> lvlshift -> cp -> lpf -vctrl-> vtoc -C-> combiner
                    ^                                                      |
   div <- swallow <- cml2cmos <- div23 <- div2 <- tap <- ring (ecl_inv x5, combiner, band_dac)
                                                  tap -> outbuf (enable retimed) -> clk_p, clk_n
   bias (beta multiplier) -> every tail, pump unit current, converter, vmid
   logic (reference clock): SPI, start-up, band search, lock detect
   watchdog (divided clock halved): loss of reference

Pins
----

The IP is the analog top level ``pll`` (``spice/pll.sp``) and the logic ``bogvco_logic``
(``rtl/``). Its pins are these.

.. list-table::
   :header-rows: 1
   :widths: 16 8 26 50

   * - Pin
     - Dir
     - Level
     - Function
   * - ref
     - in
     - 1.2 V CMOS, through 50 ohm
     - 125 MHz reference, clock of the logic and input of the PFD
   * - clk_p, clk_n
     - out
     - CML from vcc, 50 ohm back-terminated
     - output clock, 50 ohm to vcc on each side outside the IP
   * - lock
     - out
     - 1.2 V CMOS
     - lock flag
   * - lor
     - out
     - 1.2 V CMOS
     - loss-of-reference flag
   * - rst_n
     - in
     - 1.2 V CMOS
     - asynchronous reset, active low, held low for 1 us after the supplies are valid
   * - sclk, csn, mosi
     - in
     - 1.2 V CMOS
     - SPI, mode 0, sclk at most 15 MHz
   * - miso
     - out
     - 1.2 V CMOS
     - SPI data out
   * - vctrl
     - out
     - analog
     - control voltage on the loop filter, for observation only
   * - vcc, vddl, gnd
     - supply
     - 2.5 V, 1.2 V, 0 V
     - vcc for the HBT and CML blocks, vddl for the detector, counter and logic

The output swing is 400 mVpp differential at tt (433 at ss, 382 at ff) in the block testbench
blk_outbuf (``signoff sim signoff/bogvco.toml blk_outbuf --corner X``, schematic, run outside
CI and not part of the run below).

The analog top level and the logic meet on the signals below. The logic's outputs are all
flip-flops or gates of flip-flops, so no input reaches an analog block unregistered.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Signal
     - From
     - Function
   * - band0..2 (band)
     - logic
     - band DAC code, bit 0 first
   * - icp0..2 (icp)
     - logic
     - pump code, Icp = (4 + code) 6.25 uA
   * - s0..2 (s)
     - logic
     - swallow count, N = 2 (10 + S)
   * - preset
     - logic
     - drives vctrl to vmid through the pump's preset follower, bypasses the band DAC's tail filter
   * - off
     - logic
     - tri-states the pump (the pfd cell ORs it with hold)
   * - arm, clr
     - logic
     - arm the PFD's hold flop, and clear it with the UP and DN flops
   * - en
     - logic
     - output gate, retimed by the output buffer on the ring clock
   * - align
     - logic
     - holds the swallow counter at its terminal count until a reference edge, for an in-phase
       relock
   * - div
     - pll
     - divided clock, rising edge is the divided edge
   * - hold
     - pll
     - PFD hold flop, set when a reference edge is missing
   * - wide
     - pll
     - PFD long-pulse report

The ``.subckt pll`` port order is vcc vddl gnd ref rst_n band0 band1 band2 icp0 icp1 icp2 s0 s1
s2 preset off arm clr en clk_p clk_n div hold vctrl wide align, and ``bogvco_logic`` lists ref
rst_n div hold wide sclk csn mosi miso lock lor band icp s preset off arm clr en align.

Registers
---------

An SPI frame has 16 bits, MSB first: a read bit (1 for a read), seven address bits and eight
data bits. Data are taken on the rising sclk edge, and a write takes effect at the sixteenth. A
read returns its byte on miso from the falling edge after the eighth bit. The reference
oversamples sclk, so the registers answer only while the reference runs, and a frame cut by csn
or by a stopped reference is discarded.

.. list-table::
   :header-rows: 1
   :widths: 10 10 60 10

   * - Address
     - Name
     - Bits
     - Reset
   * - 0x00
     - CTRL
     - 0 start, 1 out_en, 2 band_force, 3 lor_gate, 4 restart (reads 0, starts the sequence once)
     - 0x03
   * - 0x01
     - NDIV
     - 2:0 S, N = 2 (10 + S), a write above 4 is stored as 4
     - 0x02
   * - 0x02
     - ICP
     - 2:0 pump code, written per N by the host
     - 0x04
   * - 0x03
     - BAND
     - 2:0 band, the search result or the forced band (band_force)
     - 0x04
   * - 0x04
     - STATUS
     - 0 lock, 1 lor, 2 cal_fail, 3 busy, 4 lor_seen (read only, lor_seen clears on read)
     - 0x00

NDIV, ICP and BAND are shadow registers. Their values reach the divider, the pump and the band
DAC only inside the start-up sequence, after the output gate has closed, so a write never
retunes a live output. Any other address reads 0 and ignores writes.

Operation
---------

At reset release the start-up sequence runs at N = 24 (CTRL.start resets to 1). It closes the
output gate, waits one reference cycle, then holds the pump, clears the PFD's hold, presets
vctrl to vmid, the middle of the converter's range, and sets band 4. After 16 reference cycles a binary search sets the three
band bits from the top, each step counting divided edges over 32 reference cycles and keeping
the bit when the count is below 32. The next higher band is counted too, and the band whose
count lies nearer 32 is kept. The preset is released and the pump enabled 8 cycles after the
kept band is written. Lock is declared after four windows of 32 reference cycles with exactly 32
divided edges each and no long pulse, and the output gate then opens if CTRL.out_en is set. The
output buffer retimes the gate on the ring clock, so it opens and closes only while the clock is
low, and its retimer is cleared to closed by rst_n.

For another N, the host writes NDIV and ICP and then sets CTRL.restart, which runs the same
sequence. Clearing CTRL.start closes the gate first and then holds the loop. CTRL.band_force
skips the search and uses BAND. In lock, a difference of two edges accumulated between the
divided and the reference counts drops lock and closes the gate, so a ring that drifts to the
end of its band is never flagged as locked. When no lock follows within 64 windows, STATUS.cal_fail
is set and the gate stays closed until the next sequence. The cycle counts of each step are in
the logic manual (Logic, Start-up sequence).

When a reference edge is missing in lock, the PFD's hold flop sets and stops the pump (the pump
stop is one of the project's own rows below). The watchdog, which runs on the divided clock halved, raises lor a few
reference periods after the last edge and tri-states the pump, so the held vctrl keeps the
output near its frequency. The gate stays open through the outage and the relock unless
CTRL.lor_gate is set. When the reference returns, the pulse-swallow counter is held until a
reference edge so the relock starts in phase, and the loop relocks without a new band search.
Once lor has lasted 3 us from the flag, the gate closes and the preset holds vctrl at vmid, so a
long outage cannot leave the filter at a rail. The relock after it starts from vmid with the
gate closed, and the gate opens again on lock.

Electrical characteristics
--------------------------

Every figure in this section comes from one CI run (``.ci/run``, which runs ``signoff run`` on
each configuration) of commit |commit|, which ended |verdict|. The tables are generated from that
run's build folder by ``python3 -m bogvco.datasheet BUILD_FOLDER COMMIT``, which reads the
``name = number`` lines of each bench's command.log at each corner and sample. A cell gives the
worst figure at its corner, or the span where the row has two bounds. The Worst column gives the
worst of every corner and sample against the limit. The From column says whether a figure comes
from the schematic (transistors with junction areas and the kit's estimated wire loads), from the
model (parameters from block runs on the schematic at the same corner), from the logic's RTL or
from an extracted layout. Random jitter is an estimate from .noise and the impulse sensitivity
function, never a transient figure.

.. include:: datasheet_figures.rst
   :start-after: .. begin corners
   :end-before: .. end corners

Specification rows
~~~~~~~~~~~~~~~~~~

The lock rows use the specification's two-run form. The settling run (0.6 us) has the oscillator
and divider behavioural, fitted at the corner to open-loop runs of the same bench, with every
other block on transistors, and its phase error carries the static offset of the ten-cycle run.
The ten-cycle run has every block on transistors, started at the lock voltage with the reference
1 ns ahead.

.. include:: datasheet_figures.rst
   :start-after: .. begin rows
   :end-before: .. end rows

Rows of the project's own
~~~~~~~~~~~~~~~~~~~~~~~~~

These rows guard the detector's hold and long-pulse report and the loop filter, on benches short
enough to rerun for a planted fault.

.. include:: datasheet_figures.rst
   :start-after: .. begin own rows
   :end-before: .. end own rows

Operating points
~~~~~~~~~~~~~~~~

.. include:: datasheet_figures.rst
   :start-after: .. begin operating
   :end-before: .. end operating

The power bench gives the power of each block at tt, with the whole PLL locked at 3.0 GHz and
50 ohm per side (schematic). The logic is a stand-in of kit tie cells in that bench, which hold
its outputs at their in-lock values.

.. include:: datasheet_figures.rst
   :start-after: .. begin power
   :end-before: .. end power

Start-up and loss-of-reference timing
-------------------------------------

All timing figures come from the model bench's behavioural loop with the logic co-simulated by
d_cosim (model). The cold start runs from reset release at N = 24, then restarts at N = 20, 22,
26 and 28 by SPI. The reference then stops four times in lock, each one edge later in the
watchdog's cycle of four. The first three outages last 2.3 us and the fourth, the long outage,
5 us, past the 3 us after which the gate closes. A second outage begins 0.5 us into the first
relock, and one more stops the reference during the band search. The flag is counted in
reference periods from the last reference edge, the holdover error over 2 us from the flag, and
the relock from the first returning reference edge to the lock flag.

.. include:: datasheet_figures.rst
   :start-after: .. begin timing
   :end-before: .. end timing

Random jitter by source
-----------------------

The noise budget of the model bench takes each source's .noise at the bias points of the cycle
and the ring's impulse sensitivity function at C of 0.1, 0.5 and 0.9, and integrates from 10 kHz
to 20 MHz (model, estimate). Each C is run in the band whose frequency there lies nearest a
settable N times 125 MHz, with the loop at that N, and the table gives each point's band, N, C
and offset from N × 125 MHz. The reference path, the detector and the dividers enter as white
timing noise on their edges.

.. include:: datasheet_figures.rst
   :start-after: .. begin jitter
   :end-before: .. end jitter

Plots
-----

.. include:: datasheet_figures.rst
   :start-after: .. begin plots
   :end-before: .. end plots

Runs
----

The benches of the run, their commands and their CPU time as each printed it (``cpu_min``).

.. include:: datasheet_figures.rst
   :start-after: .. begin runs
   :end-before: .. end runs

Unmet and not built
-------------------

The list below is the project's pending list as the generator read it. Every row of the
specification that is not met or not built, every block not drawn and every check still open
stands there with its reason.

.. include:: datasheet_figures.rst
   :start-after: .. begin pending
   :end-before: .. end pending
