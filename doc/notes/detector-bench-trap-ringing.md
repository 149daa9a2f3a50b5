# Trapezoidal ringing in the detector bench's pump stop

The first signoff runs of `detector_n20` and `detector_n28` at ff gave a pump stop of 2.99 and
3.22 ns, against 2.46 ns at N = 24, although nothing in the pump or the detector depends on N
before the divided clock's falling edge. After the cut, the current in the zero-volt source
between the pump and the filter alternated between about +10 and −10 µA on every time step
(100 ps at most in that run), while vctrl rose smoothly. That is the trapezoidal rule ringing
in a source current, as the note on the operating points of blk_pfdcp found before. Its 10 µA
lie above 10 % of the 52 µA on value, and the ringing only stopped at the next source breakpoint,
the falling edge of the counter's clock, which comes later at N = 20 and 28.

The missing-edge run now uses gear integration with a 20 ps time step at most. The sweeps keep the
trapezoidal rule, because they take their figures from logic edges, not from the current.
