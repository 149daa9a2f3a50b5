# Operating point of the whole loop

The lock and oscillator benches first failed at the operating point: gmin stepping, source
stepping and the transient operating point all failed, naming the emitter follower of the ÷2 or
the converter's input transistor. Each block converged in its own bench.

The CML latches of the ÷2, ÷2/3 and output retimer have an emitter pair that carries no current
at DC, so its node is held only by junction leakage, and the kit flip-flops of the detector and
counter have no unique DC state. Together they leave the Newton iteration with a near-singular
matrix, and which combination of blocks failed changed from one deck to the next.

Both benches now set `rshunt=1e9` (1 GOhm from every node to ground, 1.5 nA from vctrl at
1.5 V, which moves the static phase error by about 0.2 ps), and take one reference operating
point of the open loop at vctrl = 1.5 V and band 4. Every later deck starts from that point's node
voltages as `.nodeset`. With them, an open-loop run at vctrl = 1.398 V that had failed converged.
The converter's C against vctrl is taken from operating points of the oscillator without the
latch loads, because a DC sweep of the loaded oscillator lost convergence at 1.81 V and took
250 s.
