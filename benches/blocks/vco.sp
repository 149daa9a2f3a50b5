blk_vco interpolating ring at band 4 on the bias cell, C from bench currents, tap into two cml input replicas
.include ../../spice/vco.sp
.param code=4 weight=0.5 offset=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
.options method=trap

* supplies: ring with dac, tap buffer, loads
vring vcc 0 {vdd}
vtapbuf vcc_tap 0 {vdd}
vload vcc_load 0 {vdd}
vvddl vddl 0 {vddl}

* band code through kit buffers
vb0 band0_src 0 {bit0*vddl}
vb1 band1_src 0 {bit1*vddl}
vb2 band2_src 0 {bit2*vddl}
xbuf0 band0 band0_src vddl 0 sg13g2_buf_1
xbuf1 band1 band1_src vddl 0 sg13g2_buf_1
xbuf2 band2 band2_src vddl 0 sg13g2_buf_1

* bias cell on a supply of its own, its unused outputs on diodes like their blocks' mirrors
vbias vcc_bias 0 {vdd}
xbias vcc_bias vddl 0 vddl vmid_bias ib_dac ib_vtoc ib_cp ib_div2 ib_div23 ib_c2c ib_out bias
vpvtoc ib_vtoc ld_vtoc 0
xld_vtoc ld_vtoc ld_vtoc 0 0 sg13_hv_nmos w=10u l=2u ng=1
xld_cp ib_cp ib_cp 0 0 sg13_hv_nmos w=13.4u l=2u ng=16
xld_div2 ib_div2 ib_div2 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xld_div23 ib_div23 ib_div23 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xld_c2c ib_c2c ib_c2c 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xld_out ib_out ib_out 0 0 sg13_hv_nmos w=10u l=1u ng=1

* the converter's outputs set C exactly: 24 times the bias cell's ib_vtoc, as the
* converter gives, split by the weight
fcx vcc_load cx vpvtoc {24*weight}
fcy vcc_load cy vpvtoc {24*(1-weight)}

* ring built from the leaf cells as in the vco subcircuit, without the converter
xdac vcc vddl 0 band0 band1 band2 ib_dac vtail band0_hb band1_hb band2_hb 0 band_dac
xcomb vcc 0 x_p x_n y_p y_n cx cy vtail band0_hb band1_hb band2_hb z_p z_n combiner
xinv5 vcc 0 z_p z_n vtail band0_hb band1_hb band2_hb a_p a_n ecl_inv
xinv1 vcc 0 a_p a_n vtail band0_hb band1_hb band2_hb b_p b_n ecl_inv
xinv2 vcc 0 b_p b_n vtail band0_hb band1_hb band2_hb y_p y_n ecl_inv
xinv3 vcc 0 y_p y_n vtail band0_hb band1_hb band2_hb d_p d_n ecl_inv
xinv4 vcc 0 d_p d_n vtail band0_hb band1_hb band2_hb x_p x_n ecl_inv
xtap vcc_tap 0 x_p x_n vtail band0_hb band1_hb band2_hb tap_p tap_n ecl_inv
xw_vtail vtail 0 cparasitic c=30f
xw_band0_hb band0_hb 0 cparasitic c=30f
xw_band1_hb band1_hb 0 cparasitic c=30f
xw_band2_hb band2_hb 0 cparasitic c=30f
xw_cx cx 0 cparasitic c=5f
xw_cy cy 0 cparasitic c=5f

* tap wire, then replicas of the divider and output buffer inputs
xw_tap_p tap_p 0 cparasitic c=15f
xw_tap_n tap_n 0 cparasitic c=15f
xfp vcc_load tap_p div_p 0 npn13G2 Nx=1
xfn vcc_load tap_n div_n 0 npn13G2 Nx=1
ifp div_p 0 0.4m
ifn div_n 0 0.4m
xd1 div_a div_p div_t1 0 npn13G2 Nx=1
xd2 div_b div_n div_t1 0 npn13G2 Nx=1
xd3 div_c div_n div_t2 0 npn13G2 Nx=1
xd4 div_d div_p div_t2 0 npn13G2 Nx=1
id1 div_t1 0 0.6m
id2 div_t2 0 0.6m
xop vcc_load tap_p out_p 0 npn13G2 Nx=1
xon vcc_load tap_n out_n 0 npn13G2 Nx=1
iop out_p 0 0.4m
ion out_n 0 0.4m
xo1 out_a out_p out_t1 0 npn13G2 Nx=1
xo2 out_b out_n out_t1 0 npn13G2 Nx=1
io1 out_t1 0 0.3m
xo3 out_c out_n out_t2 0 npn13G2 Nx=1
xo4 out_d out_p out_t2 0 npn13G2 Nx=1
io2 out_t2 0 0.3m
xo5 out_e out_p out_t3 0 npn13G2 Nx=1
xo6 out_f out_n out_t3 0 npn13G2 Nx=1
io3 out_t3 0 0.3m
rd1 vcc_load div_a 500
rd2 vcc_load div_b 500
rd3 vcc_load div_c 500
rd4 vcc_load div_d 500
ro1 vcc_load out_a 1k
ro2 vcc_load out_b 1k
ro3 vcc_load out_c 1k
ro4 vcc_load out_d 1k
ro5 vcc_load out_e 1k
ro6 vcc_load out_f 1k

