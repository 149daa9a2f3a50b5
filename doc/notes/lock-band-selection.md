# Band selection on unsettled open-loop runs

At ss the lock bench chose band 6 and vctrl = 1.526 V for 3.0 GHz. Its ten cycles on transistors
then slipped three oscillator cycles and the phase error grew by 313%, while the settling run with
the fitted oscillator locked to 16.5 ps. The open-loop runs of bands 5 and 6 had started from the
operating point of band 4, and the band DAC's level shifters and tail line were still moving when
the frequency was measured: band 6 at 1.487 V read 2.93 GHz on average and 3.17 GHz at the end of
the 12 ns run. The fitted oscillator was therefore wrong in the same way, and the two runs
disagreed.

Each band tried now starts from its own operating point, and an open-loop run whose frequency in
the second half of its window differs from the first half by more than 0.3% fails the bench.
