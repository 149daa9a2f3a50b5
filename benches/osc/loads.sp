bogvco oscillator bench: operating point of the tap loads with the tap held

.include %HEADER%
.include %NETLIST%
.include %VCO%
.include %CELLS%

.param band=%BAND% vcontrol=%VCTRL% loaded=1 held=1
.include %CIRCUIT%

* 1 Gohm from every node settles the operating point of the idle latch emitters
.options method=trap reltol=1e-4 rshunt=1e9
.control
tran 1p 2p
write %NAME%.raw
.endc
.end
