bogvco pump noise current into the filter node, sources on and off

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

* detector outputs as static levels, pump code, tri and preset low
vup up 0 dc 0 ac 1
vdn dn 0 0
vtri tri 0 0
vpre preset 0 0
.csparam on_level={vddl}
vb0 icp0 0 {bit0*vddl}
vb1 icp1 0 {bit1*vddl}
vb2 icp2 0 {bit2*vddl}

xls vcc vddl 0 up dn up_h up_hb dn_h dn_hb lvlshift
xcp vcc vddl 0 up_h up_hb dn_h dn_hb tri preset icp0 icp1 icp2 vmid ib_cp vpump cp

* the filter node held at the lock point, the pump's current read across 1 ohm
vsense vpump vhold 0
vfix vhold 0 {vlock}
hsense sense 0 vsense 1

* 1 Tohm from every node lets the operating points converge at ss
.options rshunt=1e12
.control
noise v(sense) vup dec 10 1e3 1e9 1
setplot noise1
write pump_off.raw all
alter vup dc = $&on_level
alter vdn dc = $&on_level
noise v(sense) vup dec 10 1e3 1e9 1
setplot noise3
write pump_on.raw all
.endc
.end
