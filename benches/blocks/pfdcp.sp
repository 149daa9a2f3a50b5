blk_pfdcp: phase detector, level shifter, charge pump and loop filter on the bias cell

* supplies
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}

* 125 MHz reference and divided clock through 50 ohm
* div offset per cycle: 0 at 28 ns, +100p at 36, -100p at 44, +1n at 52, -1n at 60
* the reference edge at 76 ns is missing
vref refs 0 pwl(0 0 3.95n 0 4.05n {vddl} 7.95n {vddl} 8.05n 0 11.95n 0 12.05n {vddl}
+ 15.95n {vddl} 16.05n 0 19.95n 0 20.05n {vddl} 23.95n {vddl} 24.05n 0 27.95n 0 28.05n {vddl}
+ 31.95n {vddl} 32.05n 0 35.95n 0 36.05n {vddl} 39.95n {vddl} 40.05n 0 43.95n 0 44.05n {vddl}
+ 47.95n {vddl} 48.05n 0 51.95n 0 52.05n {vddl} 55.95n {vddl} 56.05n 0 59.95n 0 60.05n {vddl}
+ 63.95n {vddl} 64.05n 0 67.95n 0 68.05n {vddl} 71.95n {vddl} 72.05n 0 83.95n 0 84.05n {vddl}
+ 87.95n {vddl} 88.05n 0)
rref refs ref 50
vdiv divs 0 pwl(0 0 3.95n 0 4.05n {vddl} 7.95n {vddl} 8.05n 0 11.95n 0 12.05n {vddl}
+ 15.95n {vddl} 16.05n 0 19.95n 0 20.05n {vddl} 23.95n {vddl} 24.05n 0 27.95n 0 28.05n {vddl}
+ 31.95n {vddl} 32.05n 0 36.05n 0 36.15n {vddl} 40.05n {vddl} 40.15n 0 43.85n 0 43.95n {vddl}
+ 47.85n {vddl} 47.95n 0 52.95n 0 53.05n {vddl} 56.95n {vddl} 57.05n 0 58.95n 0 59.05n {vddl}
+ 62.95n {vddl} 63.05n 0 67.95n 0 68.05n {vddl} 71.95n {vddl} 72.05n 0 75.95n 0 76.05n {vddl}
+ 79.95n {vddl} 80.05n 0 83.95n 0 84.05n {vddl} 87.95n {vddl} 88.05n 0)
rdiv divs div 50

* detector controls, hold armed from 56 ns, cleared at 66.5 ns and at 88 ns
varm arm 0 pwl(0 0 56n 0 56.1n {vddl})
voff off 0 0
vclr clr 0 pwl(0 {vddl} 2n {vddl} 2.1n 0 66.5n 0 66.6n {vddl} 67.5n {vddl} 67.6n 0 88n 0 88.1n {vddl}
+ 89n {vddl} 89.1n 0)

* pump controls and bias, preset released at 14 ns
vpre preset 0 pwl(0 {vddl} 14n {vddl} 14.1n 0)
vb0 icp0 0 0
vb1 icp1 0 0
vb2 icp2 0 {vddl}

* bias cell as the source of ib and vmid; ib_dac and ib_vtoc, equal outputs, feed the static and
* preset copies, and the rest load diodes like their blocks' mirrors
xbias vcc vddl 0 vddl vmid ib2 ib3 ib ib_div2 ib_div23 ib_c2c ib_out bias
xload_div2 ib_div2 ib_div2 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_div23 ib_div23 ib_div23 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_c2c ib_c2c ib_c2c 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_out ib_out ib_out 0 0 sg13_hv_nmos w=10u l=1u ng=1

* detector, level shifter, pump and filter
xpfd vddl 0 ref div arm clr off up dn tri hold wide pfd
xls vcc vddl 0 up dn up_h up_hb dn_h dn_hb lvlshift
xcp vcc vddl 0 up_h up_hb dn_h dn_hb tri preset icp0 icp1 icp2 vmid ib vpump cp
vq vpump vctrl 0
xlpf vctrl 0 lpf

* the detector's reset loop has no unique dc state, so each copy is started in its reset state
.nodeset v(xpfd.upq)=0 v(xpfd.dnq)=0 v(xpfd.rsta)=0 v(xpfd.rstb)=0 v(up)=0 v(dn)=0 v(hold)=0 v(tri)=0
+ v(wide)=0 v(xpfd.wideup)=0 v(xpfd.widedn)=0

