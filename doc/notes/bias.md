# Bias cell

The bias cell (`bias`) makes the 20 µA reference of the PLL and the converter's reference voltage
vmid. A beta multiplier in sg13_hv with an rppd resistor sets the current, and seven equal pMOS
mirrors source it from vcc. vmid comes from an rppd divider on vcc, filtered below 10 kHz and
buffered by a pMOS source follower. While `rst_n` is low the filter resistor is shorted, so vmid is
settled when reset is released.

## Ports

| Port | Direction | Function |
|---|---|---|
| vcc | supply | 2.5 V |
| vddl | supply | 1.2 V, used only by the reset inverter |
| gnd | supply | 0 V, body of every rppd |
| rst_n | in | reset, vddl CMOS, low shorts the vmid filter |
| vmid | out | converter reference, about 1.5 V at tt |
| ib_dac, ib_vtoc, ib_cp, ib_div2, ib_div23, ib_c2c, ib_out | out | 20 µA each, sourced from vcc |

## Design

The core is MN1 and MN2 (k = 4, MN2 is four fingers of MN1) with RS in the source of MN2, and the
pMOS pair MP1 and MP2. Every pMOS on vbp is the same unit (20u/2u, four fingers), so the outputs
copy the core current one to one. The length of 2 µm keeps flicker noise and output conductance
low. ib_out changes by at most 1.0 % from 0.5 V to vcc − 0.5 V in blk_bias (schematic, tt, ss and
ff), so the outputs have no cascode.

The current rises with temperature a little slower than V_T, so I·R/V_T of the CML stages that
take it changes little. The pump current and the converter's tail come from identical units, so
their ratio does not depend on the corner.

The start-up path is MS1 to MS3. MS3 is a weak pMOS that pulls `start` up while vbn is low, and
MS1 then pulls vbp down until the core conducts. Once vbn is up, MS2 holds `start` low. In a
hand-run operating point (schematic, tt, ss and ff) `start` sits between 20 and 35 mV, MS1 leaks
below 5 pA and MS3 draws 0.5 to 1.2 µA.

RT and RB (40 kΩ, about 62 µA) divide vcc to `ndiv`, about a third of vcc. RF (1.6 MΩ) and CF (10 pF) form
the 10 kHz filter to `vg`. MSW shorts RF while `rst_n` is low. CF then charges from the 8 kΩ source
of the divider in about 0.1 µs, which leaves vmid settled within 1 µs even at ss with a 10 ns
supply ramp. MSW is an nMOS driven from vcc because `ndiv` sits too low for a pMOS switch to turn
on well. `rst_n` reaches its gate through a vddl inverter and a cross-coupled sg13_hv level
shifter.

MF is a pMOS source follower in weak inversion (400u/0.5u, own n-well on vmid) loaded by RL
(10 kΩ, about 100 µA) and CO (10 pF). The follower carries the converter's base current, so
neither RF nor the bypass sees it, and vmid does not move when the converter's split changes. A
resistor is used as the load because a mirrored current source carried the noise of the beta
multiplier into vmid. The price is a supply rejection of −24 dB at 1 MHz (vmid_psr_db, blk_bias,
schematic, tt).

vmid equals `vg` plus the V_SG of MF, so it falls by about 1 mV/K (1.564 V at −40 °C and 1.392 V at
125 °C, blk_bias, schematic, tt). This follows the V_BE of the
converter's input pair, which keeps the converter's emitters near the same voltage over
temperature.

## Sizes

| Device | Size | Reason |
|---|---|---|
| MP1, MP2, MO1 to MO7 | 20u/2u, 4 fingers | unit mirror, flicker and output conductance |
| MN1 / MN2 | 4u/2u / 16u/2u, 4 fingers | k = 4 |
| RS | rppd 1u × 35u, 9.1 kΩ | 20.4 µA at tt |
| MS3 | 0.3u/20u | weak pull-up |
| RT, RB | rppd 1u × 102u and 1u × 52u | 40 kΩ divider, vmid near 1.5 V at tt |
| RF, CF | rppd 0.5u × 3120u, cap_cmim 81.6u × 81.6u | 1.6 MΩ and 10 pF, pole near 10 kHz |
| MSW | 2u/0.45u | bypass, small to limit charge injection |
| MF | 400u/0.5u, 40 fingers | weak inversion, its gm sets the noise |
| RL, CO | rppd 1u × 38u, cap_cmim 81.6u × 81.6u | 100 µA follower load, 10 pF |

## Testbench

