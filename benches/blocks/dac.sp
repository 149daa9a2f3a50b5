blk_dac band DAC tail line, band steps with the bypass closed, bypass release and noise
.param tref=8n tedge=100p topen={160*tref} tstop={topen+600n} delta=5m fcross=3e6
.param held={vdd-0.15} tramp=20n cswing=0.22
.csparam tref={tref} topen={topen} tstop={tstop} delta={delta} fcross={fcross} supply={vdd} logic={vddl}
.csparam held={held} hstep={held/50} cswing={cswing}
.options method=trap

* 1 Tohm from every node lets the operating points of the held loads converge at ff
.options rshunt=1e12

vcc vcc 0 dc {vdd} ac 1
vddl vddl 0 {vddl}

* bias cell as the source of ib_dac, of the converter's ib and of the ring copy's DAC
xbias vcc vddl 0 vddl vmid_bias ib_dac ib_vtoc ib_cp ib_div2 ib_div23 ib_c2c ib_out bias
xload_div2 ib_div2 ib_div2 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_div23 ib_div23 ib_div23 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_c2c ib_c2c ib_c2c 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_out ib_out ib_out 0 0 sg13_hv_nmos w=10u l=0.5u ng=1

* band code every tref cycles: the search's steps 8 cycles apart, a restart to code 4 from 0
* and from 7 16 cycles apart, then the preset falls 16 cycles after the last
vb0 band0_src 0 dc 0 pwl(0 0 {24*tref} 0 {24*tref+tedge} {vddl} {32*tref} {vddl} {32*tref+tedge}
+ 0 {40*tref} 0 {40*tref+tedge} {vddl} {48*tref} {vddl} {48*tref+tedge} 0 {64*tref} 0
+ {64*tref+tedge} {vddl} {72*tref} {vddl} {72*tref+tedge} 0 {80*tref} 0 {80*tref+tedge} {vddl}
+ {88*tref} {vddl} {88*tref+tedge} 0 {96*tref} 0 {96*tref+tedge} {vddl} {104*tref} {vddl}
+ {104*tref+tedge} 0 {136*tref} 0 {136*tref+tedge} {vddl} {144*tref} {vddl} {144*tref+tedge} 0)
vb1 band1_src 0 dc 0 pwl(0 0 {16*tref} 0 {16*tref+tedge} {vddl} {40*tref} {vddl} {40*tref+tedge}
+ 0 {56*tref} 0 {56*tref+tedge} {vddl} {80*tref} {vddl} {80*tref+tedge} 0 {128*tref} 0
+ {128*tref+tedge} {vddl} {144*tref} {vddl} {144*tref+tedge} 0)
vb2 band2_src 0 dc {vddl} pwl(0 {vddl} {56*tref} {vddl} {56*tref+tedge} 0 {112*tref} 0
+ {112*tref+tedge} {vddl})
vpreset preset_src 0 dc {vddl} pwl(0 {vddl} {topen} {vddl} {topen+tedge} 0)
xbuf0 band0 band0_src vddl 0 sg13g2_buf_1
xbuf1 band1 band1_src vddl 0 sg13g2_buf_1
xbuf2 band2 band2_src vddl 0 sg13g2_buf_1
xbufp preset preset_src vddl 0 sg13g2_buf_1

xdut vcc vddl 0 band0 band1 band2 ib_dac vtail band0_hb band1_hb band2_hb preset band_dac

* the ring's seven tails as load, inputs held at the crossing of the 300 mV swing, where the
* combiner's tail sink has the least headroom. The held inputs start at 0 V, where the operating
* point converges, and reach their level by a dc sweep or a ramp; from vdd - 0.15 V at once the
* operating point failed at tt and ss -40 C.
vhold hold 0 dc 0 pwl(0 0 {tramp} {held})