* power-up copy with its hold set and arm low, clr high from 19 to 21.5 ns across an edge
rref1 refs ref1 50
rdiv1 divs div1 50
vclr1 clr1 0 pwl(0 0 19n 0 19.1n {vddl} 21.5n {vddl} 21.6n 0)
xpfd1 vddl 0 ref1 div1 0 clr1 off up1 dn1 tri1 hold1 wide1 pfd
.ic v(xpfd1.xhf.net5)={vddl} v(xpfd1.xhf.net2)=0
.ic v(xpfd1.xup.net5)=0 v(xpfd1.xup.net2)={vddl} v(xpfd1.xdn.net5)=0 v(xpfd1.xdn.net2)={vddl}
.ic v(xpfd1.xwup.net5)=0 v(xpfd1.xwup.net2)={vddl} v(xpfd1.xwdn.net5)=0 v(xpfd1.xwdn.net2)={vddl}
.nodeset v(xpfd1.upq)=0 v(xpfd1.dnq)=0 v(xpfd1.rsta)={vddl} v(xpfd1.rstb)={vddl} v(up1)=0 v(dn1)=0
+ v(hold1)={vddl} v(tri1)={vddl} v(wide1)=0 v(xpfd1.wideup)=0 v(xpfd1.widedn)=0

* lag sweeps in a run of their own, armed: the lag grows by one step a cycle from sweep_lag,
* the reference lagging in copy sd (dn pulses) and div lagging in copy su (up pulses); 50 cycles
* reach 2.5 ns, past the hold's trip of 2.06 ns at ss and -40 c
.param sweep_start=4n sweep_lag=0 sweep_step=50p sweep_cycles=50
vrefw refws 0 pulse(0 0 0 100p 100p 3.9n 8n)
vdivsd divsds 0 pulse(0 0 0 100p 100p 3.9n 8n)
vdivsu divsus 0 pulse(0 0 0 100p 100p 3.9n 8n)
rrefsd refws ref_sd 50
rdivsd divsds div_sd 50
rrefsu refws ref_su 50
rdivsu divsus div_su 50
xpfdsd vddl 0 ref_sd div_sd arm clr off up_sd dn_sd tri_sd hold_sd wide_sd pfd
xpfdsu vddl 0 ref_su div_su arm clr off up_su dn_su tri_su hold_su wide_su pfd
xlssd vcc vddl 0 up_sd dn_sd sd_up_h sd_up_hb sd_dn_h sd_dn_hb lvlshift
xlssu vcc vddl 0 up_su dn_su su_up_h su_up_hb su_dn_h su_dn_hb lvlshift
.nodeset v(xpfdsd.upq)=0 v(xpfdsd.dnq)=0 v(xpfdsd.rsta)=0 v(xpfdsd.rstb)=0 v(up_sd)=0 v(dn_sd)=0
+ v(hold_sd)=0 v(tri_sd)=0 v(wide_sd)=0 v(xpfdsd.wideup)=0 v(xpfdsd.widedn)=0
.nodeset v(xpfdsu.upq)=0 v(xpfdsu.dnq)=0 v(xpfdsu.rsta)=0 v(xpfdsu.rstb)=0 v(up_su)=0 v(dn_su)=0
+ v(hold_su)=0 v(tri_su)=0 v(wide_su)=0 v(xpfdsu.wideup)=0 v(xpfdsu.widedn)=0
.csparam sweep_start={sweep_start}
.csparam sweep_lag={sweep_lag}
.csparam sweep_step={sweep_step}
.csparam sweep_cycles={sweep_cycles}

* static copy with its output held, states change every 100 ns from 100 ns:
* up at 1.5, 1.1 and 1.9 V, then dn at the same
vsup sups 0 pwl(0 0 100n 0 100.1n {vddl} 400n {vddl} 400.1n 0)
rsup sups sup 1k
vsdn sdns 0 pwl(0 0 400n 0 400.1n {vddl} 700n {vddl} 700.1n 0)
rsdn sdns sdn 1k
vstri stri 0 pwl(0 0 1 0)
xls2 vcc vddl 0 sup sdn s_up_h s_up_hb s_dn_h s_dn_hb lvlshift
xcp2 vcc vddl 0 s_up_h s_up_hb s_dn_h s_dn_hb stri 0 icp0 icp1 icp2 vmid ib2 vp2 cp
vforce vp2 0 pwl(0 1.5 200n 1.5 200.1n 1.1 300n 1.1 300.1n 1.9 400n 1.9 400.1n 1.5 500n 1.5 500.1n 1.1
+ 600n 1.1 600.1n 1.9 700n 1.9 700.1n 1.5)

