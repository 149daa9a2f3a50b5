# Start-up current offset with 1 ns trap steps

blk_bias at ff with the 10 ns ramp and 1 ns steps showed ib_cp 0.5 % to 1 % above its settled value
until reset release, so startup_fast_us read 0.42 µs. The same run with 0.2 ns steps, or with gear
integration at 1 ns, settled within 0.15 µs and showed no offset.

The trapezoidal rule at 1 ns steps did not settle to the right state after the steep ramp. The
offset was numerical, since the two finer runs agree.

The bench now steps at 0.5 ns for the 1 µs ramp, 0.2 ns for the 10 ns ramp and 50 ns for the
100 µs ramp. A run takes 10 s to 18 s of CPU time at each corner.
