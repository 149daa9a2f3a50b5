bogvco detector lag bounds and in-lock pulse

.include corner.sp

* supplies
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}

* reference through 50 ohm, and the divided clock of each copy through 50 ohm from a pwl whose
* lag grows by one step a cycle after three aligned cycles (written beside this deck): the
* reference lags in copy late and the divided clock lags in copy early
vref refs 0 pulse(0 {vddl} {first_edge - 50p} 100p 100p 3.9n 8n)
rref_late refs ref_late 50
rref_early refs ref_early 50
.include divided.sp
rdiv_late div_late_source div_late 50
rdiv_early div_early_source div_early 50

* detector controls, cleared for the first 2 ns, hold armed after that
varm arm 0 pwl(0 0 2.2n 0 2.3n {vddl})
voff off 0 0
vclr clr 0 pwl(0 {vddl} 2n {vddl} 2.1n 0)

* each copy loaded by its level shifter
.include pfd_copies.sp
xls_late vcc vddl 0 up_late dn_late late_up_h late_up_hb late_dn_h late_dn_hb lvlshift
xls_early vcc vddl 0 up_early dn_early early_up_h early_up_hb early_dn_h early_dn_hb lvlshift

.options method=trap
* the run stops once the hold has set, the last of the three
.control
stop when v(hold_late) > $&stop_level
tran 20p $&stop_time
write detector.raw v(ref_late) v(div_late) v(up_late) v(dn_late) v(hold_late) v(wide_late) v(ref_early) v(div_early) v(wide_early)
.endc
.end