* preset copy, held at 0 V through 100 Mohm until preset rises at 100 ns
vpre3 spre 0 pwl(0 0 100n 0 100.1n {vddl})
vtri3 stri3 0 {vddl}
xls3 vcc vddl 0 0 0 p_up_h p_up_hb p_dn_h p_dn_hb lvlshift
xcp3 vcc vddl 0 p_up_h p_up_hb p_dn_h p_dn_hb stri3 spre icp0 icp1 icp2 vmid ib3 v3 cp
xlpf3 v3 0 lpf
rhold v3 0 100meg

.options method=trap
.control
set num_threads=1
tran 20p 90n
let half = 0.5*v(vddl)[0]
let vlv = v(vddl)[0]
set vl = "$&vlv"

* pulse widths, net charge and wide in each cycle
let start = 26n
foreach case 0 p100 m100 p1000 m1000
  let stop = start + 8n
  let late = start + 7n
  meas tran tupr when v(up)=$&half rise=1 from=$&start > /dev/null
  meas tran tupf when v(up)=$&half fall=1 from=$&start > /dev/null
  meas tran tdnr when v(dn)=$&half rise=1 from=$&start > /dev/null
  meas tran tdnf when v(dn)=$&half fall=1 from=$&start > /dev/null
  meas tran qcyc integ i(vq) from=$&start to=$&stop > /dev/null
  meas tran wcyc find v(wide) at=$&late > /dev/null
  let upw = (tupf - tupr)/1p
  let dnw = (tdnf - tdnr)/1p
  let qfc = qcyc/1f
  set upw_$case = "$&upw"
  set dnw_$case = "$&dnw"
  set q_$case = "$&qfc"
  set wide_$case = "$&wcyc"
  let start = start + 8n
end
let gain = ($q_p1000 - $q_m1000)/2
set gain = "$&gain"

* reset pulse and level shifter delay, aligned edges at 28 ns
meas tran tupr when v(up)=$&half rise=1 from=26n > /dev/null
meas tran tdnr when v(dn)=$&half rise=1 from=26n > /dev/null
meas tran trstf when v(xpfd.rstb)=$&half fall=1 from=26n > /dev/null
meas tran trstr when v(xpfd.rstb)=$&half rise=1 from=26n > /dev/null
meas tran tuph when v(up_h)=1.25 rise=1 from=26n > /dev/null
meas tran tdnh when v(dn_h)=1.25 rise=1 from=26n > /dev/null
let rstdly = (trstf - tdnr)/1p
let rstw = (trstr - trstf)/1p
let dup = (tuph - tupr)/1p
let ddn = (tdnh - tdnr)/1p
let skew = ddn - dup
set rstdly = "$&rstdly"
set rstw = "$&rstw"
set dup = "$&dup"
set skew = "$&skew"

* armed at 56 ns, reference 1 ns late at 60 ns
meas tran hlag find v(hold) at=66.4n > /dev/null
set hlag = "$&hlag"

* hold flop: cleared at 66.5 ns, reference edge missing at 76 ns
meas tran hfalse max v(hold) from=67.6n to=76n > /dev/null
meas tran tdiv when v(div)=$&half rise=1 from=75n > /dev/null
meas tran thold when v(hold)=$&half rise=1 from=75n > /dev/null
meas tran ttri when v(tri)=$&half rise=1 from=75n > /dev/null
meas tran hclr find v(hold) at=90n > /dev/null
let hset = (thold - tdiv)/1n
let tset = (ttri - tdiv)/1n
set hfalse = "$&hfalse"
set hset = "$&hset"
set tset = "$&tset"
set hclr = "$&hclr"

* power-up copy: tri held by the set hold until clr, up and dn held by clr, hold clear after
meas tran tri1low min v(tri1) from=0.1n to=19n > /dev/null
meas tran tclr1 when v(clr1)=$&half rise=1 > /dev/null
meas tran thold1 when v(hold1)=$&half fall=1 > /dev/null
meas tran up1max max v(up1) from=19.5n to=21.5n > /dev/null
meas tran dn1max max v(dn1) from=19.5n to=21.5n > /dev/null
meas tran hold1max max v(hold1) from=22n to=90n > /dev/null
let clr1ns = (thold1 - tclr1)/1n
set tri1low = "$&tri1low"
set clr1ns = "$&clr1ns"
set up1max = "$&up1max"
set dn1max = "$&dn1max"
set hold1max = "$&hold1max"

