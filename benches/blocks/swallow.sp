blk_swallow prescaler, converter and swallow counter on the bias cell with the align hold
.param fin=1.5g sw0=0 sw1=1 sw2=0 tedge=100p
.param talign1=12.5n talign2=28.5n talign3=30n tref0=8n tref=8n
.options method=trap

* supplies, with the bench's own logic on vddl_bench
vvcc vcc 0 {vdd}
vvddl vddl 0 {vddl}
vbench vddl_bench 0 {vddl}
vdrv vcc_drv 0 {vdd}

* div2 output replica, 300 mV cml from a pulse source through 50 ohm
vclk_p base_p 0 pulse({vdd-1.0} {vdd-0.6} 0 30p 30p {0.5/fin-30p} {1/fin})
vclk_n base_n 0 pulse({vdd-0.6} {vdd-1.0} 0 30p 30p {0.5/fin-30p} {1/fin})
rsrc_p base_p drv_p 50
rsrc_n base_n drv_n 50
xq1 clk_n drv_p drv_tail 0 npn13G2 Nx=2
xq2 clk_p drv_n drv_tail 0 npn13G2 Nx=2
itail drv_tail 0 1m
xr1 vcc_drv clk_p 0 rppd w=2u l=2.04u m=1 b=0
xr2 vcc_drv clk_n 0 rppd w=2u l=2.04u m=1 b=0

* bias cell on a supply of its own, its unused outputs on diodes like their blocks' mirrors
vbias vcc_bias 0 {vdd}
xbias vcc_bias vddl 0 vddl vmid ib_dac ib_vtoc ib_cp ib_div2 ib_div23 ib_c2c ib_out bias
xload_dac ib_dac ib_dac 0 0 sg13_hv_nmos w=10u l=2u ng=2
xload_vtoc ib_vtoc ib_vtoc 0 0 sg13_hv_nmos w=10u l=2u ng=1
xload_cp ib_cp ib_cp 0 0 sg13_hv_nmos w=13.4u l=2u ng=16
xload_div2 ib_div2 ib_div2 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
xload_out ib_out ib_out 0 0 sg13_hv_nmos w=10u l=1u ng=1

* swallow count and align through kit buffers
vs0 s0_src 0 {sw0*vddl}
vs1 s1_src 0 {sw1*vddl}
vs2 s2_src 0 {sw2*vddl}
valign align_src 0 pwl(0 0 {talign1} 0 {talign1+tedge} {vddl} {talign2} {vddl} {talign2+tedge} 0
+ {talign3} 0 {talign3+tedge} {vddl})
xb0 s0 s0_src vddl_bench 0 sg13g2_buf_1
xb1 s1 s1_src vddl_bench 0 sg13g2_buf_1
xb2 s2 s2_src vddl_bench 0 sg13g2_buf_1
xbalign align align_src vddl_bench 0 sg13g2_buf_1

* reference, three pulses through 50 ohm, then none
vref ref_src 0 pwl(0 0 {tref0} 0 {tref0+tedge} {vddl} {tref0+0.5*tref} {vddl} {tref0+0.5*tref+tedge} 0
+ {tref0+1*tref} 0 {tref0+1*tref+tedge} {vddl} {tref0+1.5*tref} {vddl} {tref0+1.5*tref+tedge} 0
+ {tref0+2*tref} 0 {tref0+2*tref+tedge} {vddl} {tref0+2.5*tref} {vddl} {tref0+2.5*tref+tedge} 0)
rref ref_src ref 50

* the divider's last three cells and their wires
xdiv23 vcc 0 clk_p clk_n mod ib_div23 pre_p pre_n div23
xc2c vcc vddl 0 pre_p pre_n ib_c2c pre cml2cmos
xswallow vddl 0 pre s0 s1 s2 align ref mod div swallow
xw_pre_p pre_p 0 cparasitic c=3f
xw_pre_n pre_n 0 cparasitic c=3f
xw_pre pre 0 cparasitic c=5f
xw_mod mod 0 cparasitic c=6f

* counter flops start cleared, as in the lock bench, so that the divided edges fall at the
* same times at every corner; in a kit dfrbp net5 low and net2 high is q low
.ic v(xswallow.xc0.net5)=0 v(xswallow.xc0.net2)={vddl}
.ic v(xswallow.xc1.net5)=0 v(xswallow.xc1.net2)={vddl}
.ic v(xswallow.xc2.net5)=0 v(xswallow.xc2.net2)={vddl}
.ic v(xswallow.xmod.net5)=0 v(xswallow.xmod.net2)={vddl}
.ic v(xswallow.xarm.net5)=0 v(xswallow.xarm.net2)={vddl}
.ic v(xswallow.xseen.net5)=0 v(xswallow.xseen.net2)={vddl}
.ic v(xswallow.xsync.net5)=0 v(xswallow.xsync.net2)={vddl}
.ic v(xswallow.xcount0.net5)=0 v(xswallow.xcount0.net2)={vddl}
.ic v(xswallow.xcount1.net5)=0 v(xswallow.xcount1.net2)={vddl}
.ic v(xswallow.xcount2.net5)=0 v(xswallow.xcount2.net2)={vddl}
.ic v(xswallow.xexpire.net5)=0 v(xswallow.xexpire.net2)={vddl}

