bogvco oscillator bench: vmid at the operating point of the unloaded ring

.include %HEADER%
.include %NETLIST%
.include %VCO%
.include %CELLS%
.include %STATE%

.param band=%BAND% vcontrol=%VCTRL% loaded=0 held=0
.include %CIRCUIT%

* 1 Gohm from every node settles the operating point of the idle latch emitters
.options method=trap reltol=1e-4 rshunt=1e9
.control
save all %CX% %CY%
op
write %NAME%.raw v(vmid)
.endc
.end