* second run with the detector clocks stopped: preset from 0 V and static currents
alter @vref[pwl] = [ 0 0 1 0 ]
alter @vdiv[pwl] = [ 0 0 1 0 ]
tran 1n 1.2u
let err = abs(v(v3)-v(vmid))
meas tran tlast when err=5m fall=last > /dev/null
meas tran verr find err at=1.1u > /dev/null
meas tran vcap find v(xlpf3.vcap) at=1.1u > /dev/null
meas tran vmid_end find v(vmid) at=1.1u > /dev/null
let tsettle = (tlast - 100n)/1n
let verrmv = verr/1m
let vcaperr = (vcap - vmid_end)/1m
set tsettle = "$&tsettle"
set verrmv = "$&verrmv"
set vcaperr = "$&vcaperr"

* pump current at code 4, averaged over the last 20 ns of each state
meas tran iup15 avg i(vforce) from=180n to=200n > /dev/null
meas tran iup11 avg i(vforce) from=280n to=300n > /dev/null
meas tran iup19 avg i(vforce) from=380n to=400n > /dev/null
meas tran idn15 avg i(vforce) from=480n to=500n > /dev/null
meas tran idn11 avg i(vforce) from=580n to=600n > /dev/null
meas tran idn19 avg i(vforce) from=680n to=700n > /dev/null
let iup = iup15/1u
let idn = -idn15/1u
let mis = 100*(iup - idn)/(0.5*(iup + idn))
let uplo = 100*(iup11/iup15 - 1)
let uphi = 100*(iup19/iup15 - 1)
let dnlo = 100*(idn11/idn15 - 1)
let dnhi = 100*(idn19/idn15 - 1)
set iup = "$&iup"
set idn = "$&idn"
set mis = "$&mis"
set uplo = "$&uplo"
set uphi = "$&uphi"
set dnlo = "$&dnlo"
set dnhi = "$&dnhi"

* leakage into vctrl with tri high and dn high, as after a missing reference edge
* one transient from the copy's quiet state, tri and dn rising at 10 ns and the output stepped
* every 300 ns. An operating point with tri and dn already high found no solution at ss and
* -40 C, and 100 ns steps left 2 nA of settling current in the average at 1.9 V.
alter @vsup[pwl] = [ 0 0 1 0 ]
alter @vsdn[pwl] = [ 0 0 10n 0 10.1n $vl ]
alter @vstri[pwl] = [ 0 0 10n 0 10.1n $vl ]
alter @vforce[pwl] = [ 0 1.5 300n 1.5 300.1n 1.1 600n 1.1 600.1n 1.9 900n 1.9 ]
tran 0.5n 900n
meas tran leak15 avg i(vforce) from=280n to=300n > /dev/null
meas tran leak11 avg i(vforce) from=580n to=600n > /dev/null
meas tran leak19 avg i(vforce) from=880n to=900n > /dev/null
let leak = leak11/1n
set leak_1.1 = "$&leak"
let leak = leak15/1n
set leak_1.5 = "$&leak"
let leak = leak19/1n
set leak_1.9 = "$&leak"

* third run: lag sweeps with the pump copies held
alter @vsup[pwl] = [ 0 0 1 0 ]
alter @vpre3[pwl] = [ 0 0 1 0 ]
alter @vclr[pwl] = [ 0 $vl 2n $vl 2.1n 0 ]
alter @varm[pwl] = [ 0 $vl 1 $vl ]
let tdsd = sweep_start - sweep_lag
let tdsu = sweep_start + sweep_lag
let psd = 8n - sweep_step
let psu = 8n + sweep_step
let tstart = sweep_start
set tdsd = "$&tdsd"
set tdsu = "$&tdsu"
set psd = "$&psd"
set psu = "$&psu"
set tstart = "$&tstart"
alter @vrefw[pulse] = [ 0 $vl $tstart 100p 100p 3.9n 8n ]
alter @vdivsd[pulse] = [ 0 $vl $tdsd 100p 100p 3.9n $psd ]
alter @vdivsu[pulse] = [ 0 $vl $tdsu 100p 100p 3.9n $psu ]
let tstop = sweep_start + sweep_cycles*8n
tran 20p $&tstop 0 50p
let half = 0.5*v(vddl)[0]

