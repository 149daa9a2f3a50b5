blk_divider divider chain on the bias cell from a cml clock to the counter output
.include ../../spice/divider.sp
.param fin=3.0g sw0=0 sw1=1 sw2=0
.options method=trap

* supplies, with the bench's own logic on vddl_bench
vvcc vcc 0 {vdd}
vvddl vddl 0 {vddl}
vbench vddl_bench 0 {vddl}
vdrv vcc_drv 0 {vdd}

* tap buffer replica, 300 mV cml from a pulse source through 50 ohm; the first edge waits
* 100 ps, because an edge at 0 stopped the 2.5 and 3.6 GHz runs at ff with wcs passives
vclk_p base_p 0 pulse({vdd-1.0} {vdd-0.6} 100p 30p 30p {0.5/fin-30p} {1/fin})
vclk_n base_n 0 pulse({vdd-0.6} {vdd-1.0} 100p 30p 30p {0.5/fin-30p} {1/fin})
rsrc_p base_p drv_p 50
rsrc_n base_n drv_n 50
xq1 clk_n drv_p drv_tail 0 npn13G2 Nx=2
xq2 clk_p drv_n drv_tail 0 npn13G2 Nx=2
itail drv_tail 0 1m
xr1 vcc_drv clk_p 0 rppd w=2u l=2.04u m=1 b=0
xr2 vcc_drv clk_n 0 rppd w=2u l=2.04u m=1 b=0

* bias cell on a supply of its own, so that vcc carries the chain alone; ib_out, an equal
* output, feeds the converter's static copy, and the rest load diodes like their blocks' mirrors
vbias vcc_bias 0 {vdd}
xbias vcc_bias vddl 0 vddl vmid ib_dac ib_vtoc ib_cp ib_div2 ib_div23 ib_c2c ib_copy bias
xload_dac ib_dac ib_dac 0 0 sg13_hv_nmos w=10u l=2u ng=2
xload_vtoc ib_vtoc ib_vtoc 0 0 sg13_hv_nmos w=10u l=2u ng=1
xload_cp ib_cp ib_cp 0 0 sg13_hv_nmos w=13.4u l=2u ng=16

* swallow count through kit buffers
vs0 s0_src 0 {sw0*vddl}
vs1 s1_src 0 {sw1*vddl}
vs2 s2_src 0 {sw2*vddl}
xb0 s0 s0_src vddl_bench 0 sg13g2_buf_1
xb1 s1 s1_src vddl_bench 0 sg13g2_buf_1
xb2 s2 s2_src vddl_bench 0 sg13g2_buf_1

* align low and no reference edge
valign align_src 0 0
xbalign align align_src vddl_bench 0 sg13g2_buf_1
vref ref_src 0 0
rref ref_src ref 50

xdut vcc vddl 0 clk_p clk_n s0 s1 s2 align ref ib_div2 ib_div23 ib_c2c div divider

* detector flop clock pin and its wire
xload q q_n div q_n vddl_bench vddl_bench 0 sg13g2_dfrbp_1
xwire div 0 cparasitic c=8f

* static copy of the converter, for its share of the vcc current
vvcc_c2c vcc_c2c 0 {vdd}
vhigh in_high 0 {vdd}
vlow in_low 0 {vdd-0.3}
xc2c_copy vcc_c2c vddl_bench 0 in_high in_low ib_copy c2c_copy cml2cmos

.control
* 3.0 GHz, s = 2: period, supply currents
alterparam fin=3.0g
alterparam sw0=0
alterparam sw1=1
alterparam sw2=0
reset
tran 6.6p 20n 0 6.6p
let half = 0.5*v(vddl)[0]
meas tran t1 when v(div)=$&half rise=1 from=2.5n > /dev/null
meas tran t2 when v(div)=$&half rise=2 from=2.5n > /dev/null
let div_period_ns = (t2 - t1)/1n
print div_period_ns
meas tran ivcc avg i(vvcc) from=$&t1 to=$&t2 > /dev/null
meas tran ivddl avg i(vvddl) from=$&t1 to=$&t2 > /dev/null
meas tran ic2c avg i(vvcc_c2c) from=$&t1 to=$&t2 > /dev/null
let vcc_ma = -ivcc/1m
let vddl_ma = -ivddl/1m
let prescaler_ma = (ic2c - ivcc)/1m
print vcc_ma vddl_ma prescaler_ma

* 2.5 GHz, s = 0: n = 20
alterparam fin=2.5g
alterparam sw1=0
reset
tran 8p 20n 0 8p
let half = 0.5*v(vddl)[0]
meas tran t1 when v(div)=$&half rise=1 from=2.5n > /dev/null
meas tran t2 when v(div)=$&half rise=2 from=2.5n > /dev/null
let n_2g5 = (t2 - t1)*2.5g
print n_2g5

* 3.6 GHz, s = 4: n = 28 and the modulus loop
alterparam fin=3.6g
alterparam sw2=1
reset
tran 5.5p 19n 0 5.5p
let half = 0.5*v(vddl)[0]
meas tran t1 when v(div)=$&half rise=1 from=2.5n > /dev/null
meas tran t2 when v(div)=$&half rise=2 from=2.5n > /dev/null
let n_3g6 = (t2 - t1)*3.6g
print n_3g6
let clock = v(xdut.half_p) - v(xdut.half_n)
let level = v(xdut.xdiv23.x) - v(xdut.xdiv23.vref)
meas tran tmod when v(xdut.mod)=$&half fall=1 from=$&t1 > /dev/null
meas tran tpre when v(xdut.pre)=$&half rise=last from=$&t1 to=$&tmod > /dev/null
meas tran tedge when clock=0 rise=last from=$&t1 to=$&tpre > /dev/null

* x can pass vref before mod reaches half vddl where the switch is weak, so the search starts at
* the converter's edge
meas tran tlevel when level=0 rise=1 from=$&tpre > /dev/null
meas tran level_low min level from=$&t1 to=$&tmod > /dev/null
let modulus_loop_ns = (tlevel - tedge)/1n
let modulus_slack_ns = (tedge + 2/1.8g - tlevel)/1n
let mod_margin_mv = -level_low/1m
print modulus_loop_ns modulus_slack_ns mod_margin_mv

* 3.6 GHz, s = 0: converter duty at 900 MHz
alterparam sw2=0
reset
tran 5.5p 6n 0 5.5p
let half = 0.5*v(vddl)[0]
meas tran tr1 when v(xdut.pre)=$&half rise=3 > /dev/null
meas tran tf1 when v(xdut.pre)=$&half fall=1 from=$&tr1 > /dev/null
meas tran tr2 when v(xdut.pre)=$&half rise=4 > /dev/null
let duty_pct = 100*(tf1 - tr1)/(tr2 - tr1)
print duty_pct
.endc
.end
