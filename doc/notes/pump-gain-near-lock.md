# Pump gain near lock

The first pump drove its steering switches through NAND and NOR gates that also took `tri`, one
stage for UP and two for DN, behind a level shifter with 4u/0.45u pull-downs and a 1u/0.4u latch.
A hand-run copy of the detector, shifter, pump and filter chain (schematic, tt, code 4) gave a net
charge of 3.4 fC at +25 ps, 9.2 fC at +100 ps and 52.7 fC at +1 ns of offset, each less the charge
of the aligned cycles around it. Near zero the
charge rose at 134 fC/ns, 2.6 times the 52 µA that the pump delivers for long pulses, so the loop
gain at lock would have been far above its design value.

The shifter's falling latch node came 270 ps after the detector edge and its rising node 500 ps
after it, and the gates added two more stages. With the 540 ps pulses that the detector gives at
lock, the switch gates had not finished one transition when the next began, so a short pulse lost
more charge than a long one.

The pull-downs are now 10u/0.45u and the latch 1.5u/0.4u. The DN pair is driven straight from the
shifter and the UP pair through one inverter. `tri` and `preset` act on a static pair of switches
ahead of the steering pairs, out of the pulse path. The same hand-run chain now gives 4.6 to
5.0 fC for ±100 ps, 9.2 to 9.4 fC for ±200 ps and 45.8 to 47.6 fC for ±1 ns, about 46 to 50 fC/ns
at every offset.
