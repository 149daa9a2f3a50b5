# Cold start with the detector's measured long-pulse bounds

With the behavioural detector at the pfd cell's measured figures, cold start at tt rose from
2.738 to 3.250 µs at N = 24 (model bench at tt, schematic block figures, with the logic as
it stood before its align output). The cell's long-pulse
samplers judge pulse width, and the lag sweep puts both of their bounds at 0.15 ns of lag at tt,
so a lock window is refused until the phase error has settled below 0.15 ns. The same run with
both bounds set to 1 ns gave 2.994 µs at N = 24 and 0.256 µs less at every N, one window of 32
reference cycles. The remaining 0.256 µs at N = 24 was not traced to one of the other changes
(in-lock pulse, hold lag, delays, preset curve, per-band converter).

The cause lies in the detector cell. Its redesign judges edge order, and RC-timed runs in the
review of the logic and model gave bounds of 0.5 to 0.9 ns of lag for it. The model bench measures
the bounds of whatever cell it is given, so the rows follow the redesign without a change to the
model.
