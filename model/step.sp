bogvco behavioural phase step
* run from its own folder, which holds kit.sp (corner header and netlist), corner.sp (figures
* measured at the corner), run.sp (reference delay, clear, run length and the filter's start), and
* oscillator.sp (the tuning table of the band measured on transistors)

.include kit.sp
.include corner.sp
.include run.sp
.include oscillator.sp
.include divider.sp
.include detector.sp

* modelling constants of the behavioural loop, not measured
.param ref_edge=100p ref_load=0.1p
.param bridge_delay=1p gate_delay=5p pump_edge=20p
.param pulse_path=25p order_path=15p divider_path=26p release_path=30p
.param align_timeout=12n

* arm is low, so the hold and the long-pulse samplers never act; their lags need only be valid
.param hold_lag=1n hold_rise=2n wide_dn_lag=0.5n wide_up_lag=0.5n

* supplies
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}

* reference through 50 ohm
vpulse ref_pulse 0 pulse(0 {vddl} {ref_delay} {ref_edge} {ref_edge} {0.5 / ref_frequency - ref_edge}
+ {1 / ref_frequency})
rref ref_pulse ref 50
cref ref 0 {ref_load}
aref [ref] [ref_d] logic_sense
.model logic_sense adc_bridge(in_low={vddl / 2} in_high={vddl / 2} rise_delay={bridge_delay}
+ fall_delay={bridge_delay})

* oscillator at the tap rate from the measured table
aring vctrl tap_d oscillator
afall tap_d tap_fall inverter
.model inverter d_inverter(rise_delay={gate_delay} fall_delay={gate_delay})

* divider at N = 24, align hold off
ahigh s1 high
.model high d_pullup
alow0 s0 low
alow2 s2 low
alow_align align_d low
.model low d_pulldown
xdivider tap_d tap_fall s0 s1 s2 align_d ref_d div_d divider

* detector, with arm low and clr high until clear_end, which keeps a divided edge that comes
* before the step from setting DN
alow_arm arm low
vclear clear_level 0 pwl(0 {vddl} {clear_end} {vddl} {clear_end + 10p} 0)
aclear [clear_level] [clr] logic_sense
xdetector ref_d div_d arm clr up dn hold wide detector

* pump at its measured charge gain, never tri-stated
apump_in [up dn] [up_a dn_a] unit_level
.model unit_level dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise={pump_edge} t_fall={pump_edge})
bpump 0 vctrl i = {gain} * (v(up_a) - v(dn_a))

* loop filter cell of the corner
xfilter vctrl 0 lpf

* divided clock as a level for the record, with a 1 ps edge so that its crossing is the event
adiv [div_d] [div_a] record_level
.model record_level dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=1p t_fall=1p)

.control
set num_threads=1
tran $&tran_step $&tran_stop 0 $&tran_step
write step.raw v(ref) v(div_a) v(vctrl)
.endc
.end
