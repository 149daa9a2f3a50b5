# ngspice operators as node names

In a bench, `let x = v(le)` stopped with a syntax error. ngspice reads `le`, `ge`, `lt`, `gt`, `eq`,
`ne`, `and`, `or` and `not` as operators inside expressions, so such node names cannot be used in
the control section. Nodes that the control section reads need other names (the converter bench
uses `emit`).

Noise plots do not start at noise1 when other analyses ran first (a noise run after three DC sweeps
and an AC run gave noise3 and noise4), so a fixed `setplot noise1` fails. `setplot previous` right
after the noise command reaches the spectral densities.
