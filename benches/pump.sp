bogvco pump bench: net charge per reference cycle against phase offset

.include %HEADER%
.include %NETLIST%
.include %CELLS%

.param thigh=%THIGH% tlow=%TLOW% vlock=%VLOCK%
.param bit0=%BIT0% bit1=%BIT1% bit2=%BIT2%
.param period='thigh+tlow' tedge=80p redge=100p refhigh=4n
* align puts the reference edge on the divided edge, after the counter flop's delay at the corner
.param align=%ALIGN%
* offsets of the divided edge after the reference
.param o1=-200p o2=-100p o3=0 o4=100p o5=200p
.csparam period={period}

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

* reference through 50 ohm, each offset for two cycles
vref refs 0 pwl(0 0
+ {align-o1} 0 {align-o1+redge} {vddl} {align-o1+refhigh} {vddl} {align-o1+refhigh+redge} 0
+ {1*period+align-o1} 0 {1*period+align-o1+redge} {vddl} {1*period+align-o1+refhigh} {vddl} {1*period+align-o1+refhigh+redge} 0
+ {2*period+align-o2} 0 {2*period+align-o2+redge} {vddl} {2*period+align-o2+refhigh} {vddl} {2*period+align-o2+refhigh+redge} 0
+ {3*period+align-o2} 0 {3*period+align-o2+redge} {vddl} {3*period+align-o2+refhigh} {vddl} {3*period+align-o2+refhigh+redge} 0
+ {4*period+align-o3} 0 {4*period+align-o3+redge} {vddl} {4*period+align-o3+refhigh} {vddl} {4*period+align-o3+refhigh+redge} 0
+ {5*period+align-o3} 0 {5*period+align-o3+redge} {vddl} {5*period+align-o3+refhigh} {vddl} {5*period+align-o3+refhigh+redge} 0
+ {6*period+align-o4} 0 {6*period+align-o4+redge} {vddl} {6*period+align-o4+refhigh} {vddl} {6*period+align-o4+refhigh+redge} 0
+ {7*period+align-o4} 0 {7*period+align-o4+redge} {vddl} {7*period+align-o4+refhigh} {vddl} {7*period+align-o4+refhigh+redge} 0
+ {8*period+align-o5} 0 {8*period+align-o5+redge} {vddl} {8*period+align-o5+refhigh} {vddl} {8*period+align-o5+refhigh+redge} 0
+ {9*period+align-o5} 0 {9*period+align-o5+redge} {vddl} {9*period+align-o5+refhigh} {vddl} {9*period+align-o5+refhigh+redge} 0)
rref refs ref 50

* detector armed as in lock, its flops cleared by the operating point's nodesets
vclr clr 0 0
varm arm 0 {vddl}
voff off 0 0

* pump enabled, preset low, code of the lock ratio
vpre preset 0 0
vb0 icp0 0 {vddl*bit0}
vb1 icp1 0 {vddl*bit1}
vb2 icp2 0 {vddl*bit2}

* bias cell out of reset, its other outputs into diode replicas of their consumers as in blk_bias
vrst rst_n 0 {vddl}
xbias vcc vddl 0 rst_n vmid ib_dac ib_vtoc ib ib_div2 ib_div23 ib_c2c ib_out bias
xlddac ib_dac ib_dac 0 0 sg13_hv_nmos w=2u l=1u ng=1
xldvtoc ib_vtoc ib_vtoc 0 0 sg13_hv_nmos w=2u l=1u ng=1
xlddiv2 ib_div2 ib_div2 0 0 sg13_hv_nmos w=2u l=1u ng=1
xlddiv23 ib_div23 ib_div23 0 0 sg13_hv_nmos w=2u l=1u ng=1
xldc2c ib_c2c ib_c2c 0 0 sg13_hv_nmos w=2u l=1u ng=1
xldout ib_out ib_out 0 0 sg13_hv_nmos w=2u l=1u ng=1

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

* the filter starts at the lock vctrl of the corner and holds it by its own charge
.ic v(vctrl)={vlock} v(xlpf.vcap)={vlock}

* the default reltol of 1e-3 moved the zero by up to 6 ps
.options method=gear reltol=1e-4
.control
set num_threads=1
save ref div hold tri vq#branch vctrl
let tstop = 10*period - 2n
tran 10p $&tstop 0 200p
write pump.raw
.endc
.end
