blk_bias: bias cell start-up, outputs and vmid

.param tramp=1u thold=1u
.option method=trap

* supplies ramp from zero, reset released thold after the ramp
vcc vcc 0 dc {vdd} ac 1 pwl(0 0 {tramp} {vdd})
vddl vddl 0 dc {vddl} pwl(0 0 {tramp} {vddl})
vddlrst vddl_rst 0 dc {vddl} pwl(0 0 {tramp} {vddl})
vrst rst_src 0 dc {vddl} pwl(0 0 {tramp+thold} 0 {tramp+thold+100p} {vddl})
xrst rst_n rst_src vddl_rst 0 sg13g2_buf_1

xdut vcc vddl 0 rst_n vmid ib_dac ib_vtoc ib_cp ib_div2 ib_div23 ib_c2c ib_out bias

* consumer replicas, each a diode-connected sg13_hv_nmos behind a probe
vpdac ib_dac ld_dac 0
xldac ld_dac ld_dac 0 0 sg13_hv_nmos w=2u l=1u ng=1
vpvtoc ib_vtoc ld_vtoc 0
xldvtoc ld_vtoc ld_vtoc 0 0 sg13_hv_nmos w=2u l=1u ng=1
vpcp ib_cp ld_cp 0
xldcp ld_cp ld_cp 0 0 sg13_hv_nmos w=2u l=1u ng=1
vpdiv2 ib_div2 ld_div2 0
xlddiv2 ld_div2 ld_div2 0 0 sg13_hv_nmos w=2u l=1u ng=1
vpdiv23 ib_div23 ld_div23 0
xlddiv23 ld_div23 ld_div23 0 0 sg13_hv_nmos w=2u l=1u ng=1
vpc2c ib_c2c ld_c2c 0
xldc2c ld_c2c ld_c2c 0 0 sg13_hv_nmos w=2u l=1u ng=1
vpout ib_out ld_out 0
xldout ld_out ld_out 0 0 sg13_hv_nmos w=2u l=1u ng=1

* converter reference side: npn13G2 into a pMOS diode as in the converter, about 30 uA
vccref vcc_ref 0 dc {vdd} pwl(0 0 {tramp} {vdd})
xmref qref_c qref_c vcc_ref vcc_ref sg13_hv_pmos w=60u l=1u ng=6
xqref qref_c vmid qref_e 0 npn13G2 Nx=1
xreref qref_e 0 0 rppd w=1u l=100u b=0

* pump preset follower gate
xmpreset 0 vmid 0 0 sg13_hv_nmos w=20u l=1u ng=4

.control
set filetype=binary

* settled state, reset released
op
let vmid_final = v(vmid)
let ib_final = i(vpcp)
set vmid_final = "$&vmid_final"
set ib_final = "$&ib_final"
let vmid_v = v(vmid)
let ib_dac_ua = i(vpdac)*1e6
let ib_vtoc_ua = i(vpvtoc)*1e6
let ib_cp_ua = i(vpcp)*1e6
let ib_div2_ua = i(vpdiv2)*1e6
let ib_div23_ua = i(vpdiv23)*1e6
let ib_c2c_ua = i(vpc2c)*1e6
let ib_out_ua = i(vpout)*1e6
let icc_ua = -i(vcc)*1e6
let iddl_ua = -i(vddl)*1e6
echo "vmid_v = $&vmid_v"
echo "ib_dac_ua = $&ib_dac_ua"
echo "ib_vtoc_ua = $&ib_vtoc_ua"
echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_div2_ua = $&ib_div2_ua"
echo "ib_div23_ua = $&ib_div23_ua"
echo "ib_c2c_ua = $&ib_c2c_ua"
echo "ib_out_ua = $&ib_out_ua"
echo "icc_ua = $&icc_ua"
echo "iddl_ua = $&iddl_ua"

* reference change over the 2.5 V tolerance, seen at the pump output
dc vcc 2.375 2.625 0.125
let iref_supply_pct = 100*(i(vpcp)[2] - i(vpcp)[0])/i(vpcp)[1]
echo "iref_supply_pct = $&iref_supply_pct"

* ib_out from 0.5 V to vcc - 0.5 V, its load diode shifted by the probe
dc vpout -1.2 1.6 0.01
let top = v(vcc)[0] - 0.5
meas dc ilow find i(vpout) when v(ib_out)=0.5 > /dev/null
meas dc ihigh find i(vpout) when v(ib_out)=$&top > /dev/null
let ib_compliance_pct = 100*(ihigh - ilow)/ilow
echo "ib_compliance_pct = $&ib_compliance_pct"

* supply to vmid at 1 MHz, set by the follower's resistor load
ac dec 10 100k 10Meg
let vmid_psr_db = db(v(vmid)[10])
echo "vmid_psr_db = $&vmid_psr_db"

* start-up with a 1 us ramp
tran 0.5n 4u
meas tran vrel find v(vmid) at=1.999u > /dev/null
let outside = abs(i(vpcp) - $ib_final) gt 0.01*$ib_final
let vmid_release_v = vrel
let vmid_error_mv = (vrel - $vmid_final)*1e3
let startup_us = vecmax(outside*time)*1e6
echo "vmid_release_v = $&vmid_release_v"
echo "vmid_error_mv = $&vmid_error_mv"
echo "startup_us = $&startup_us"

* fast ramp
alterparam tramp=10n
reset
tran 0.2n 3u
meas tran vrel find v(vmid) at=1.009u > /dev/null
let outside = abs(i(vpcp) - $ib_final) gt 0.01*$ib_final
let vmid_error_fast_mv = (vrel - $vmid_final)*1e3
let startup_fast_us = vecmax(outside*time)*1e6
echo "vmid_error_fast_mv = $&vmid_error_fast_mv"
echo "startup_fast_us = $&startup_fast_us"

* slow ramp
alterparam tramp=100u
reset
tran 50n 102u
meas tran vrel find v(vmid) at=100.999u > /dev/null
let outside = abs(i(vpcp) - $ib_final) gt 0.01*$ib_final
let vmid_error_slow_mv = (vrel - $vmid_final)*1e3
let startup_slow_us = vecmax(outside*time)*1e6
echo "vmid_error_slow_mv = $&vmid_error_slow_mv"
echo "startup_slow_us = $&startup_slow_us"

* vmid noise, 10 kHz to 20 MHz
noise v(vmid) vcc dec 20 10k 20Meg
let vmid_noise_uv = onoise_total*1e6
echo "vmid_noise_uv = $&vmid_noise_uv"
setplot previous
let vmid_nsd_3meg_nv = onoise_spectrum[50]*1e9
echo "vmid_nsd_3meg_nv = $&vmid_nsd_3meg_nv"

* The jitter share is an estimate. The spectrum is weighted by Kvco/f (2.7 GHz/V, planned) and by
* 1 - H of a loop with a 3.2 MHz crossover and its zero and pole a factor of 4 away, at 3.0 GHz.
let s = j(2*pi*frequency)
let wc = 2*pi*3.2e6
let loop = (1 + 4*s/wc)/(s*s*(1 + s/(4*wc)))
let sc = j(wc)
let gain = 1/mag((1 + 4*sc/wc)/(sc*sc*(1 + sc/(4*wc))))
let phase_psd = (2.7e9*onoise_spectrum/frequency)^2*mag(1/(1 + gain*loop))^2
let phase_var = integ(phase_psd)
let vmid_jitter_ps = sqrt(phase_var[length(phase_var)-1])/(2*pi*3e9)*1e12
echo "vmid_jitter_ps = $&vmid_jitter_ps"
.endc

.end
