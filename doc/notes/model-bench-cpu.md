# CPU time of the model bench's block runs

The first form of the block runs took the converter curve of each band from the osc bench's own
sweep, 31 operating points each started from scratch, which cost 23 CPU seconds a band at tt. A
dc sweep of the same deck over the same points carries each solution to the next and took 4.2 s,
with C equal to the point-by-point sweep within 2e-6 (band 4, tt). The band runs start from the
dc sweep's points, and a sweep that fails falls back to the point-by-point form.

The pump and detector decks first ran with a 5 ps and a 2 ps print step, which ngspice also takes
as the largest time step, so a 40 ns pump run took 46 CPU seconds. At 20 ps the run takes 13 s and
the charge gain moves by 0.1 %, but a step of 100 ps or more shifts the detector's edge times by
up to 100 ps, so the step stays at 20 ps. Most of the rest is the PSP devices of the kit
flip-flops, evaluated at every step.

## Converter sweep at ss and ff

The sweep ran from vmid - 0.5 V upward. At ff every point went through dynamic gmin stepping, and
in bands 4 to 6 the sweep ended without an error at vmid + 0.19 V, so those bands fell back to the
point-by-point form. The sweep now runs as two halves from the middle of the grid outward. A
hand-run copy of the ff deck of band 4 then reached both ends with no gmin stepping in 26 CPU
seconds, but the bench's own run at ff (model bench, commit b4ce402) still stepped gmin at 21 to
31 points a band, the sweeps of bands 5 and 6 failed and were taken point by point, and three
points landed on a wrong solution and were run again. The difference between the two runs of the
same deck was not found. At tt a band takes 2.4 CPU seconds with no gmin stepping.

At ss the halves from the middle still fall to gmin stepping at every point, and a band takes
about 24 CPU seconds. The cause was traced as far as this, on hand-run decks of the bench:

- ngspice's iteration count (rusage totiter) over a sweep is about 110 iterations a point at tt
  and 850 at ss, against the 50 that a dc sweep allows before gmin stepping. With itl2 = 200 the
  ss sweep needs no gmin stepping but takes longer (38 s).
- The operating point of an oscillator run at ss takes 1650 iterations (7.4 s) although every node
  starts from the swept point 15 mV away. With gmin and source stepping off, plain Newton did not
  converge within 3000 iterations.
- With the HBTs' self-heating switched off (selft = 0, a diagnostic copy of the netlist only), the
  counts fell by 16 to 30 % at ss and by half at tt, so self-heating is a part of it and not the
  whole. abstol, vntol, rshunt and the KLU solver did not change it (KLU ended the sweep early).

The node or device that holds Newton back has not been found, so at ss every operating point of
the block runs costs about 7 s. That is half of each oscillator run there.

## Oscillator gain

The gain at each lock point takes two oscillator runs of 4.2 ns (about 6 CPU seconds each at tt and
14 at ss, half of it the operating point), and 21, 20 and 16 lock points were measured at tt, ss
and ff (commits f82c8cf and b4ce402), of which 3, 2 and none lay outside C of 0.1 to 0.9. The band
runs that place them (12 runs) were cut from 12 ns to 5 ns. The oscillator's runs took 5.16, 15.84
and 11.35 CPU minutes and the whole bench 7.71, 18.43 and 14.16 at tt, ss and ff, so the bench
meets its 12 minutes at tt only. A single run stepped through the lock points would need over
10 ns a level, see the note on the oscillator gain from stepped and paired runs.

## Converter points on a wrong solution and the behavioural part

At ff single points of the converter's sweep, dc or point by point, settle with C near 0 in the
middle of the curve (band 3 at vmid + 0.10 V gives C = 0.002 between 0.27 and 0.18). Such a point
breaks the order of C, is found by its distance from its neighbours' mean, and is run again from
the state of the neighbour nearer C = 0.5, which gives a point in line with the rest.

With the detector's lag sweep, the pump's tri path, the preset follower's sweep, the divider and
flip-flop runs, restarts at five N and the cases of the align hold, the model bench took 8.24 CPU
minutes at tt (model bench, schematic), of which 3.02 were the oscillator's runs. The rest by group:
pump 0.80, detector 0.80, preset 0.02, divider and flip-flop 0.24, filter 0.00, and the
behavioural runs starts 0.80, outages 0.98, returns 0.83 and search outage 0.20. The behavioural
runs go two at a time, each counted by its own CPU time.

## Why every oscillator operating point is a cold start

On hand-run copies of the ss gain deck (band 5, N = 24, the CI run of be90338), the operating
point took 1769 iterations (9.4 s, 8.8 s of it in device evaluation) with the bench's .nodeset,
1435 with a node set equal to its own converged solution, 3886 with every node held by .ic, 1187
with self-heating off, and 811 without the latch loads. Three further attempts, each recorded
here, did not cut it: the options noopiter, gminfactor of 3 and 100, itl1 of 20 and 1000 and rshunt
of 1e12 (1435 to 2669 iterations); `alter` of vctrl followed by a second op in the same run (a
second full count, 1655); and one run with vctrl stepped mid-run, whose frequency settles by a
time constant of 2 to 3 ns with a slower tail and needs about 10 ns after the step (27 CPU seconds
for both sides, against 28 for two separate runs).

The cause is in the kit's models: each PSP103 MOS device has seven inner nodes (bi, bp, bs, di, gp,
noi, si), 1609 of the 1944 nodes of the deck, which neither .nodeset nor .ic can reach (ngspice
reports them as non-existent nodes), and ngspice starts every operating point from its junction
guesses again. A dc sweep carries them from point to point, which is why the converter's sweep is
cheap and the runs that follow it are not. The model bench therefore pays one cold operating
point for each oscillator run, and its time is set by the number of runs.
