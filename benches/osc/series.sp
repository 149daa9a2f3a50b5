bogvco oscillator bench: C against vctrl from one operating point at each control voltage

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

* the loop counter lives in the const plot, as each op opens a plot of its own
let index = 0
while index < %POINTS%
  let value = %FIRST% + %STEP% * index
  echo sweep point $&index
  alter vctl dc = $&value
  op
  let weight = %CX% / (%CX% + %CY%)
  write %NAME%{$&index}.raw
  setplot const
  let index = index + 1
end
echo sweep end
.endc
.end