* detector loads: a flop clock pin on div, a flop and a delay cell on ref, and their wires
xload q q_n div q_n vddl_bench vddl_bench 0 sg13g2_dfrbp_1
xwire div 0 cparasitic c=8f
xref_flop rq rq_n ref rq_n vddl_bench vddl_bench 0 sg13g2_dfrbp_1
xref_delay ref_delayed ref vddl_bench 0 sg13g2_dlygate4sd3_1
xref_wire ref 0 cparasitic c=8f

.control
* 1.5 GHz into div23, s = 2: count with align low, release by ref, then by the timeout
tran 6.6p 63n 0 6.6p
let half = 0.5*v(vddl)[0]
let tap_period = 1/3.0g
meas tran t1 when v(div)=$&half rise=1 from=1n > /dev/null
meas tran t2 when v(div)=$&half rise=2 from=1n > /dev/null
meas tran tf2 when v(div)=$&half fall=1 from=$&t2 > /dev/null
meas tran talign1 when v(align)=$&half rise=1 > /dev/null
meas tran talign2 when v(align)=$&half rise=2 > /dev/null
let n_24 = (t2 - t1)/tap_period

* hold, and its release by the first ref edge after the stop
meas tran tstop1 when v(xswallow.stopped)=$&half rise=1 from=$&talign1 > /dev/null
meas tran tref1 when v(ref)=$&half rise=1 from=$&tstop1 > /dev/null
meas tran tref_early when v(ref)=$&half rise=last from=$&talign1 to=$&tstop1 > /dev/null
let tprobe = tref1 - 50p
meas tran c0 find v(xswallow.c0) at=$&tprobe > /dev/null
meas tran c1 find v(div) at=$&tprobe > /dev/null
meas tran c2 find v(xswallow.c2) at=$&tprobe > /dev/null
let held_state_24 = 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)
let stop_after_align_24_ns = (tstop1 - talign1)/1n
let held_before_ref_24_ns = (tref1 - tstop1)/1n
let ignored_ref_before_stop_24_ns = (tstop1 - tref_early)/1n
meas tran tpre1 when v(pre)=$&half rise=1 from=$&tstop1 > /dev/null
meas tran tpre2 when v(pre)=$&half rise=2 from=$&tstop1 > /dev/null
let pre_held_24_ns = (tpre2 - tpre1)/1n
meas tran tdiv1 when v(div)=$&half rise=1 from=$&tref1 > /dev/null
meas tran tdivf1 when v(div)=$&half fall=1 from=$&tdiv1 > /dev/null
let ref_release_24_ns = (tdiv1 - tref1)/1n

* a new align edge, release by the timeout with no ref edge after the stop
meas tran tstop2 when v(xswallow.stopped)=$&half rise=1 from=$&talign2 > /dev/null
meas tran tref2 when v(ref)=$&half rise=last to=$&tstop2 > /dev/null
meas tran tdiv2 when v(div)=$&half rise=1 from=$&tstop2 > /dev/null
meas tran tdivf2 when v(div)=$&half fall=1 from=$&tdiv2 > /dev/null
meas tran tdiv3 when v(div)=$&half rise=1 from=$&tdivf2 > /dev/null
meas tran tdivf3 when v(div)=$&half fall=1 from=$&tdiv3 > /dev/null
let stop2_after_align_24_ns = (tstop2 - talign2)/1n
let last_ref_before_stop_24_ns = (tstop2 - tref2)/1n
let ring_release_24_ns = (tdiv2 - talign2)/1n
let ring_release_24_periods = (tdiv2 - talign2)/8n
let stop_to_div_24_ns = (tdiv2 - tstop2)/1n
let n_after_ring_24 = (tdiv3 - tdiv2)/tap_period

* divided high and low times around both releases
let high1 = tf2 - t2
let high2 = tdivf1 - tdiv1
let high3 = tdivf2 - tdiv2
let high4 = tdivf3 - tdiv3
let low1 = tdiv1 - tf2
let low2 = tdiv2 - tdivf1
let low3 = tdiv3 - tdivf2
compose highs values $&high1 $&high2 $&high3 $&high4
compose lows values $&low1 $&low2 $&low3
let high_24_ns = high4/1n
let low_24_ns = low3/1n
let min_high_24_ns = vecmin(highs)/1n
let min_low_24_ns = vecmin(lows)/1n
set n_24 = "$&n_24"
set held_state_24 = "$&held_state_24"
set stop_after_align_24_ns = "$&stop_after_align_24_ns"
set held_before_ref_24_ns = "$&held_before_ref_24_ns"
set ignored_ref_before_stop_24_ns = "$&ignored_ref_before_stop_24_ns"
set pre_held_24_ns = "$&pre_held_24_ns"
set ref_release_24_ns = "$&ref_release_24_ns"
set stop2_after_align_24_ns = "$&stop2_after_align_24_ns"
set last_ref_before_stop_24_ns = "$&last_ref_before_stop_24_ns"
set ring_release_24_ns = "$&ring_release_24_ns"
set ring_release_24_periods = "$&ring_release_24_periods"
set stop_to_div_24_ns = "$&stop_to_div_24_ns"
set n_after_ring_24 = "$&n_after_ring_24"
set high_24_ns = "$&high_24_ns"
set low_24_ns = "$&low_24_ns"
set min_high_24_ns = "$&min_high_24_ns"
set min_low_24_ns = "$&min_low_24_ns"