* the converter on the bias cell feeds the combiner's diodes, as in the IP; vctrl from vmid sets C
vc vctrl vmid_bias dc 0 pwl(0 0 1 0)
xconv vcc 0 vctrl vmid_bias ib_vtoc conv_x conv_y vddl vtoc
vmx conv_x cx 0
vmy conv_y cy 0
xcomb vcc 0 hold hold hold hold cx cy vtail band0_hb band1_hb band2_hb comb_p comb_n combiner
xinv5 vcc 0 hold hold vtail band0_hb band1_hb band2_hb a_p a_n ecl_inv
xinv1 vcc 0 hold hold vtail band0_hb band1_hb band2_hb b_p b_n ecl_inv
xinv2 vcc 0 hold hold vtail band0_hb band1_hb band2_hb y_p y_n ecl_inv
xinv3 vcc 0 hold hold vtail band0_hb band1_hb band2_hb d_p d_n ecl_inv
xinv4 vcc 0 hold hold vtail band0_hb band1_hb band2_hb x_p x_n ecl_inv
xtap vcc 0 hold hold vtail band0_hb band1_hb band2_hb tap_p tap_n ecl_inv
xw_vtail vtail 0 cparasitic c=30f
xw_band0_hb band0_hb 0 cparasitic c=30f
xw_band1_hb band1_hb 0 cparasitic c=30f
xw_band2_hb band2_hb 0 cparasitic c=30f

* tail probe: one 7 um finger of a tail device with its drain held at the tail node's level, so
* that the heating of the held stages does not enter the figure
vlevel probe_level 0 {vdd-1.05}
vprobe probe_level probe_drain 0
xprobe probe_drain vtail 0 0 sg13_hv_nmos w=7u l=0.9u ng=1

* a running ring at band 4 and C = 0.5 on a DAC copy, its tail line offset by vdelta; the
* ring's own cells are unpowered until the df/dvtail runs
vcc_ring vcc_ring 0 0
ircx vcc_ring rcx 0
ircy vcc_ring rcy 0
vrb0 rb0_src 0 0
vrb1 rb1_src 0 0
vrb2 rb2_src 0 {vddl}
xrbuf0 rb0 rb0_src vddl 0 sg13g2_buf_1
xrbuf1 rb1 rb1_src vddl 0 sg13g2_buf_1
xrbuf2 rb2 rb2_src vddl 0 sg13g2_buf_1
xrdac vcc vddl 0 rb0 rb1 rb2 ib_cp rtail_dac rb0_hb rb1_hb rb2_hb 0 band_dac
vdelta rtail rtail_dac 0
xrcomb vcc_ring 0 rx_p rx_n ry_p ry_n rcx rcy rtail rb0_hb rb1_hb rb2_hb rz_p rz_n combiner
xrinv5 vcc_ring 0 rz_p rz_n rtail rb0_hb rb1_hb rb2_hb ra_p ra_n ecl_inv
xrinv1 vcc_ring 0 ra_p ra_n rtail rb0_hb rb1_hb rb2_hb rb_p rb_n ecl_inv
xrinv2 vcc_ring 0 rb_p rb_n rtail rb0_hb rb1_hb rb2_hb ry_p ry_n ecl_inv
xrinv3 vcc_ring 0 ry_p ry_n rtail rb0_hb rb1_hb rb2_hb rd_p rd_n ecl_inv
xrinv4 vcc_ring 0 rd_p rd_n rtail rb0_hb rb1_hb rb2_hb rx_p rx_n ecl_inv
xrtap vcc_ring 0 rx_p rx_n rtail rb0_hb rb1_hb rb2_hb rtap_p rtap_n ecl_inv
xw_rtail rtail 0 cparasitic c=30f
xw_rb0_hb rb0_hb 0 cparasitic c=30f
xw_rb1_hb rb1_hb 0 cparasitic c=30f
xw_rb2_hb rb2_hb 0 cparasitic c=30f
xw_rtap_p rtap_p 0 cparasitic c=15f
xw_rtap_n rtap_n 0 cparasitic c=15f

.control
set filetype=binary
* ngspice's transient operating point off: it took the sources' values at time zero, not the
* altered code, and left vmid unsettled
optran 1 1 1 0 10u 0
save all @n.xcomb.xm1.nsg13_hv_nmos[vdss] @n.xinv1.xm1.nsg13_hv_nmos[vdss]

