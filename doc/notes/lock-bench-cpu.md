# CPU time of the lock bench

The lock bench took 14.8, 21.8 and 20.3 CPU minutes at tt, ss and ff in the CI run of be90338,
against its 15. A rerun at tt on this machine with seven other benches beside it (lock bench, tt,
schematic) took 16.93 minutes: five open-loop runs of 12 ns, about 1.0 minute each, the first
divided edge 1.09, the ten cycles on transistors 7.75 and the fitted settling run 2.89. Every
operating point of the oscillator's group took under a second, and the operating point of an
open-loop run with its kit models loaded 4.5 s, so the transients cost the time, not the
operating points.

Attempts, each measured on the lock bench at tt unless noted:

1. vmid from the operating point of the oscillator's group at band 4 and 1.5 V, which the
   first open-loop run started from anyway. Over that run's 12 ns, vmid moved by 0.2 µV from
   the operating point, so its 12 ns transient was dropped (1.0 minute).
2. The KLU solver in the lock bench's own transistor decks. One open-loop run took 59.3 s instead of
   68.9 s, and its frequency moved by 3e-10 of itself.
3. Open-loop runs of 9 ns instead of 12, frequency from 4 ns on. Over the five runs of the
   rerun above, the window to 8 ns read at most 104 ppm below the window to 12 ns, about 40 µV
   of vctrl at the lock point. This cut was withdrawn after the CI run of a08c194: its halves
   held too few periods for the settling check's eight-cycle windows, so the check was run on
   four, a weaker check than before. The runs are 12 ns again, with eight cycles a window.
4. The first divided edge found by a run that stops just after it (`stop when`), about 5 ns
   in place of 14.

With all four, the bench took 13.60 minutes at tt (band selection 3.34, start state and first
edge 0.37, ten cycles 6.60, settling run 2.67, model 0.62), and the band, lock vctrl and Kv moved
from 4, 1.4631 V and 2.7912 GHz/V to 4, 1.4631 V and 2.7902 GHz/V. The ss and ff corners walk one
band further than tt, two open-loop runs more: ss took 18.13 minutes (band selection 7.58, ten
cycles 6.65) and ff 19.06 (band selection 6.39, ten cycles 8.52), so both stay over 15. The model's
runs (pump, divider and step decks) added 0.6 to 0.9 minutes a corner.

Not tried: one open-loop run instead of two in a band that the walk only passes through, which
would save about one minute at ss and ff but change the walk's rule.

The short run and the settling run went side by side in two processes. They now go one after
the other, because signoff runs the corners side by side already and the CPU time is the same.
