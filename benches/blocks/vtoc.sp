vtoc converter on the bias cell, control voltage to combiner weight C

.param tramp=10n thold=1u tpreset=128n
.csparam release={tramp+thold} preset_end={tramp+thold+tpreset} stop={tramp+thold+1u}

* 1 Tohm from every node lets the noise runs' operating point converge at ff
.options rshunt=1e12

* supplies ramp from zero, reset released thold after the ramp
vcc vcc 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vddl vddl 0 dc {vddl} pwl(0 0 {tramp} {vddl})
vrst rst_src 0 dc {vddl} pwl(0 0 {tramp+thold} 0 {tramp+thold+100p} {vddl})
xrst rst_n rst_src vddl 0 sg13g2_buf_1

* bias cell as the source of ib and vmid, its unused outputs on diodes like their blocks' mirrors
xbias vcc vddl 0 rst_n vmid ib_dac ib ib_cp ib_div2 ib_div23 ib_c2c ib_out bias
xload_dac ib_dac ib_dac 0 0 sg13_hv_nmos w=10u l=2u ng=2
xload_cp ib_cp ib_cp 0 0 sg13_hv_nmos w=13.4u l=2u ng=16
xload_div2 ib_div2 ib_div2 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_div23 ib_div23 ib_div23 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_c2c ib_c2c ib_c2c 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_out ib_out ib_out 0 0 sg13_hv_nmos w=10u l=1u ng=1

* vctrl set from vmid, so that the sweep's points sit at the same offsets at every corner
vctrl vctrl vmid 0

xdut vcc 0 vctrl vmid ib cx cy rst_n vtoc

* combiner diodes, one npn13G2 each
vmx cx lx 0
vmy cy ly 0
xlx lx lx emit 0 npn13G2 Nx=1
xly ly ly emit 0 npn13G2 Nx=1
vemit emit 0 0.5

* ix - iy as a voltage for the noise run
hx out mid vmx 1
hy mid 0 vmy -1

.control
set num_threads=1

* transfer from vmid - 0.4 V to vmid + 0.4 V, the pump's range, index 18 is vmid - 0.22 V; the
* input current, junctions and sinks are judged from vmid - 0.3 V to vmid + 0.3 V (index 10 to 70)
save all @n.xdut.xm2.nsg13_hv_nmos[vdss] @n.xdut.xm3.nsg13_hv_nmos[vdss]
dc vctrl -0.4 0.4 0.01
let ix = i(vmx)
let iy = i(vmy)
let c = ix/(ix + iy)
let iin = -i(vctrl)
let c_m220 = c[18]
let c_m110 = c[29]
let c_0 = c[40]
let c_p110 = c[51]
let c_p220 = c[62]
let slope_m220 = (c[17] - c[19])/0.02
let slope_m110 = (c[28] - c[30])/0.02
let slope_0 = (c[39] - c[41])/0.02
let slope_p110 = (c[50] - c[52])/0.02
let slope_p220 = (c[61] - c[63])/0.02
let slope_end_ratio = (slope_m220 + slope_p220)/(2*slope_0)
let ic_ua = (ix[40] + iy[40])*1e6
let iin_max_na = vecmax(iin[10,70])*1e9
let iin_min_na = vecmin(iin[10,70])*1e9
let vbc1 = v(vctrl) - v(xdut.x1)
let vbc2 = v(vmid) - v(xdut.x2)
let vbc_q1_max = vecmax(vbc1[10,70])
let vbc_q2_max = vecmax(vbc2[10,70])
let vsink_e1_min = vecmin(v(xdut.e1)[10,70])
let vsink_e2_min = vecmin(v(xdut.e2)[10,70])
let sat_e1 = v(xdut.e1) - @n.xdut.xm2.nsg13_hv_nmos[vdss]
let sat_e2 = v(xdut.e2) - @n.xdut.xm3.nsg13_hv_nmos[vdss]
let sink_margin_min = min(vecmin(sat_e1[10,70]), vecmin(sat_e2[10,70]))
let vib = v(ib)[40]
let offset = v(vctrl) - v(vmid)
let vmid_v = v(vmid)[40]
meas dc vctrl_c1 find v(vctrl) when c=0.1
meas dc vctrl_c9 find v(vctrl) when c=0.9
meas dc offset_c1 find offset when c=0.1
meas dc offset_c9 find offset when c=0.9
set offset_c1 = $&offset_c1
set offset_c9 = $&offset_c9
let c_m400 = c[0]
let c_m300 = c[10]
let c_m250 = c[15]
let c_m200 = c[20]
let c_m150 = c[25]
let c_m100 = c[30]
let c_m050 = c[35]
let c_p050 = c[45]
let c_p100 = c[50]
let c_p150 = c[55]
let c_p200 = c[60]
let c_p250 = c[65]
let c_p300 = c[70]
let c_p400 = c[80]
print c_m220 c_m110 c_0 c_p110 c_p220 vmid_v
print c_m400 c_m300 c_m250 c_m200 c_m150 c_m100 c_m050 c_p050 c_p100 c_p150 c_p200 c_p250 c_p300 c_p400
print slope_m220 slope_m110 slope_0 slope_p110 slope_p220 slope_end_ratio
print ic_ua iin_max_na iin_min_na vib
print vbc_q1_max vbc_q2_max vsink_e1_min vsink_e2_min sink_margin_min
let emit_lo_v = 0.8 - (v(cx)[62] - 0.5)
let emit_hi_v = v(vcc)[0] - 0.6 - (v(cy)[62] - 0.5)
set emit_lo = $&emit_lo_v
set emit_hi = $&emit_hi_v