blk_bias ramps vcc and vddl from zero in 1 µs and holds `rst_n` low for 1 µs more through a kit
buffer. Each ib output drives a diode-connected sg13_hv_nmos (2u/1u) behind a probe. vmid drives a
replica of the converter's reference side (npn13G2 into a pMOS diode, about 30 µA) and the gate of
the pump's preset follower. The start-up run is repeated with 10 ns and 100 µs ramps.

| Figure | Meaning |
|---|---|
| vmid_v, ib_*_ua | settled values with reset released |
| icc_ua, iddl_ua | supply currents of the cell, output currents included |
| iref_supply_pct | change of ib_cp from vcc = 2.375 V to 2.625 V, relative to 2.5 V |
| ib_compliance_pct | change of ib_out from 0.5 V to vcc − 0.5 V, its load shifted by the probe |
| vmid_psr_db | vcc to vmid at 1 MHz |
| vmid_release_v | vmid 1 ns before reset is released |
| vmid_error_mv, vmid_error_fast_mv, vmid_error_slow_mv | vmid at release less its settled value, for the 1 µs, 10 ns and 100 µs ramps |
| startup_us, startup_fast_us, startup_slow_us | time from the start of the ramp until ib_cp stays within 1 % of its settled value |
| vmid_noise_uv | vmid noise integrated from 10 kHz to 20 MHz |
| vmid_nsd_3meg_nv | vmid noise density at 3.16 MHz |
| vmid_jitter_ps | estimate, see below |

The jitter figure is an estimate. The vmid noise spectrum is weighted by Kvco/f and by 1 − H of a
loop with a 3.2 MHz crossover and its zero and pole a factor of 4 away. Kvco is taken as 2.7 GHz/V
at 3.0 GHz, the planned values of the bogvco architecture (Budgets), so the figure must be redone
once the oscillator's gain is measured. The converter and vmid share 2.0 ps in that budget.

## Results

From the schematic, with kit wire loads, in blk_bias.

| Figure | tt | ss | ff |
|---|---|---|---|
| vmid_v (V) | 1.503 | 1.392 | 1.558 |
| ib_* (µA), each of the seven | 20.37 | 23.33 | 20.01 |
| icc_ua | 348 | 353 | 377 |
| iddl_ua | 0.00005 | 0.0004 | 0.00002 |
| iref_supply_pct | 1.12 | 1.04 | 1.19 |
| ib_compliance_pct | −0.88 | −1.01 | −0.89 |
| vmid_psr_db | −23.9 | −22.3 | −25.2 |
| vmid_release_v (V) | 1.503 | 1.392 | 1.558 |
| vmid_error_mv, 1 µs ramp | −0.009 | −0.12 | −0.003 |
| vmid_error_fast_mv, 10 ns ramp | −0.07 | −0.64 | −0.007 |
| vmid_error_slow_mv, 100 µs ramp | 0.000 | −0.003 | −0.002 |
| startup_us, 1 µs ramp | 1.01 | 1.01 | 1.01 |
| startup_fast_us, 10 ns ramp | 0.17 | 0.15 | 0.15 |
| startup_slow_us, 100 µs ramp | 91.4 | 91.3 | 91.7 |
| vmid_noise_uv | 18.9 | 21.4 | 17.2 |
| vmid_nsd_3meg_nv | 3.30 | 4.34 | 2.61 |
| vmid_jitter_ps (estimate) | 0.37 | 0.47 | 0.30 |

For the 1 µs and 100 µs ramps the current follows vcc and settles as the ramp ends. The core starts
near vcc = 1.5 V.

The same bench was run at the crossings of the specification's ranges, from the schematic.

| Case | vmid_v | ib (µA) | vmid_error_fast_mv | startup_fast_us | vmid_jitter_ps |
|---|---|---|---|---|---|
| tt, −40 °C | 1.564 | 17.27 | −0.05 | 0.17 | 0.31 |
| tt, 125 °C | 1.392 | 26.86 | −0.14 | 0.13 | 0.45 |
| ss, −40 °C | 1.571 | 15.10 | −0.23 | 0.18 | 0.33 |
| ff, 125 °C, 2.375 V, 1.14 V | 1.296 | 31.05 | −0.02 | 0.17 | 0.45 |

## Limits and open points

vmid spans 1.30 V to 1.57 V over these cases, and the reference current spans 15.1 µA to 31.1 µA.
No mismatch run was made, so the spread between outputs (the ratio of pump current to converter
tail) is not yet known. The crossing of passives against transistors was not run. The start-up was
checked with monotonic ramps only, not with a supply that dips and returns.
