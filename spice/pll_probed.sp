* bogvco top level of spice/pll.sp with the supplies of each block on ports of their own, for the
* power bench's current probes; the power bench checks it against spice/pll.sp
.subckt pll_probed vcc_bias vddl_bias vcc_ring vcc_tap vcc_dac vddl_dac vcc_converter
+ vcc_divider vddl_divider vcc_detector vddl_detector vcc_outbuf vddl_outbuf
+ gnd ref rst_n band0 band1 band2 icp0 icp1 icp2 s0 s1 s2
+ preset off arm clr en clk_p clk_n div hold vctrl wide align

xbias vcc_bias vddl_bias gnd rst_n vmid ib_dac ib_vtoc ib_cp ib_div2 ib_div23 ib_c2c ib_out bias
xvco vcc_ring vcc_tap vcc_dac vddl_dac vcc_converter gnd vctrl vmid band0 band1 band2 ib_dac ib_vtoc
+ tap_p tap_n rst_n preset vco_probed
xdivider vcc_divider vddl_divider gnd tap_p tap_n s0 s1 s2 align ref ib_div2 ib_div23 ib_c2c div divider
xpfd vddl_detector gnd ref div arm clr off up dn tri hold wide pfd
xshift vcc_detector vddl_detector gnd up dn up_h up_hb dn_h dn_hb lvlshift
xpump vcc_detector vddl_detector gnd up_h up_hb dn_h dn_hb tri preset icp0 icp1 icp2 vmid ib_cp vctrl cp
xfilter vctrl gnd lpf
xout vcc_outbuf vddl_outbuf gnd tap_p tap_n en rst_n ib_out clk_p clk_n outbuf

* routing between blocks, 0.1 fF/um
xw_tap_p tap_p gnd cparasitic c=15f
xw_tap_n tap_n gnd cparasitic c=15f
xw_div div gnd cparasitic c=8f
xw_up up gnd cparasitic c=3f
xw_dn dn gnd cparasitic c=3f
xw_up_h up_h gnd cparasitic c=5f
xw_up_hb up_hb gnd cparasitic c=5f
xw_dn_h dn_h gnd cparasitic c=5f
xw_dn_hb dn_hb gnd cparasitic c=5f
xw_vctrl vctrl gnd cparasitic c=10f
xw_vmid vmid gnd cparasitic c=20f
.ends