* settled tail current and vtail at each code, bypass closed, C = 0.5; each point is the end of a
* dc sweep of the held inputs from 0 V, and a sweep that stops short ends the run
let settled = vector(8)
let levels = vector(8)
let combiner_margins = vector(3)
let weights = vector(3)
let points = 0
let last = 0
let hold_end = 0
let vdss = 0
let inverter_margin = 0
let side = 0
let offset = 0
let diode_x = 0
let diode_y = 0
let code = 0
while code < 8
  let bit0 = (code - 2*floor(code/2))*logic
  let bit1 = (floor(code/2) - 2*floor(code/4))*logic
  let bit2 = floor(code/4)*logic
  alter vb0 dc=$&bit0
  alter vb1 dc=$&bit1
  alter vb2 dc=$&bit2
  let points = 0
  dc vhold 0 $&held $&hstep
  let points = length(v(hold))
  if points < 51
    echo "error: the held inputs' sweep stopped at code $&code"
    quit 1
  end
  let last = points - 1
  let hold_end = v(hold)[last]
  if abs(hold_end - held) > 1e-6
    echo "error: the held inputs' sweep ended at $&hold_end V"
    quit 1
  end
  let settled[code] = i(vprobe)[last]
  let levels[code] = v(vtail)[last]
  if code = 7
    let vdss = @n.xinv1.xm1.nsg13_hv_nmos[vdss]
    let inverter_margin = v(xinv1.tail)[last] - vdss[last]
  end
  let code = code + 1
end
let range = settled[7]/settled[0]
let tail_c4_ua = settled[4]*1e6
let vtail_c4_v = levels[4]
set range = "$&range"
set tail_c4_ua = "$&tail_c4_ua"
set vtail_c4_v = "$&vtail_c4_v"

* band steps every tstep with the bypass closed, then the preset falls
alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=$&logic
tran 0.1n $&tstop
let sequence = vector(17)
let sequence[0] = 4
let sequence[1] = 6
let sequence[2] = 7
let sequence[3] = 6
let sequence[4] = 5
let sequence[5] = 4
let sequence[6] = 2
let sequence[7] = 3
let sequence[8] = 2
let sequence[9] = 1
let sequence[10] = 0
let sequence[11] = 1
let sequence[12] = 0
let sequence[13] = 4
let sequence[14] = 6
let sequence[15] = 7
let sequence[16] = 4
let changes = vector(18)
let changes[1] = 16
let step = 2
while step < 18
  let changes[step] = changes[step - 1] + 8
  if (step = 14) | (step = 17)
    let changes[step] = changes[step - 1] + 16
  end
  let step = step + 1
end
let step_errors = vector(16)
let step = 1
while step < 17
  let at = changes[step + 1]*tref
  meas tran probe find i(vprobe) at=$&at > /dev/null
  let now = sequence[step]
  let step_errors[step - 1] = 100*(probe - settled[now])/settled[now]
  let step = step + 1
end
let step_worst_pct = 0
let index = 0
while index < 15
  if (index <> 12) & (abs(step_errors[index]) > step_worst_pct)
    let step_worst_pct = abs(step_errors[index])
  end
  let index = index + 1
end
let restart_worst_pct = abs(step_errors[12])
if abs(step_errors[15]) > restart_worst_pct
  let restart_worst_pct = abs(step_errors[15])
end
meas tran vtail_closed find v(vtail) at=$&topen > /dev/null
let settle_end = topen + 8*tref
meas tran vtail_open_max max v(vtail) from=$&topen to=$&tstop > /dev/null
meas tran vtail_open_min min v(vtail) from=$&topen to=$&tstop > /dev/null
meas tran vtail_open find v(vtail) at=$&settle_end > /dev/null
meas tran vtail_end find v(vtail) at=$&tstop > /dev/null
meas tran probe_closed find i(vprobe) at=$&topen > /dev/null
meas tran probe_open find i(vprobe) at=$&settle_end > /dev/null
let open_peak_mv = 1000*(vtail_open_max - vtail_closed)
if vtail_closed - vtail_open_min > vtail_open_max - vtail_closed
  let open_peak_mv = 1000*(vtail_open_min - vtail_closed)
end
let open_step_mv = 1000*(vtail_open - vtail_closed)
let open_step_pct = 100*(probe_open - probe_closed)/probe_closed
let open_end_mv = 1000*(vtail_end - vtail_closed)
set step_worst_pct = "$&step_worst_pct"
set restart_worst_pct = "$&restart_worst_pct"
set open_peak_mv = "$&open_peak_mv"
set open_step_mv = "$&open_step_mv"
set open_step_pct = "$&open_step_pct"
set open_end_mv = "$&open_end_mv"
let index = 0
while index < 16
  let value = step_errors[index]
  set step_error_$&index = "$&value"
  let index = index + 1