* the vco subcircuit itself, with its converter, on its own supply
vwhole vcc_whole 0 {vdd}
vbias2 vcc_bias2 0 {vdd}
xbias2 vcc_bias2 vddl 0 vddl vmid ib_dac2 ib_vtoc2 ib_cp2 ib_div2_2 ib_div23_2 ib_c2c2 ib_out2
+ bias
xld_cp2 ib_cp2 ib_cp2 0 0 sg13_hv_nmos w=13.4u l=2u ng=16
xld_div2_2 ib_div2_2 ib_div2_2 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xld_div23_2 ib_div23_2 ib_div23_2 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xld_c2c2 ib_c2c2 ib_c2c2 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xld_out2 ib_out2 ib_out2 0 0 sg13_hv_nmos w=10u l=1u ng=1
vctrl vctrl vmid {offset}
xvco vcc_whole vddl 0 vctrl vmid band0 band1 band2 ib_dac2 ib_vtoc2 whole_p whole_n vddl 0 vco
xw_whole_p whole_p 0 cparasitic c=15f
xw_whole_n whole_n 0 cparasitic c=15f

.control
let weights = vector(5)
let weights[0] = 0.1
let weights[1] = 0.45
let weights[2] = 0.5
let weights[3] = 0.55
let weights[4] = 0.9
let freqs = vector(5)
let figures = vector(9)
save all @n.xcomb.xm1.nsg13_hv_nmos[vdss] @n.xinv1.xm1.nsg13_hv_nmos[vdss]
let index = 0
while index < 5
  let w = weights[index]
  alterparam weight = $&w
  reset
  tran 4p 9n 0 4p
  let tap = v(tap_p) - v(tap_n)
  meas tran t1 when tap=0 rise=1 td=3n > /dev/null
  meas tran t2 when tap=0 rise=9 td=3n > /dev/null
  let freqs[index] = 8/(t2 - t1)
  if index = 2
    meas tran tstart when tap=0.15 rise=1 > /dev/null
    meas tran tap_hi max v(tap_p) from=$&t1 to=$&t2 > /dev/null
    meas tran tap_lo min v(tap_p) from=$&t1 to=$&t2 > /dev/null
    meas tran iring avg i(vring) from=$&t1 to=$&t2 > /dev/null
    meas tran itapbuf avg i(vtapbuf) from=$&t1 to=$&t2 > /dev/null
    let figures[0] = (tap_hi - tap_lo)/1m
    let figures[1] = -iring/1m
    let figures[2] = -itapbuf/1m
    let figures[3] = tstart/1n
    meas tran ibias avg i(vpvtoc) from=$&t1 to=$&t2 > /dev/null
    let figures[6] = ibias/1u
    let comb_margin = v(xcomb.t) - @n.xcomb.xm1.nsg13_hv_nmos[vdss]
    let inv_margin = v(xinv1.tail) - @n.xinv1.xm1.nsg13_hv_nmos[vdss]
    meas tran comb_low min comb_margin from=$&t1 to=$&t2 > /dev/null
    meas tran inv_low min inv_margin from=$&t1 to=$&t2 > /dev/null
    let figures[7] = comb_low
    let figures[8] = inv_low
    let whole = v(whole_p) - v(whole_n)
    meas tran w1 when whole=0 rise=1 td=3n > /dev/null
    meas tran w2 when whole=0 rise=9 td=3n > /dev/null
    meas tran iwhole avg i(vwhole) from=$&w1 to=$&w2 > /dev/null
    let figures[4] = 8/(w2 - w1)/1g
    let figures[5] = -iwhole/1m
  end
  let index = index + 1
end

let f_c01_ghz = freqs[0]/1g
let f_c05_ghz = freqs[2]/1g
let f_c09_ghz = freqs[4]/1g
let dfdc_ghz = (freqs[3] - freqs[1])/0.1/1g
let tap_swing_mv = figures[0]
let ring_ma = figures[1]
let tap_buffer_ma = figures[2]
let start_ns = figures[3]
let vco_vmid_ghz = figures[4]
let vco_ma = figures[5]
let bias_ua = figures[6]
let comb_sink_v = figures[7]
let inv_sink_v = figures[8]
let stand_in_pct = 100*(f_c05_ghz - vco_vmid_ghz)/vco_vmid_ghz
print f_c01_ghz f_c05_ghz f_c09_ghz dfdc_ghz tap_swing_mv ring_ma tap_buffer_ma start_ns vco_vmid_ghz vco_ma bias_ua
print comb_sink_v inv_sink_v stand_in_pct
.endc
.end
