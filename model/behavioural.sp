* behavioural stand-ins with the ports of the transistor blocks

* the oscillator stand-in is written by the bench from the slope measured at its corner

* divider: divides the tap clock by a fixed ratio
.subckt divider_beh vcc vddl gnd clk_p clk_n s0 s1 s2 align ref ib_div2 ib_div23 ib_c2c div
+ ratio=24
bdiff sense gnd v = 0.5 + 2 * (v(clk_p) - v(clk_n))
aadc [sense] [clock] sense_adc
.model sense_adc adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1p fall_delay=1p)
adiv clock divided counter
.model counter d_fdiv(div_factor=ratio high_cycles={ratio/2} i_count=3
+ rise_delay=1p fall_delay=1p)
adac [divided] [level] unit_dac
.model unit_dac dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=50p t_fall=50p)
ediv div gnd poly(2) vddl gnd level gnd 0 0 0 0 1
rload_div2 ib_div2 gnd 40k
rload_div23 ib_div23 gnd 40k
rload_c2c ib_c2c gnd 40k
.ends

* reset-type detector with a 200 ps reset delay, cleared by clr too, wide held low
.subckt pfd_beh vddl gnd ref div arm clr off up dn tri hold wide
bref_in sref gnd v = v(ref) / v(vddl)
bdiv_in sdiv gnd v = v(div) / v(vddl)
boff_in soff gnd v = v(off) / v(vddl)
bclr_in sclr gnd v = v(clr) / v(vddl)
aadc [sref sdiv soff sclr] [dref ddiv doff dclr] sense_adc
.model sense_adc adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1p fall_delay=1p)
ahigh one high
.model high d_pullup
alow zero low
.model low d_pulldown
aup one dref zero reset dup dup_n flop
adn one ddiv zero reset ddn ddn_n flop
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=30p fall_delay=30p)
aand [dup ddn] both gate
.model gate d_and(rise_delay=170p fall_delay=170p)
aor [both dclr] reset either
.model either d_or(rise_delay=1p fall_delay=1p)
adac [dup ddn doff zero zero] [lup ldn ltri lhold lwide] unit_dac
.model unit_dac dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=40p t_fall=40p)
eup up gnd poly(2) vddl gnd lup gnd 0 0 0 0 1
edn dn gnd poly(2) vddl gnd ldn gnd 0 0 0 0 1
etri tri gnd poly(2) vddl gnd ltri gnd 0 0 0 0 1
ehold hold gnd poly(2) vddl gnd lhold gnd 0 0 0 0 1
ewide wide gnd poly(2) vddl gnd lwide gnd 0 0 0 0 1
.ends

* level shifter to the pump's supply
.subckt lvlshift_beh vcc vddl gnd up dn up_h up_hb dn_h dn_hb
bup_in sup gnd v = v(up) / v(vddl)
bdn_in sdn gnd v = v(dn) / v(vddl)
aadc [sup sdn] [dup ddn] sense_adc
.model sense_adc adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1p fall_delay=1p)
adac [dup ddn] [lup ldn] unit_dac
.model unit_dac dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=40p t_fall=40p)
eup_h up_h gnd poly(2) vcc gnd lup gnd 0 0 0 0 1
eup_hb up_hb gnd poly(2) vcc gnd lup gnd 0 1 0 0 -1
edn_h dn_h gnd poly(2) vcc gnd ldn gnd 0 0 0 0 1
edn_hb dn_hb gnd poly(2) vcc gnd ldn gnd 0 1 0 0 -1
.ends

* pump: (4 + code) * 6.25 uA, steered by the shifted pulses, none while tri-stated
.subckt cp_beh vcc vddl gnd up_h up_hb dn_h dn_hb tri preset icp0 icp1 icp2 vmid ib vctrl
bpump gnd vctrl i = (4 + (v(icp0) > 0.5 * v(vddl)) + 2 * (v(icp1) > 0.5 * v(vddl))
+ + 4 * (v(icp2) > 0.5 * v(vddl))) * 6.25u * (v(up_h) - v(dn_h)) / v(vcc)
+ * (v(tri) < 0.5 * v(vddl))
rload_ib ib gnd 40k
.ends

* filter with ideal elements of the transistor cell's values
.subckt lpf_beh vctrl gnd r=3.8k c1=54p c2=3.4p
rzero vctrl zero {r}
cone zero gnd {c1}
ctwo vctrl gnd {c2}
.ends

* bias: ideal vmid and 20 uA outputs
.subckt bias_beh vcc vddl gnd rst_n vmid ib_dac ib_vtoc ib_cp ib_div2 ib_div23 ib_c2c ib_out
vmid vmid gnd 1.5
idac vcc ib_dac 20u
ivtoc vcc ib_vtoc 20u
icp vcc ib_cp 20u
idiv2 vcc ib_div2 20u
idiv23 vcc ib_div23 20u
ic2c vcc ib_c2c 20u
iout vcc ib_out 20u
.ends

* output buffer as its input load only
.subckt outbuf_beh vcc vddl gnd in_p in_n en rst_n ib clk_p clk_n
cin_p in_p gnd 10f
cin_n in_n gnd 10f
rload_ib ib gnd 40k
rclk_p clk_p vcc 25
rclk_n clk_n vcc 25
.ends