end

* vtail noise at code 4 with the preset low; the phase integral leaves out the ring's gain. The
* held inputs sit at 0 V here, because an operating point with them at vdd - 0.15 V failed at tt
alter vpreset dc=0
noise v(vtail) vcc dec 20 10k 20meg
setplot previous
let vtail_10k_nv = onoise_spectrum[0]*1e9
let vtail_1m_nv = onoise_spectrum[40]*1e9
let vtail_10m_nv = onoise_spectrum[60]*1e9
let s = j(2*pi*frequency)
let wc = 2*pi*fcross
let loop = (1 + 4*s/wc)/(s*s*(1 + s/(4*wc)))
let sc = j(wc)
let gain = 1/mag((1 + 4*sc/wc)/(sc*sc*(1 + sc/(4*wc))))
let weighted = (onoise_spectrum/frequency)^2*mag(1/(1 + gain*loop))^2
let phase_unit = integ(weighted)
let phase_unit_total = phase_unit[length(phase_unit) - 1]
set vtail_10k_nv = "$&vtail_10k_nv"
set vtail_1m_nv = "$&vtail_1m_nv"
set vtail_10m_nv = "$&vtail_10m_nv"
set phase_unit_total = "$&phase_unit_total"

* combiner sink at code 7 and C near 0.1, 0.5 and 0.9, in one run: the held inputs ramp up, then
* vctrl steps out to each side. A dc sweep of the held inputs from 0 V with vctrl already off
* centre found no first point at ss and -40 C.
alter @vb0[pwl] = [ 0 $&logic 1 $&logic ]
alter @vb1[pwl] = [ 0 $&logic 1 $&logic ]
alter @vb2[pwl] = [ 0 $&logic 1 $&logic ]
alter vb0 dc=$&logic
alter vb1 dc=$&logic
alter vb2 dc=$&logic
alter vpreset dc=$&logic
let c_low = cswing
let c_high = -cswing
alter @vc[pwl] = [ 0 0 60n 0 100n $&c_low 140n $&c_low 220n $&c_high 260n $&c_high ]
tran 0.5n 260n
let vdss = @n.xcomb.xm1.nsg13_hv_nmos[vdss]
let margin = v(xcomb.t) - vdss
let weight = i(vmx)/(i(vmx) + i(vmy))
meas tran hold_end find v(hold) at=60n > /dev/null
if abs(hold_end - held) > 1e-6
  echo "error: the held inputs' ramp ended at $&hold_end V"
  quit 1
end
meas tran combiner_c5 find margin at=60n > /dev/null
meas tran combiner_c1 find margin at=140n > /dev/null
meas tran combiner_c9 find margin at=260n > /dev/null
meas tran weight_c5 find weight at=60n > /dev/null
meas tran weight_c1 find weight at=140n > /dev/null
meas tran weight_c9 find weight at=260n > /dev/null
meas tran diode_x_c5 find i(vmx) at=60n > /dev/null
meas tran diode_y_c5 find i(vmy) at=60n > /dev/null
let diode_x = diode_x_c5
let diode_y = diode_y_c5
let combiner_margins[0] = combiner_c1
let combiner_margins[1] = combiner_c5
let combiner_margins[2] = combiner_c9
let weights[0] = weight_c1
let weights[1] = weight_c5
let weights[2] = weight_c9
alter @vc[pwl] = [ 0 0 1 0 ]
let combiner_margin = combiner_margins[1]
if combiner_margins[0] < combiner_margin
  let combiner_margin = combiner_margins[0]
end
if combiner_margins[2] < combiner_margin
  let combiner_margin = combiner_margins[2]
