# Prescaler operating point with the clock held high

A static copy of div23 with its clock inputs held at vcc and vcc - 0.3 V failed in the operating
point (gmin and source stepping both failed, tt). With the clock held the other way it converged, as
does the whole divider driven from the bench's CML driver. The bench therefore takes the prescaler
current as the divider's vcc current less a static copy of the converter, and has no static copy of
div23.
