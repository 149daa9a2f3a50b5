bogvco detector bench: hold trip, long-pulse bounds, long-pulse clear and pump stop

.include %HEADER%
.include %NETLIST%
.include %CELLS%

.param thigh=%THIGH% tlow=%TLOW% tedge=80p
.param period='thigh+tlow' step=50p settle=16n
* lead puts the reference near 0.25 ns ahead of div at the start, before the counter flop's delay
.param vddl_value={vddl} lead=0 dn_cycles=50 up_cycles=26 lock_cycles=4
.csparam vddl_value={vddl_value}
.csparam period={period}
.csparam step={step}
.csparam settle={settle}
.csparam lead={lead}
.csparam dn_cycles={dn_cycles}
.csparam up_cycles={up_cycles}
.csparam lock_cycles={lock_cycles}

* supplies
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}

* counter output stage: the swallow cell's kit flip-flop, toggled by clock edges thigh and tlow apart
vclk clks 0 pwl(0 0 {tedge} {vddl} 0.6n {vddl} {0.6n+tedge} 0 {thigh} 0 {thigh+tedge} {vddl}
+ {thigh+0.6n} {vddl} {thigh+0.6n+tedge} 0 {period} 0) r=0
rclk clks clk 50
xcount div divn clk divn vddl vddl 0 sg13g2_dfrbp_2
xdivwire div 0 cparasitic c=3f
xdivlogic divlogic div vddl 0 sg13g2_buf_1

* reference through 50 ohm; vmiss cancels one pulse exactly in the stop run, and vlate carries
* the whole reference of the clear run
vref refa 0 pulse(0 {vddl} {lead} 100p 100p 3.9n {period+step})
vmiss refb refa pulse(0 0 0 100p 100p 3.9n 1)
vlate refs refb pwl(0 0 1 0)
rref refs ref 50

* detector controls: cleared for the first 2 ns, armed after
vclr clr 0 pwl(0 {vddl} 2n {vddl} 2.1n 0)
varm arm 0 pwl(0 0 2.2n 0 2.3n {vddl})
voff off 0 0

* pump controls and bias, preset released at 10 ns, code 4
vpre preset 0 pwl(0 {vddl} 10n {vddl} 10.1n 0)
vb0 icp0 0 0
vb1 icp1 0 0
vb2 icp2 0 {vddl}
vmid vmid 0 1.5
iib vcc ib 20u

* detector, level shifter, pump and filter, the logic's inputs on hold and wide
xpfd vddl 0 ref div arm clr off up dn tri hold wide pfd
xls vcc vddl 0 up dn up_h up_hb dn_h dn_hb lvlshift
xcp vcc vddl 0 up_h up_hb dn_h dn_hb tri preset icp0 icp1 icp2 vmid ib vpump cp
vq vpump vctrl 0
xlpf vctrl 0 lpf
xholdlogic holdlogic hold vddl 0 sg13g2_buf_1
xwidelogic widelogic wide vddl 0 sg13g2_buf_1

* the detector's reset loop has no unique dc state, so it starts in its reset state
.nodeset v(xpfd.upq)=0 v(xpfd.dnq)=0 v(xpfd.rsta)=0 v(xpfd.rstb)=0 v(up)=0 v(dn)=0 v(hold)=0 v(tri)=0
+ v(wide)=0 v(xpfd.wideup)=0 v(xpfd.widedn)=0
.ic v(xcount.net5)=0 v(xcount.net2)={vddl}

.options method=trap
.control
set num_threads=1
save ref div up dn hold wide tri vq#branch vctrl

* reference late: its period one step longer than div
let vl = vddl_value
let tstop = settle + dn_cycles*period
tran 20p $&tstop 0 100p
write detector_dn.raw

* reference early: div late by one step more each cycle
let tper = period - step
let tlead = lead + 0.3n
alter @vref[pulse] = [ 0 $&vl $&tlead 100p 100p 3.9n $&tper ]
let tstop = settle + up_cycles*period
tran 20p $&tstop 0 100p
write detector_up.raw

* aligned reference with one edge missing after lock_cycles cycles
let tlead = lead + 0.2n
let tmiss = tlead + lock_cycles*period
let nvl = -vl
alter @vref[pulse] = [ 0 $&vl $&tlead 100p 100p 3.9n $&period ]
alter @vmiss[pulse] = [ 0 $&nvl $&tmiss 100p 100p 3.9n 1 ]
let tstop = tmiss + 2*period
* gear here, as the trapezoidal rule rings in the filter current once the pump stops
option method=gear
tran 20p $&tstop 0 20p
write detector_stop.raw

* reference late for a few cycles after clr, then aligned, hold disarmed
option method=trap
alter @vref[pulse] = [ 0 0 0 100p 100p 3.9n 1 ]
alter @vmiss[pulse] = [ 0 0 0 100p 100p 3.9n 1 ]
alter @varm[pwl] = [ 0 0 1 0 ]
alter @vlate[pwl] = [ %CLEAR_REFERENCE% ]
let tstop = %CLEAR_STOP%
tran 20p $&tstop 0 100p
write detector_clear.raw
.endc
.end