end
let diode_ua = (diode_x + diode_y)*1e6
let combiner_c1_v = combiner_margins[0]
let combiner_c5_v = combiner_margins[1]
let combiner_c9_v = combiner_margins[2]
let weight_c1 = weights[0]
let weight_c5 = weights[1]
let weight_c9 = weights[2]
set combiner_margin_v = "$&combiner_margin"
set inverter_margin_v = "$&inverter_margin"
set diode_ua = "$&diode_ua"
set combiner_c1_v = "$&combiner_c1_v"
set combiner_c5_v = "$&combiner_c5_v"
set combiner_c9_v = "$&combiner_c9_v"
set weight_c1 = "$&weight_c1"
set weight_c5 = "$&weight_c5"
set weight_c9 = "$&weight_c9"

* df/dvtail of the running ring, vtail offset by +delta and -delta, its combiner's diodes on the
* converter's currents at C = 0.5
alter vcc_ring dc=$&supply
alter ircx dc=$&diode_x
alter ircy dc=$&diode_y

* the held part stays at its operating point through the ring's runs. Its combiner's lower pair
* saturates there with the inputs at 0 V, and from a 4 ps first step the run stopped at its
* first time point at ff, so the runs start from a 20 ps step and keep 4 ps as the largest
alter @vhold[pwl] = [ 0 0 1 0 ]
alter @vpreset[pwl] = [ 0 0 1 0 ]
setplot const
let ring_f = vector(2)
let side = 0
while side < 2
  let offset = delta*(1 - 2*side)
  alter vdelta dc=$&offset
  tran 20p 9n 0 4p
  let tap = v(rtap_p) - v(rtap_n)
  meas tran t1 when tap=0 rise=1 td=3n > /dev/null
  meas tran t2 when tap=0 rise=9 td=3n > /dev/null
  let ring_f[side] = 8/(t2 - t1)
  let side = side + 1
end
let dfdvtail_ghz = (ring_f[0] - ring_f[1])/(2*delta)/1e9
let ring_ghz = (ring_f[0] + ring_f[1])/2/1e9

* The jitter is an estimate from .noise: vtail's spectrum turned into frequency noise by the
* measured df/dvtail and shaped by 1 - H of a linear loop with its crossover at fcross.
let vtail_jitter_ps = dfdvtail_ghz*1e9*sqrt($phase_unit_total)/(2*pi*ring_ghz*1e9)*1e12

echo "range = $range"
echo "tail_c4_ua = $tail_c4_ua"
echo "vtail_c4_v = $vtail_c4_v"
echo "combiner_margin_v = $combiner_margin_v"
echo "combiner_c1_v = $combiner_c1_v"
echo "combiner_c5_v = $combiner_c5_v"
echo "combiner_c9_v = $combiner_c9_v"
echo "weight_c1 = $weight_c1"
echo "weight_c5 = $weight_c5"
echo "weight_c9 = $weight_c9"
echo "diode_ua = $diode_ua"
echo "inverter_margin_v = $inverter_margin_v"
echo "step_4_6_pct = $step_error_0"
echo "step_6_7_pct = $step_error_1"
echo "step_7_6_pct = $step_error_2"
echo "step_6_5_pct = $step_error_3"
echo "step_5_4_pct = $step_error_4"
echo "step_4_2_pct = $step_error_5"
echo "step_2_3_pct = $step_error_6"
echo "step_3_2_pct = $step_error_7"
echo "step_2_1_pct = $step_error_8"
echo "step_1_0_pct = $step_error_9"
echo "step_0_1_pct = $step_error_10"
echo "step_1_0_again_pct = $step_error_11"
echo "restart_0_4_pct = $step_error_12"
echo "step_4_6_again_pct = $step_error_13"
echo "step_6_7_again_pct = $step_error_14"
echo "restart_7_4_pct = $step_error_15"
echo "step_worst_pct = $step_worst_pct"
echo "restart_worst_pct = $restart_worst_pct"
echo "open_peak_mv = $open_peak_mv"
echo "open_step_mv = $open_step_mv"
echo "open_step_pct = $open_step_pct"
echo "open_end_mv = $open_end_mv"
echo "vtail_10k_nv = $vtail_10k_nv"
echo "vtail_1m_nv = $vtail_1m_nv"
echo "vtail_10m_nv = $vtail_10m_nv"
echo "ring_ghz = $&ring_ghz"
echo "dfdvtail_ghz = $&dfdvtail_ghz"
echo "vtail_jitter_ps = $&vtail_jitter_ps"
.endc
.end
