bogvco behavioural loop
* run from its own folder, which holds kit.sp (corner header and netlist), corner.sp (block
* figures), run.sp (reference and its outages, run length), start.sp (filter start), ties.sp
* (logic outputs that the logic does not drive yet), inputs.txt (reset and spi) and links to the
* compiled models

.include kit.sp
.include corner.sp
.include run.sp
.include ties.sp
.include divider.sp
.include detector.sp

* modelling constants, not measured
.param swing=0.3 out_swing=0.2
.param ref_edge=100p ref_load=0.1p
.param bridge_delay=1p gate_delay=5p
.param pump_edge=20p level_edge=20p
.param align_timeout=12n

* delays of the model's own digital paths, at gate_delay a gate
.param pulse_path=25p order_path=15p divider_path=26p release_path=30p

* supplies
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}

* reference through 50 ohm, cut and restored in its low phase by ref_enable
vpulse ref_pulse 0 pulse(0 {vddl} {ref_delay} {ref_edge} {ref_edge} {0.5 / ref_frequency - ref_edge}
+ {1 / ref_frequency})
bsource ref_source 0 v = v(ref_pulse) * v(ref_enable)
rref ref_source ref 50
cref ref 0 {ref_load}
aref [ref] [ref_d] logic_sense
.model logic_sense adc_bridge(in_low={vddl / 2} in_high={vddl / 2} rise_delay={bridge_delay}
+ fall_delay={bridge_delay})

* reset and spi from a timed file
ainputs [rst_n sclk csn mosi] inputs
.model inputs d_source(input_file="inputs.txt")

* oscillator
nring vctrl band0 band1 band2 tap_p tap_n oscillator
btap tap 0 v = v(tap_p) - v(tap_n)
atap [tap] [tap_d] tap_sense
.model tap_sense adc_bridge(in_low=0 in_high=0 rise_delay={bridge_delay} fall_delay={bridge_delay})

* divider with its align hold
xdivider tap_d tap_fall s0 s1 s2 align_d ref_d div_d divider

* shared digital parts
.model flop d_dff(clk_delay={gate_delay} set_delay={gate_delay} reset_delay={gate_delay}
+ rise_delay={gate_delay} fall_delay={gate_delay})
.model or2 d_or(rise_delay={gate_delay} fall_delay={gate_delay})

* detector with its hold and long-pulse samplers at the measured bounds
xdetector ref_d div_d arm clr up dn hold wide detector

* pump: charge gain per code, tri-stated by off or hold after the cell's own path, preset
* through the follower's measured curve
atri [off hold] tri or2
atri_path tri tri_late tri_path
.model tri_path d_buffer(rise_delay={tri_delay - pump_edge / 2} fall_delay={tri_delay - pump_edge / 2})
apump_in [up dn tri_late preset icp0_d icp1_d icp2_d] [up_a dn_a tri_a preset_a icp0_a icp1_a icp2_a] unit_level
.model unit_level dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise={pump_edge} t_fall={pump_edge})
bcode code 0 v = v(icp0_a) + 2 * v(icp1_a) + 4 * v(icp2_a)
bgain gain 0 v = v(code) < 0.5 ? {gain0} : v(code) < 1.5 ? {gain1} : v(code) < 2.5 ? {gain2}
+ : v(code) < 3.5 ? {gain3} : v(code) < 4.5 ? {gain4} : v(code) < 5.5 ? {gain5}
+ : v(code) < 6.5 ? {gain6} : {gain7}
bpump 0 vctrl i = v(gain) * (v(up_a) - v(dn_a)) * (1 - v(tri_a))
bpreset 0 vctrl i = v(preset_a) * preset_current(v(vctrl))

* loop filter cell of the corner
xfilter vctrl 0 lpf

* band levels to the oscillator
aband [band0_d band1_d band2_d] [band0 band1 band2] logic_level
.model logic_level dac_bridge(out_low=0 out_high={vddl} out_undef=0 t_rise={level_edge}
+ t_fall={level_edge})

* output gate: en retimed on falling tap edges, so it moves only while the clock is low
afall tap_d tap_fall inverter
.model inverter d_inverter(rise_delay={gate_delay} fall_delay={gate_delay})
ainvert rst_n gate_clear inverter
aretime1 en tap_fall NULL gate_clear retime1 NULL flop
aretime2 retime1 tap_fall NULL gate_clear retime2 NULL flop
agate [retime2] [gate_a] unit_level
bclk_p clk_p 0 v = {vdd} - {out_swing / 2}
+ + {out_swing / 2} * (v(gate_a) * v(tap) / {swing} + v(gate_a) - 1)
bclk_n clk_n 0 v = {vdd} - {out_swing / 2}
+ - {out_swing / 2} * (v(gate_a) * v(tap) / {swing} + v(gate_a) - 1)

* logic; the first node of each list is the top bit of the wrapper's vector
alogic [ref_d rst_n div_d hold wide sclk csn mosi]
+ [miso lock lor band2_d band1_d band0_d icp2_d icp1_d icp0_d s2 s1 s0 preset off arm clr en align_d] logic
.model logic d_cosim(simulation="./logic_cosim.so" delay={logic_delay})

* flags, divided clock, gate and preset as levels for the record
aflags [lock lor hold div_d retime2 preset] [lock_a lor_a hold_a div_a gate_level preset_level] unit_level

.include start.sp

.control
pre_osdi ./oscillator.osdi
set num_threads=1
tran $&tran_step $&tran_stop 0 $&tran_step
write loop.raw v(vctrl) v(band0) v(band1) v(band2) v(lock_a) v(lor_a) v(hold_a) v(clk_p) v(clk_n) v(ref) v(div_a) v(tap) v(gate_level) v(preset_level)
.endc
.end
