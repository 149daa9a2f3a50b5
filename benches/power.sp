bogvco power bench: supply current of every block in lock at N = 24

.include %HEADER%
.include %NETLIST%
.include %CELLS%
.include %ROOT%/spice/divider.sp
.include %ROOT%/spice/vco_probed.sp
.include %ROOT%/spice/pll_probed.sp

.param fref=125e6 tref='1/fref' ratio=24 tedge=100p cycles=%CYCLES% tstep='tref/ratio/50' tsearch=5n
.param vl={vddl} lead=50p
.csparam tref={tref}
.csparam tedge={tedge}
.csparam cycles={cycles}
.csparam tstep={tstep}
.csparam tsearch={tsearch}
.csparam vl={vl}
.csparam lead={lead}

* supplies
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}

* current probes, one in each block's supply branch
vp_bias_h vcc vcc_bias 0
vp_bias_l vddl vddl_bias 0
vp_ring_h vcc vcc_ring 0
vp_tap_h vcc vcc_tap 0
vp_dac_h vcc vcc_dac 0
vp_dac_l vddl vddl_dac 0
vp_converter_h vcc vcc_converter 0
vp_divider_h vcc vcc_divider 0
vp_divider_l vddl vddl_divider 0
vp_detector_h vcc vcc_detector 0
vp_detector_l vddl vddl_detector 0
vp_outbuf_h vcc vcc_outbuf 0
vp_outbuf_l vddl vddl_outbuf 0
vp_load_h vcc vcc_load 0
vp_logic_l vddl vddl_logic 0

* logic stand-in: the lock bench's tie cells, in lock with the pump enabled
.subckt logic_ties vddl rst_n preset off arm clr en align band0 band1 band2 icp0 icp1 icp2 s0 s1 s2
%LEVELS%
.ends
xlogic vddl_logic rst_n preset off arm clr en align band0 band1 band2 icp0 icp1 icp2 s0 s1 s2
+ logic_ties

* reference through 50 ohm, held low until the control block has found the first divided edge
vref ref_source 0 pulse(0 {vddl} 1 {tedge} {tedge} {tref/2-tedge} {tref})
rref ref_source ref 50

* 50 ohm to vcc on each output, with the pad
rclk_p clk_p vcc_load 50
rclk_n clk_n vcc_load 50
cpad_p clk_p 0 0.3p
cpad_n clk_n 0 0.3p

xpll vcc_bias vddl_bias vcc_ring vcc_tap vcc_dac vddl_dac vcc_converter
+ vcc_divider vddl_divider vcc_detector vddl_detector vcc_outbuf vddl_outbuf
+ 0 ref rst_n band0 band1 band2 icp0 icp1 icp2 s0 s1 s2
+ preset off arm clr en clk_p clk_n div hold vctrl wide align pll_probed

* lock bench's start state at the lock point
.include %START%

* 1 Gohm from every node settles the idle latch emitters, as in the lock bench
.options method=trap reltol=1e-3 rshunt=1e9
.save v(ref) v(div) i(vcc) i(vddl) i(vp_bias_h) i(vp_bias_l) i(vp_ring_h) i(vp_tap_h) i(vp_dac_h)
+ i(vp_dac_l) i(vp_converter_h) i(vp_divider_h) i(vp_divider_l) i(vp_detector_h) i(vp_detector_l)
+ i(vp_outbuf_h) i(vp_outbuf_l) i(vp_load_h) i(vp_logic_l)
.control
* first divided edge, with the reference held low; it comes near 2.7 ns at tt
let vhalf = vl/2
tran 1p $&tsearch 0 $&tstep
meas tran tfirst when v(div)=$&vhalf rise=1

* the same start again, the reference's mid-swing on that edge
let tdelay = tfirst - lead
let thigh = tref/2 - tedge
alter @vref[pulse] = [ 0 $&vl $&tdelay $&tedge $&tedge $&thigh $&tref ]
let tstop = tfirst + cycles*tref + 0.5n
tran 1p $&tstop 0 $&tstep
write power.raw
.endc
.end
