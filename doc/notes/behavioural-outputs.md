# Behavioural stand-ins that stopped the operating point

The stand-ins first drove their analog outputs with B-sources such as
`v = v(vcc) - 0.3 + 0.3 * v(level)`. A loop with the behavioural oscillator and a transistor
divider failed at its operating point, while the same deck with the tap held by fixed sources
converged. A B-source that only followed vcc failed as well, and a linear controlled source
converged.

The outputs are now linear `poly(2)` E-sources of the supply and the bridge level, and the
bridges give 0 where their state is unknown, so the taps and logic outputs sit at a defined level
at the operating point.
