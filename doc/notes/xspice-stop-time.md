# Behavioural oscillator edge on the stop time

A loop with the d_osc oscillator aborted with "timestep too small" exactly at the stop time,
for 13, 14 and 20 ns, and ran at 14.0037 ns. At 3 GHz those stop times are whole numbers of
periods, so an oscillator edge landed on the last time point.

The lock bench adds 1.234 ps to every stop time.