* compliance ends, lowest output at 0.8 V and highest at vcc - 0.6 V
alter vemit dc=$emit_lo
dc vctrl -0.22 0.22 0.44
let c_lo = i(vmx)/(i(vmx) + i(vmy))
let c_m220_out_lo = c_lo[0]
let c_p220_out_lo = c_lo[1]
let out_lo_min = vecmin(v(cx))
print c_m220_out_lo c_p220_out_lo out_lo_min
alter vemit dc=$emit_hi
dc vctrl -0.22 0.22 0.44
let c_hi = i(vmx)/(i(vmx) + i(vmy))
let c_m220_out_hi = c_hi[0]
let c_p220_out_hi = c_hi[1]
let out_hi_max = vecmax(v(cy))
print c_m220_out_hi c_p220_out_hi out_hi_max
alter vemit dc=0.5

* small-signal bandwidth of iy - ix at C = 0.5
alter vctrl ac=1
ac dec 20 100k 1g
let gm = mag(i(vmy) - i(vmx))
let phase = 180/pi*cph(i(vmy) - i(vmx))
let gm_half = gm[0]/sqrt(2)
meas ac bw_hz when gm=gm_half
meas ac phase_3m2_deg find phase at=3.2meg
let gm_ua_per_v = gm[0]*1e6
print gm_ua_per_v

* noise of ix - iy at C = 0.5, at 10 kHz and 1 MHz
noise v(out) vctrl dec 2 10k 1meg
setplot previous
let noise_10k_pa = onoise_spectrum[0]*1e12
let noise_1m_pa = onoise_spectrum[4]*1e12
let en_1m_nv = inoise_spectrum[4]*1e9
print noise_10k_pa noise_1m_pa en_1m_nv

* noise at C = 0.1 and 0.9, where the bias cell's tail noise reaches C
alter vctrl dc=$offset_c1
noise v(out) vctrl dec 2 10k 10meg
setplot previous
let en_c1_10k_nv = inoise_spectrum[0]*1e9
let en_c1_100k_nv = inoise_spectrum[2]*1e9
let en_c1_1m_nv = inoise_spectrum[4]*1e9
let en_c1_10m_nv = inoise_spectrum[6]*1e9
print en_c1_10k_nv en_c1_100k_nv en_c1_1m_nv en_c1_10m_nv
alter vctrl dc=$offset_c9
noise v(out) vctrl dec 2 10k 10meg
setplot previous
let en_c9_10k_nv = inoise_spectrum[0]*1e9
let en_c9_100k_nv = inoise_spectrum[2]*1e9
let en_c9_1m_nv = inoise_spectrum[4]*1e9
let en_c9_10m_nv = inoise_spectrum[6]*1e9
print en_c9_10k_nv en_c9_100k_nv en_c9_1m_nv en_c9_10m_nv
alter vctrl dc=0
alter vctrl ac=0

* start-up: tail current at reset release and at the end of the 16-cycle preset wait
op
let tail_final = i(vmx) + i(vmy)
let gate_final = v(xdut.tail)
set tail_final = $&tail_final
set gate_final = $&gate_final
tran 0.2n $&stop uic
let tail_error_pct = 100*(i(vmx) + i(vmy) - $tail_final)/$tail_final
meas tran tail_release_pct find tail_error_pct at=$&release
meas tran tail_preset_end_pct find tail_error_pct at=$&preset_end
meas tran tail_step_max_pct max tail_error_pct from=$&release to=$&preset_end
meas tran tail_step_min_pct min tail_error_pct from=$&release to=$&preset_end
meas tran tail_end_pct find tail_error_pct at=$&stop
let gate_error_mv = 1000*(v(xdut.tail) - $gate_final)
meas tran gate_preset_end_mv find gate_error_mv at=$&preset_end
.endc

.end
