bogvco combiner noise current at bias points across the cycle, with the converter and bias

.include corner.sp

* supplies and bias
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
vrst rst_n 0 {vddl}
xbias vcc vddl 0 rst_n vmid ib_dac ib_vtoc ib_cp ib_div2 ib_div23 ib_c2c ib_out bias
* bias outputs of blocks outside this bench, into diodes like their own
xload_dac ib_dac ib_dac 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_cp ib_cp ib_cp 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_div2 ib_div2 ib_div2 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_div23 ib_div23 ib_div23 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_c2c ib_c2c ib_c2c 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_out ib_out ib_out 0 0 sg13_hv_nmos w=10u l=0.5u ng=1

* converter at the lock point, its control voltage the noise analysis' input
vctl vctrl 0 dc {vlock} ac 1
xconv vcc 0 vctrl vmid ib_vtoc cx cy rst_n vtoc
xw_cx cx 0 cparasitic c=5f
xw_cy cy 0 cparasitic c=5f

* ring inputs, the tail line and band switches held at the ring's levels
vx_p x_p 0 {vhigh}
vx_n x_n 0 {vlow}
vy_p y_p 0 {vlow}
vy_n y_n 0 {vhigh}
vtl vtail 0 {vtail}
vh0 band0_hb 0 {hb0}
vh1 band1_hb 0 {hb1}
vh2 band2_hb 0 {hb2}

xdut vcc 0 x_p x_n y_p y_n cx cy vtail band0_hb band1_hb band2_hb out_p out_n combiner

* differential short across the outputs, its current read across 1 ohm
vsense out_p short 0
csense short out_n 1
hsense sense 0 vsense 1

* 1 Tohm from every node lets the operating points converge at ss
.options rshunt=1e12
.control
* bias points
.endc
.end
