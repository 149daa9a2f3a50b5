bogvco pump charge gain and tri path at one code

.include corner.sp

* supplies and bias
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
vrst rst_n 0 {vddl}
xbias vcc vddl 0 rst_n vmid ib_dac ib_vtoc ib_cp ib_div2 ib_div23 ib_c2c ib_out bias
* bias outputs of blocks outside this bench, into diodes like their own
xload_dac ib_dac ib_dac 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_vtoc ib_vtoc ib_vtoc 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_div2 ib_div2 ib_div2 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_div23 ib_div23 ib_div23 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_c2c ib_c2c ib_c2c 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_out ib_out ib_out 0 0 sg13_hv_nmos w=10u l=0.5u ng=1

* reference and divided clock through 50 ohm, aligned except the reference ahead at 20 ns and
* behind at 36 ns, and the reference edge at 44 ns missing
vref refs 0 pwl(0 0 3.95n 0 4.05n {vddl} 7.95n {vddl} 8.05n 0 11.95n 0 12.05n {vddl}
+ 15.95n {vddl} 16.05n 0 {19.95n-offset} 0 {20.05n-offset} {vddl} 23.95n {vddl} 24.05n 0
+ 27.95n 0 28.05n {vddl} 31.95n {vddl} 32.05n 0 {35.95n+offset} 0 {36.05n+offset} {vddl}
+ 39.95n {vddl} 40.05n 0)
rref refs ref 50
vdiv divs 0 pulse(0 {vddl} 3.95n 100p 100p 3.9n 8n)
rdiv divs div 50

* detector controls, cleared for the first 2 ns, hold armed from 41 ns
varm arm 0 pwl(0 0 41n 0 41.1n {vddl})
voff off 0 0
vclr clr 0 pwl(0 {vddl} 2n {vddl} 2.1n 0)

* pump code and preset
vpre preset 0 0
vb0 icp0 0 {bit0*vddl}
vb1 icp1 0 {bit1*vddl}
vb2 icp2 0 {bit2*vddl}

* detector, level shifter, pump and filter held at vhold from the start
.include pfd_instance.sp
xls vcc vddl 0 up dn up_h up_hb dn_h dn_hb lvlshift
xcp vcc vddl 0 up_h up_hb dn_h dn_hb tri preset icp0 icp1 icp2 vmid ib_cp vpump cp
vq vpump vctrl 0
xlpf vctrl 0 lpf
.ic v(vctrl)={vhold} v(xlpf.vcap)={vhold}

.options method=trap
.control
tran 20p $&run_stop
write pump.raw v(ref) v(div) v(up) v(dn) v(tri) v(vctrl) i(vq)
.endc
.end
