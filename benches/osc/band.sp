bogvco oscillator bench: frequency and C of the loaded ring at one control voltage

.include %HEADER%
.include %NETLIST%
.include %VCO%
.include %CELLS%
.include %STATE%

.param band=%BAND% vcontrol=%VCTRL% loaded=1 held=0
.include %CIRCUIT%

* 1 Gohm from every node settles the operating point of the idle latch emitters
.options method=trap reltol=1e-4 rshunt=1e9
.control
save v(tap_p) v(tap_n) v(vmid) v(vctrl) %CX% %CY%
tran 1p %STOP% 0 %STEP%
let weight = %CX% / (%CX% + %CY%)
write %NAME%.raw v(tap_p) v(tap_n) weight
.endc
.end
