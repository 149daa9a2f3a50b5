# Divided period read from a power-up edge

At ff, blk_divider printed N = 18 at 2.5 GHz and N = 20 at 3.6 GHz although the counter stepped
correctly. The counter has no reset, and div can rise once as the operating point settles at the
start of the run. The measure took that edge as the first of the period.

The period measures now start at 2.5 ns, after at least one counter clock, when every power-up code
has entered the cycle.
