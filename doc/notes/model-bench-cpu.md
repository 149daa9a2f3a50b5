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

The bench's block runs took 4.5 CPU minutes at tt, 9.6 at ss and 11.8 at ff (model bench, schematic), against
5 budgeted for a corner. The oscillator's runs are 3.8, 8.8 and 11.1 of them. Its twelve band runs
(every band at C = 0.5, band 4 at four more values of C) take 17 to 25 s each, because they are
the osc bench's own runs with their fixed 12 ns stop; frequencies over 4 to 8 ns and 8 to 12 ns of
one such run differ by 0.05 %, so a stop of 8 ns would keep the figures and save a third of that
time. At ss and ff the dc sweep solves every point by dynamic gmin stepping, about 1 s each (a
10 mV step and a higher iteration limit did not avoid it), and at ff it stops at vmid + 0.19 V in
bands 4 to 6, which then fall back to the point-by-point sweep.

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
