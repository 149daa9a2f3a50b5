* bogvco oscillator bench circuit: the vco, its bias and the tap loads at one band and vctrl
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)} bit2={floor(band/4)}

* supplies
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}

* logic inputs from kit tie cells
xtie_rst_n rst_n vddl 0 sg13g2_tiehi
xtie_preset preset vddl 0 sg13g2_tielo
xtie_en en vddl 0 sg13g2_tiehi
.if (bit0 == 1)
xtie_band0 band0 vddl 0 sg13g2_tiehi
.else
xtie_band0 band0 vddl 0 sg13g2_tielo
.endif
.if (bit1 == 1)
xtie_band1 band1 vddl 0 sg13g2_tiehi
.else
xtie_band1 band1 vddl 0 sg13g2_tielo
.endif
.if (bit2 == 1)
xtie_band2 band2 vddl 0 sg13g2_tiehi
.else
xtie_band2 band2 vddl 0 sg13g2_tielo
.endif

* bias
xbias vcc vddl 0 rst_n vmid ib_dac ib_vtoc ib_cp ib_div2 ib_div23 ib_c2c ib_out bias
* bias outputs of blocks outside this bench, into diodes like their own
xload_cp ib_cp ib_cp 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_div23 ib_div23 ib_div23 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_c2c ib_c2c ib_c2c 0 0 sg13_hv_nmos w=10u l=0.5u ng=1

* oscillator
vctl vctrl 0 {vcontrol}
.if (held == 1)
* the tap held at its balance point, where the ring's own operating point puts it
etap_p tap_p 0 poly(1) vcc 0 -0.15 1
etap_n tap_n 0 poly(1) vcc 0 -0.15 1
rload_dac ib_dac 0 40k
rload_vtoc ib_vtoc 0 40k
.else
xvco vcc vddl 0 vctrl vmid band0 band1 band2 ib_dac ib_vtoc tap_p tap_n rst_n preset vco
.endif

.if (loaded == 1)
* tap into the divide-by-2 and the output buffer, wires as in the top level
xw_tap_p tap_p 0 cparasitic c=15f
xw_tap_n tap_n 0 cparasitic c=15f
xdiv2 vcc 0 tap_p tap_n ib_div2 half_p half_n div2
xw_half_p half_p 0 cparasitic c=5f
xw_half_n half_n 0 cparasitic c=5f
xout vcc vddl 0 tap_p tap_n en rst_n ib_out clk_p clk_n outbuf
rclk_p clk_p vcc 50
rclk_n clk_n vcc 50
cpad_p clk_p 0 0.3p
cpad_n clk_n 0 0.3p
.else
* the latches of the tap loads have no unique DC state, so the weight runs leave them out
xload_div2 ib_div2 ib_div2 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_out ib_out ib_out 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
.endif
