blk_pfdcp: phase detector, level shifter, charge pump and loop filter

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

* detector controls, hold armed from 64 ns and cleared at 88 ns
varm arm 0 pwl(0 0 64n 0 64.1n {vddl})
voff off 0 0
vclr clr 0 pwl(0 {vddl} 2n {vddl} 2.1n 0 88n 0 88.1n {vddl} 89n {vddl} 89.1n 0)

* pump controls and bias, preset released at 14 ns
vpre preset 0 pwl(0 {vddl} 14n {vddl} 14.1n 0)
vb0 icp0 0 0
vb1 icp1 0 0
vb2 icp2 0 {vddl}
vmid vmid 0 1.5
iib vcc ib 20u

* detector, level shifter, pump and filter
xpfd vddl 0 ref div arm clr off up dn tri hold pfd
xls vcc vddl 0 up dn up_h up_hb dn_h dn_hb lvlshift
xcp vcc vddl 0 up_h up_hb dn_h dn_hb tri preset icp0 icp1 icp2 vmid ib vpump cp
vq vpump vctrl 0
xlpf vctrl 0 lpf

* the detector's reset loop has no unique dc state, so it is started reset
.nodeset v(xpfd.upq)=0 v(xpfd.dnq)=0 v(xpfd.rsta)={vddl} v(xpfd.rstb)={vddl} v(up)=0 v(dn)=0 v(hold)=0 v(tri)=0

* static copy with its output held, states change every 100 ns from 100 ns:
* up at 1.5, 1.1 and 1.9 V, then dn at the same
vsup sups 0 pwl(0 0 100n 0 100.1n {vddl} 400n {vddl} 400.1n 0)
rsup sups sup 1k
vsdn sdns 0 pwl(0 0 400n 0 400.1n {vddl} 700n {vddl} 700.1n 0)
rsdn sdns sdn 1k
vstri stri 0 pwl(0 0 1 0)
iib2 vcc ib2 20u
xls2 vcc vddl 0 sup sdn s_up_h s_up_hb s_dn_h s_dn_hb lvlshift
xcp2 vcc vddl 0 s_up_h s_up_hb s_dn_h s_dn_hb stri 0 icp0 icp1 icp2 vmid ib2 vp2 cp
vforce vp2 0 pwl(0 1.5 200n 1.5 200.1n 1.1 300n 1.1 300.1n 1.9 400n 1.9 400.1n 1.5 500n 1.5 500.1n 1.1
+ 600n 1.1 600.1n 1.9 700n 1.9 700.1n 1.5)

* preset copy, held at 0 V through 100 Mohm until preset rises at 100 ns
vpre3 spre 0 pwl(0 0 100n 0 100.1n {vddl})
vtri3 stri3 0 {vddl}
iib3 vcc ib3 20u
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

* pulse widths and net charge in each cycle
let start = 26n
foreach case 0 p100 m100 p1000 m1000
  let stop = start + 8n
  meas tran tupr when v(up)=$&half rise=1 from=$&start > /dev/null
  meas tran tupf when v(up)=$&half fall=1 from=$&start > /dev/null
  meas tran tdnr when v(dn)=$&half rise=1 from=$&start > /dev/null
  meas tran tdnf when v(dn)=$&half fall=1 from=$&start > /dev/null
  meas tran qcyc integ i(vq) from=$&start to=$&stop > /dev/null
  let upw = (tupf - tupr)/1p
  let dnw = (tdnf - tdnr)/1p
  let qfc = qcyc/1f
  echo "up_width_ps_$case = $&upw"
  echo "dn_width_ps_$case = $&dnw"
  echo "charge_fc_$case = $&qfc"
  set q_$case = "$&qfc"
  let start = start + 8n
end
let gain = ($q_p1000 - $q_m1000)/2
echo "charge_gain_ua = $&gain"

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
echo "reset_delay_ps = $&rstdly"
echo "reset_width_ps = $&rstw"
echo "shift_delay_ps = $&dup"
echo "shift_skew_ps = $&skew"

* hold flop: armed at 64 ns, reference edge missing at 76 ns
meas tran hfalse max v(hold) from=64n to=76n > /dev/null
meas tran tdiv when v(div)=$&half rise=1 from=75n > /dev/null
meas tran thold when v(hold)=$&half rise=1 from=75n > /dev/null
meas tran ttri when v(tri)=$&half rise=1 from=75n > /dev/null
meas tran hclr find v(hold) at=90n > /dev/null
let hset = (thold - tdiv)/1n
let tset = (ttri - tdiv)/1n
echo "hold_before_miss_v = $&hfalse"
echo "hold_set_ns = $&hset"
echo "tri_set_ns = $&tset"
echo "hold_after_clr_v = $&hclr"

* second run with the detector clocks stopped: preset from 0 V and static currents
alter @vref[pwl] = [ 0 0 1 0 ]
alter @vdiv[pwl] = [ 0 0 1 0 ]
tran 1n 1.2u
let err = abs(v(v3)-v(vmid))
meas tran tlast when err=5m fall=last > /dev/null
meas tran verr find err at=1.1u > /dev/null
meas tran vcap find v(xlpf3.vcap) at=1.1u > /dev/null
let tsettle = (tlast - 100n)/1n
let verrmv = verr/1m
let vcaperr = (vcap - 1.5)/1m
echo "preset_settle_ns = $&tsettle"
echo "preset_error_mv = $&verrmv"
echo "preset_c1_error_mv = $&vcaperr"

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
echo "icp_up_ua = $&iup"
echo "icp_dn_ua = $&idn"
echo "mismatch_pct = $&mis"
echo "icp_up_change_pct_1v1 = $&uplo"
echo "icp_up_change_pct_1v9 = $&uphi"
echo "icp_dn_change_pct_1v1 = $&dnlo"
echo "icp_dn_change_pct_1v9 = $&dnhi"

* leakage into vctrl with tri high and dn high, as after a missing reference edge
alter @vsdn[pwl] = [ 0 $vl 1 $vl ]
alter @vstri[pwl] = [ 0 $vl 1 $vl ]
foreach v 1.1 1.5 1.9
  alter @vforce[pwl] = [ 0 $v 1 $v ]
  op
  let leak = i(vforce)/1n
  set leak_$v = "$&leak"
end
echo "leak_na_1v1 = $leak_1.1"
echo "leak_na_1v5 = $leak_1.5"
echo "leak_na_1v9 = $leak_1.9"
.endc
.end
