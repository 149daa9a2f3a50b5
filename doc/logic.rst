Logic
=====

The logic is synthesisable SystemVerilog on the 125 MHz reference, with a watchdog on the divided
clock halved. It is not built yet; this page is the description that it will be built and tested
against. Its outputs reach the analog blocks as the level ports of the ``pll`` subcircuit.

Start-up
--------

CTRL.start resets to 1 with NDIV at N = 24, so the sequence begins at reset release. For another N
the host writes NDIV and ICP and then sets CTRL.restart, which runs the same sequence. NDIV and ICP
are shadow registers. Their values reach the divider and the pump only inside the sequence, after
the output gate has closed, so a write never retunes a live output.

The sequence closes the output gate, asserts ``off`` and ``preset`` (vctrl held at vmid, C = 0.5)
and sets band 4. After 16 reference cycles a binary search sets the three band bits from the top.
Each step waits 8 cycles and counts divided-clock edges over 32 reference cycles, keeping the bit
when the count is below 32. An end code (0 or 7) is counted once more. After the search the next
higher band is counted too, and the band whose count lies nearer 32 is kept. ``preset`` and
``off`` are then released.

Lock
----

Lock is declared when four consecutive windows of 32 reference cycles hold equal counts and no UP
or DN pulse through those windows is longer than 2 ns. While locked, the difference between
divided-clock edges and reference edges is accumulated across windows, and lock drops when it
reaches two edges. cal_fail is set only when no lock follows within 64 windows, and the output
then stays gated.

Output gate
-----------

The gate has its own state. Lock opens it when out_en is set. It stays open through a loss of
reference and the relock that follows, unless lor_gate is set. Restart, clearing out_en, or a loss
of lock with the reference present closes it. ``en`` of the output buffer is this state, and the
buffer retimes it on the ring clock.

Loss of reference
-----------------

A two-bit Gray counter on the falling reference edge divides the reference by 4. The watchdog,
clocked by the divided clock halved, samples it through two flip-flops, so every sample sees a new
value while the reference runs. lor is flagged when the synchronised value stops changing, 11 to
13 reference periods after the last reference edge, synchroniser included.

In lock, the PFD's hold flop (``arm`` set) tri-states the pump when DN is still high 2 ns after a
divided-clock edge. The watchdog starts counting changes of the divided reference three watchdog
cycles after the hold sets, so that stale changes in its synchroniser are not taken as a returning
reference, and clears the hold (``clr``) after two changes, whether or not it flagged. Once lor has
lasted 2 us, ``preset`` holds vctrl at vmid until the reference returns. After a flag the pump
stays tri-stated until the hold clears, the PFD is cleared and the pump re-enabled without a new
band search. The lock flag and ``arm`` drop while lor is set.

Registers
---------

SPI frames are 16 bits, MSB first: a read bit, seven address bits and eight data bits. The
reference clock oversamples sclk, so the registers answer only while the reference runs.

=======  ========  ========================================================  =========
Address  Name      Bits                                                      Reset
=======  ========  ========================================================  =========
0x00     CTRL      0 start, 1 out_en, 2 band_force, 3 lor_gate, 4 restart     0x03
0x01     NDIV      2:0 S, N = 2 (10 + S), S at most 4 (shadowed)              0x02
0x02     ICP       2:0 pump code, Icp = (4 + code) 6.25 uA (shadowed)         0x04
0x03     BAND      2:0 search result, or the forced band                      0x04
0x04     STATUS    0 lock, 1 lor, 2 cal_fail, 3 busy, 4 lor_seen (read only)  -
=======  ========  ========================================================  =========

lor_seen clears on read. restart clears itself.
