# Operating points in blk_pfdcp

The first bench took the static pump currents and the leakage from `op` runs. They gave
−113 µA for UP, 219 µA for DN and 166 µA of leakage at tt, and each run took about 10 s. The
log showed gmin stepping failing and source stepping failing or barely completing.

The detector's flip-flops and their reset loop have no unique DC state, so the solver did not
converge and returned a wrong point. The pump output was also held through a 1 Ω resistor, so an
error within the voltage tolerance of about 1 mV stood for up to a milliampere.

The bench now gives the detector's outputs and reset a `.nodeset` in the reset state, and the op
converges by dynamic gmin stepping in about 3 s. The pump currents come from a transient with the
output held by a source directly, averaged over 20 ns, because the trapezoidal rule rings in that
source's current. The leakage comes from `op` with the source directly on the output. Changing the
sources by `alter` instead of `alterparam` and `reset` also avoids reloading the models, which
cost about 20 s for each reset.
