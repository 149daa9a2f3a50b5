vtoc converter, control voltage to combiner weight C

vcc vcc 0 {vdd}
iib vcc ib 20u
vctrl vctrl 0 1.5
vmid vmid 0 1.5

xdut vcc 0 vctrl vmid ib cx cy vtoc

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

* transfer from vctrl = 1.2 to 1.8 V, index 8 is vmid - 0.22 V
save all @n.xdut.xm2.nsg13_hv_nmos[vdss] @n.xdut.xm3.nsg13_hv_nmos[vdss]
dc vctrl 1.2 1.8 0.01
let ix = i(vmx)
let iy = i(vmy)
let c = ix/(ix + iy)
let iin = -i(vctrl)
let c_m220 = c[8]
let c_m110 = c[19]
let c_0 = c[30]
let c_p110 = c[41]
let c_p220 = c[52]
let slope_m220 = (c[7] - c[9])/0.02
let slope_m110 = (c[18] - c[20])/0.02
let slope_0 = (c[29] - c[31])/0.02
let slope_p110 = (c[40] - c[42])/0.02
let slope_p220 = (c[51] - c[53])/0.02
let slope_end_ratio = (slope_m220 + slope_p220)/(2*slope_0)
let ic_ua = (ix[30] + iy[30])*1e6
let iin_max_na = vecmax(iin)*1e9
let iin_min_na = vecmin(iin)*1e9
let vbc1 = v(vctrl) - v(xdut.x1)
let vbc2 = v(vmid) - v(xdut.x2)
let vbc_q1_max = vecmax(vbc1)
let vbc_q2_max = vecmax(vbc2)
let vsink_e1_min = vecmin(v(xdut.e1))
let vsink_e2_min = vecmin(v(xdut.e2))
let sat_e1 = v(xdut.e1) - @n.xdut.xm2.nsg13_hv_nmos[vdss]
let sat_e2 = v(xdut.e2) - @n.xdut.xm3.nsg13_hv_nmos[vdss]
let sink_margin_min = min(vecmin(sat_e1), vecmin(sat_e2))
let vib = v(ib)[30]
print c_m220 c_m110 c_0 c_p110 c_p220
print slope_m220 slope_m110 slope_0 slope_p110 slope_p220 slope_end_ratio
print ic_ua iin_max_na iin_min_na vib
print vbc_q1_max vbc_q2_max vsink_e1_min vsink_e2_min sink_margin_min
let emit_lo_v = 0.8 - (v(cx)[52] - 0.5)
let emit_hi_v = v(vcc)[0] - 0.6 - (v(cy)[52] - 0.5)
set emit_lo = $&emit_lo_v
set emit_hi = $&emit_hi_v

* compliance ends, lowest output at 0.8 V and highest at vcc - 0.6 V
alter vemit dc=$emit_lo
dc vctrl 1.28 1.72 0.44
let c_lo = i(vmx)/(i(vmx) + i(vmy))
let c_m220_out_lo = c_lo[0]
let c_p220_out_lo = c_lo[1]
let out_lo_min = vecmin(v(cx))
print c_m220_out_lo c_p220_out_lo out_lo_min
alter vemit dc=$emit_hi
dc vctrl 1.28 1.72 0.44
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
.endc

.end
