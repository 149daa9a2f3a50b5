bogvco preset follower output current against vctrl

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

* pump held by tri with preset high, code 4, pulses idle as the level shifter leaves them
vtri tri 0 {vddl}
vpre preset 0 {vddl}
vb0 icp0 0 0
vb1 icp1 0 0
vb2 icp2 0 {vddl}
vup_h up_h 0 0
vup_hb up_hb 0 {vdd}
vdn_h dn_h 0 0
vdn_hb dn_hb 0 {vdd}
xcp vcc vddl 0 up_h up_hb dn_h dn_hb tri preset icp0 icp1 icp2 vmid ib_cp vctrl cp

* vctrl forced; the follower's current into vctrl flows into the source
vforce vctrl 0 {vhold}

.control
dc vforce 0 $&sweep_stop 0.005
write preset.raw v(vctrl) i(vforce)
.endc
.end