* 1.75 GHz into div23, s = 4: release by the timeout with the held prescaler at /3
alterparam fin=1.75g
alterparam sw1=0
alterparam sw2=1
alterparam talign1=7n
alterparam talign2=1u
alterparam talign3=1.1u
alterparam tref0=1u
reset
tran 5.7p 41n 0 5.7p
let half = 0.5*v(vddl)[0]
let tap_period = 1/3.5g
meas tran talign when v(align)=$&half rise=1 > /dev/null
meas tran tstop when v(xswallow.stopped)=$&half rise=1 from=$&talign > /dev/null
meas tran tpre1 when v(pre)=$&half rise=1 from=$&tstop > /dev/null
meas tran tpre2 when v(pre)=$&half rise=2 from=$&tstop > /dev/null
meas tran tdiv1 when v(div)=$&half rise=1 from=$&tstop > /dev/null
meas tran tdivf1 when v(div)=$&half fall=1 from=$&tdiv1 > /dev/null
meas tran tdiv2 when v(div)=$&half rise=1 from=$&tdivf1 > /dev/null
meas tran tdivf2 when v(div)=$&half fall=1 from=$&tdiv2 > /dev/null
let pre_held_28_ns = (tpre2 - tpre1)/1n
let stop_after_align_28_ns = (tstop - talign)/1n
let ring_release_28_ns = (tdiv1 - talign)/1n
let ring_release_28_periods = (tdiv1 - talign)/8n
let stop_to_div_28_ns = (tdiv1 - tstop)/1n
let n_after_ring_28 = (tdiv2 - tdiv1)/tap_period
let high1 = tdivf1 - tdiv1
let high2 = tdivf2 - tdiv2
let low1 = tdiv2 - tdivf1
compose highs values $&high1 $&high2
compose lows values $&low1
let high_28_ns = high2/1n
let low_28_ns = low1/1n
let min_high_28_ns = vecmin(highs)/1n
let min_low_28_ns = vecmin(lows)/1n
set pre_held_28_ns = "$&pre_held_28_ns"
set stop_after_align_28_ns = "$&stop_after_align_28_ns"
set ring_release_28_ns = "$&ring_release_28_ns"
set ring_release_28_periods = "$&ring_release_28_periods"
set stop_to_div_28_ns = "$&stop_to_div_28_ns"
set n_after_ring_28 = "$&n_after_ring_28"
set high_28_ns = "$&high_28_ns"
set low_28_ns = "$&low_28_ns"
set min_high_28_ns = "$&min_high_28_ns"
set min_low_28_ns = "$&min_low_28_ns"

* results
echo "n_24 = $n_24"
echo "high_24_ns = $high_24_ns"
echo "low_24_ns = $low_24_ns"
echo "held_state_24 = $held_state_24"
echo "stop_after_align_24_ns = $stop_after_align_24_ns"
echo "held_before_ref_24_ns = $held_before_ref_24_ns"
echo "ignored_ref_before_stop_24_ns = $ignored_ref_before_stop_24_ns"
echo "pre_held_24_ns = $pre_held_24_ns"
echo "ref_release_24_ns = $ref_release_24_ns"
echo "stop2_after_align_24_ns = $stop2_after_align_24_ns"
echo "last_ref_before_stop_24_ns = $last_ref_before_stop_24_ns"
echo "ring_release_24_ns = $ring_release_24_ns"
echo "ring_release_24_periods = $ring_release_24_periods"
echo "stop_to_div_24_ns = $stop_to_div_24_ns"
echo "n_after_ring_24 = $n_after_ring_24"
echo "min_high_24_ns = $min_high_24_ns"
echo "min_low_24_ns = $min_low_24_ns"
echo "pre_held_28_ns = $pre_held_28_ns"
echo "stop_after_align_28_ns = $stop_after_align_28_ns"
echo "ring_release_28_ns = $ring_release_28_ns"
echo "ring_release_28_periods = $ring_release_28_periods"
echo "stop_to_div_28_ns = $stop_to_div_28_ns"
echo "n_after_ring_28 = $n_after_ring_28"
echo "high_28_ns = $high_28_ns"
echo "low_28_ns = $low_28_ns"
echo "min_high_28_ns = $min_high_28_ns"
echo "min_low_28_ns = $min_low_28_ns"
.endc
.end
