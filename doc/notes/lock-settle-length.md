# Length of the lock bench's settling run

The lock bench took 19 to 28 CPU minutes a corner against its 15, most of it in the 1.5 µs settling
run with the oscillator and divider fitted. With the run cut to 0.8 µs the bench took 17.74 minutes
at tt, 6.57 of them in the settling run (lock bench, tt, schematic). Its phase error per reference
cycle fell from the 1 ns start through zero at cycle 11 to -163 ps at cycle 20 and then decayed as
the tail of the filter's zero: -42 ps at cycle 50, -25 ps at cycle 60, -7.2 ps at cycle 80 and
-2.9 ps from cycle 93 on, which is the settled figure (0.27 ps at tt in the 1.5 µs run of CI).

The run now stops at 0.6 µs, so the lock figure over its last 20 reference cycles is the tail and
not the static error: 31.2, 12.6 and 37.6 ps at tt, ss and ff, well inside the 150 ps limit. The
bench then took 14.09, 21.73 and 18.93 CPU minutes (settling run 3.68, 3.72 and 3.81, ten-cycle run
on transistors 5.50, 6.38 and 6.84), so ss and ff stay over 15 in the parts outside the settling
run. In the
fitted run the tap is a static level, so the output buffer there only drew its bias and cost a
seventh of the run. It is held static in that run (its bias leg is loaded as before): over 0.2 µs
at tt the run took 74.8 CPU seconds instead of 86.5, and the phase errors moved by 0.8 ps at most.
A largest time step of 100 ps instead of 50 ps saved only 5 % more and was not taken.
