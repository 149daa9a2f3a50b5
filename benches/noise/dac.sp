bogvco band dac tail line noise

.include corner.sp

* supplies and bias
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
vrst rst_n 0 {vddl}
vpre preset 0 0
xbias vcc vddl 0 rst_n vmid ib_dac ib_vtoc ib_cp ib_div2 ib_div23 ib_c2c ib_out bias
* bias outputs of blocks outside this bench, into diodes like their own
xload_vtoc ib_vtoc ib_vtoc 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_cp ib_cp ib_cp 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_div2 ib_div2 ib_div2 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_div23 ib_div23 ib_div23 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_c2c ib_c2c ib_c2c 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_out ib_out ib_out 0 0 sg13_hv_nmos w=10u l=0.5u ng=1

* band code
vb0 band0 0 dc {bit0*vddl} ac 1
vb1 band1 0 {bit1*vddl}
vb2 band2 0 {bit2*vddl}

xdac vcc vddl 0 band0 band1 band2 ib_dac vtail band0_hb band1_hb band2_hb preset band_dac
xw_vtail vtail 0 cparasitic c=30f

* tail devices of the five inverters, the combiner and the tap buffer, their tails at the
* ring's level
vtails tails 0 {vtails}
xt1 tails vtail 0 0 sg13_hv_nmos w=259u l=0.9u ng=37
xt2 tails vtail 0 0 sg13_hv_nmos w=259u l=0.9u ng=37
xt3 tails vtail 0 0 sg13_hv_nmos w=259u l=0.9u ng=37
xt4 tails vtail 0 0 sg13_hv_nmos w=259u l=0.9u ng=37
xt5 tails vtail 0 0 sg13_hv_nmos w=259u l=0.9u ng=37
xt6 tails vtail 0 0 sg13_hv_nmos w=259u l=0.9u ng=37
xt7 tails vtail 0 0 sg13_hv_nmos w=259u l=0.9u ng=37

* 1 Tohm from every node lets the operating points converge at ss
.options rshunt=1e12
.control
noise v(vtail) vb0 dec 10 1e3 1e9 1
setplot noise1
write dac.raw all
.endc
.end
