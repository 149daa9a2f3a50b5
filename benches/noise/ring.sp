bogvco ring phase sensitivity by charge kicks at one lock point

.include corner.sp

* supplies and bias
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
vrst rst_n 0 {vddl}
vpre preset 0 0
xbias vcc vddl 0 rst_n vmid ib_dac ib_vtoc ib_cp ib_div2 ib_div23 ib_c2c ib_out bias
* bias outputs of blocks outside this bench, into diodes like their own
xload_cp ib_cp ib_cp 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_div2 ib_div2 ib_div2 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_div23 ib_div23 ib_div23 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_c2c ib_c2c ib_c2c 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_out ib_out ib_out 0 0 sg13_hv_nmos w=10u l=0.5u ng=1

* band code and the lock point's control voltage
vb0 band0 0 {bit0*vddl}
vb1 band1 0 {bit1*vddl}
vb2 band2 0 {bit2*vddl}
vctl vctrl 0 {vlock}

* the vco subcircuit's cells, so that kicks reach the ring's nodes; the tail line passes a
* source that steps it by dvtail at step_time for the ring's slope to it
xdac vcc vddl 0 band0 band1 band2 ib_dac vtail_dac band0_hb band1_hb band2_hb preset band_dac
vstep vtail vtail_dac pwl(0 0 {step_time} 0 {step_time+10p} {dvtail})
xconv vcc 0 vctrl vmid ib_vtoc cx cy rst_n vtoc
xcomb vcc 0 x_p x_n y_p y_n cx cy vtail band0_hb band1_hb band2_hb z_p z_n combiner
xinv5 vcc 0 z_p z_n vtail band0_hb band1_hb band2_hb a_p a_n ecl_inv
xinv1 vcc 0 a_p a_n vtail band0_hb band1_hb band2_hb b_p b_n ecl_inv
xinv2 vcc 0 b_p b_n vtail band0_hb band1_hb band2_hb y_p y_n ecl_inv
xinv3 vcc 0 y_p y_n vtail band0_hb band1_hb band2_hb d_p d_n ecl_inv
xinv4 vcc 0 d_p d_n vtail band0_hb band1_hb band2_hb x_p x_n ecl_inv
xtap vcc 0 x_p x_n vtail band0_hb band1_hb band2_hb tap_p tap_n ecl_inv

* routing as in the vco subcircuit
xw_vtail vtail 0 cparasitic c=30f
xw_band0_hb band0_hb 0 cparasitic c=30f
xw_band1_hb band1_hb 0 cparasitic c=30f
xw_band2_hb band2_hb 0 cparasitic c=30f
xw_cx cx 0 cparasitic c=5f
xw_cy cy 0 cparasitic c=5f
xw_rst_n rst_n 0 cparasitic c=10f
xw_preset preset 0 cparasitic c=10f

* tap wire, and the inputs of the divide-by-2 and the output buffer, estimated
xw_tap_p tap_p 0 cparasitic c=35f
xw_tap_n tap_n 0 cparasitic c=35f

* charge kicks into inverter 1's output and the combiner's output
.include kicks.sp

* 1 Gohm from every node settles the operating point with the ring at its balance point
.options method=trap reltol=1e-5 rshunt=1e9
.control
tran $&run_step $&run_stop 0 $&run_step
write ring.raw v(tap_p) v(tap_n) v(a_p) v(a_n) v(b_p) v(b_n) v(x_p) v(x_n) v(y_p) v(y_n) v(z_p) v(z_n) v(cx) v(cy) v(vtail)
.endc
.end
