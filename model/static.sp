* static stand-ins that hold a block's outputs at a defined level and load its bias input,
* so that the operating point of each block group can be taken on its own

* the tap sits at its balance point, as the ring's own operating point puts it; a tap held
* high leaves the divider's latches without an operating point
.subckt vco_static vcc vddl gnd vctrl vmid band0 band1 band2 ib_dac ib_vtoc tap_p tap_n rst_n preset
etap_p tap_p gnd poly(1) vcc gnd -0.15 1
etap_n tap_n gnd poly(1) vcc gnd -0.15 1
rload_dac ib_dac gnd 40k
rload_vtoc ib_vtoc gnd 40k
.ends

.subckt divider_static vcc vddl gnd clk_p clk_n s0 s1 s2 align ref ib_div2 ib_div23 ib_c2c div
rdiv div gnd 1k
rload_div2 ib_div2 gnd 40k
rload_div23 ib_div23 gnd 40k
rload_c2c ib_c2c gnd 40k
.ends

.subckt pfd_static vddl gnd ref div arm clr off up dn tri hold wide
rup up gnd 1k
rdn dn gnd 1k
etri tri gnd vddl gnd 1
rhold hold gnd 1k
rwide wide gnd 1k
.ends

.subckt lvlshift_static vcc vddl gnd up dn up_h up_hb dn_h dn_hb
rup_h up_h gnd 1k
eup_hb up_hb gnd vcc gnd 1
rdn_h dn_h gnd 1k
edn_hb dn_hb gnd vcc gnd 1
.ends

.subckt cp_static vcc vddl gnd up_h up_hb dn_h dn_hb tri preset icp0 icp1 icp2 vmid ib vctrl
rload_ib ib gnd 40k
.ends

.subckt outbuf_static vcc vddl gnd in_p in_n en rst_n ib clk_p clk_n
rload_ib ib gnd 40k
.ends

.subckt lpf_static vctrl gnd
cload vctrl gnd 60p
.ends