* lag sweeps: first cycle in which wide or the hold sets, its lag and its pulse width
let period = 8n
let first = sweep_start - sweep_lag
let cycle = period - sweep_step
meas tran twsd when v(wide_sd)=$&half rise=1 from=$&sweep_start > /dev/null
let k = floor((twsd - first)/cycle)
let lagsd = (sweep_lag + k*sweep_step)/1p
let edge = first + k*cycle - 0.2n
meas tran tr when v(dn_sd)=$&half rise=1 from=$&edge > /dev/null
meas tran tf when v(dn_sd)=$&half fall=1 from=$&tr > /dev/null
let widthsd = (tf - tr)/1p
meas tran thsd when v(hold_sd)=$&half rise=1 from=$&sweep_start > /dev/null
let k = floor((thsd - first)/cycle)
let laghd = (sweep_lag + k*sweep_step)/1p
let edge = first + k*cycle - 0.2n
meas tran tr when v(dn_sd)=$&half rise=1 from=$&edge > /dev/null
meas tran tf when v(dn_sd)=$&half fall=1 from=$&tr > /dev/null
let widthhd = (tf - tr)/1p
meas tran twsu when v(wide_su)=$&half rise=1 from=$&sweep_start > /dev/null
let k = floor((twsu - sweep_start)/period)
let lagsu = (sweep_lag + k*sweep_step)/1p
let edge = sweep_start + k*period - 0.2n
meas tran tr when v(up_su)=$&half rise=1 from=$&edge > /dev/null
meas tran tf when v(up_su)=$&half fall=1 from=$&tr > /dev/null
let widthsu = (tf - tr)/1p
set lagsd = "$&lagsd"
set widthsd = "$&widthsd"
set laghd = "$&laghd"
set widthhd = "$&widthhd"
set lagsu = "$&lagsu"
set widthsu = "$&widthsu"

* results
echo "up_width_ps_0 = $upw_0"
echo "dn_width_ps_0 = $dnw_0"
echo "charge_fc_0 = $q_0"
echo "wide_v_0 = $wide_0"
echo "up_width_ps_p100 = $upw_p100"
echo "dn_width_ps_p100 = $dnw_p100"
echo "charge_fc_p100 = $q_p100"
echo "wide_v_p100 = $wide_p100"
echo "up_width_ps_m100 = $upw_m100"
echo "dn_width_ps_m100 = $dnw_m100"
echo "charge_fc_m100 = $q_m100"
echo "wide_v_m100 = $wide_m100"
echo "up_width_ps_p1000 = $upw_p1000"
echo "dn_width_ps_p1000 = $dnw_p1000"
echo "charge_fc_p1000 = $q_p1000"
echo "wide_v_p1000 = $wide_p1000"
echo "up_width_ps_m1000 = $upw_m1000"
echo "dn_width_ps_m1000 = $dnw_m1000"
echo "charge_fc_m1000 = $q_m1000"
echo "wide_v_m1000 = $wide_m1000"
echo "charge_gain_ua = $gain"
echo "reset_delay_ps = $rstdly"
echo "reset_width_ps = $rstw"
echo "shift_delay_ps = $dup"
echo "shift_skew_ps = $skew"
echo "wide_lag_dn_ps = $lagsd"
echo "wide_width_dn_ps = $widthsd"
echo "wide_lag_up_ps = $lagsu"
echo "wide_width_up_ps = $widthsu"
echo "hold_lag_ps = $laghd"
echo "hold_width_ps = $widthhd"
echo "hold_lag_1ns_v = $hlag"
echo "hold_before_miss_v = $hfalse"
echo "hold_set_ns = $hset"
echo "tri_set_ns = $tset"
echo "hold_after_clr_v = $hclr"
echo "powerup_tri_min_v = $tri1low"
echo "powerup_clear_ns = $clr1ns"
echo "powerup_up_max_v = $up1max"
echo "powerup_dn_max_v = $dn1max"
echo "powerup_hold_max_v = $hold1max"
echo "preset_settle_ns = $tsettle"
echo "preset_error_mv = $verrmv"
echo "preset_c1_error_mv = $vcaperr"
echo "icp_up_ua = $iup"
echo "icp_dn_ua = $idn"
echo "mismatch_pct = $mis"
echo "icp_up_change_pct_1v1 = $uplo"
echo "icp_up_change_pct_1v9 = $uphi"
echo "icp_dn_change_pct_1v1 = $dnlo"
echo "icp_dn_change_pct_1v9 = $dnhi"
echo "leak_na_1v1 = $leak_1.1"
echo "leak_na_1v5 = $leak_1.5"
echo "leak_na_1v9 = $leak_1.9"
.endc
.end
