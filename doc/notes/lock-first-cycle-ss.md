# First reference cycle of the lock bench at ss

The model's step response at ss (lock bench of 4bff31a, schematic) lay 19.4 % of the step from the
ten cycles on transistors, against 11.0 % at tt and 5.95 % at ff. On transistors the phase error
grew from 949.7 ps to 969.4 ps over the first cycle (the largest difference, at the fifth edge, is 757.9 ps against the model's 570.5 ps), although the reference was 1 ns ahead, and
vctrl fell from 1517.9 mV to 1514.1 mV.

The pump's current through its sense source stayed below 0.4 µA until 2.0 ns after the release,
while the first reference edge came at 1.03 ns and the first divided edge at 2.0 ns. The first
UP pulse therefore delivered nothing, the DN pulse did, and the first cycle's charge was −20.5 fC
where the next cycle gave +53 fC at 969 ps. The start state is taken with off high, and the pump's
tri path at ss is 1.94 ns (model bench), so the pump is not yet on at the first reference edge.
At tt the UP current also began late, about 0.8 ns after the reference edge, but within the
pulse.

The cause lies in the bench's start, not in the loop, and the settled error and the count do not
depend on it. It is not fixed. Two changes were considered and not tried: a start state taken with
off low, whose operating point then carries the pump's current into vctrl, and a first reference
edge one cycle later, which needs the detector held clear through the divided edge before it,
while the bench starts with clr low as the logic leaves it.
