* behavioural detector: reset-type, cleared by clr, with the hold and the two long-pulse samplers
* judging edge order at the lags measured on the detector cell

.subckt detector ref_d div_d arm clr up dn hold wide

* reset-type core, in-lock pulse pulse_width
aone one high
.model high d_pullup
aup one ref_d NULL detector_reset up NULL flop
adn one div_d NULL detector_reset dn NULL flop
* the delayed copy of up and dn both high is gated by the undelayed one; an and gate with the
* delay on its rise alone held the reset high for good after a start-up glitch at ss
aboth [up dn] both gate_and
aboth_late both both_late reset_path
.model reset_path d_buffer(rise_delay={pulse_width - pulse_path} fall_delay={pulse_width - pulse_path})
areset [both both_late] reset_pulse gate_and
aclear [reset_pulse clr] detector_reset gate_or
.model flop d_dff(clk_delay={gate_delay} set_delay={gate_delay} reset_delay={gate_delay}
+ rise_delay={gate_delay} fall_delay={gate_delay})
.model gate_and d_and(rise_delay={gate_delay} fall_delay={gate_delay})
.model gate_or d_or(rise_delay={gate_delay} fall_delay={gate_delay})

* edge order
adn_only [dn ~up] dn_only gate_and
aup_only [up ~dn] up_only gate_and

* hold: dn without up hold_lag after the divided edge while armed, high hold_rise after that
* edge, cleared only by clr
ahold_clock div_d hold_clock hold_sample
.model hold_sample d_buffer(rise_delay={hold_lag + order_path} fall_delay={hold_lag + order_path})
aarmed [dn_only arm] dn_armed gate_and
akeep [dn_armed hold] hold_next gate_or
ahold hold_next hold_clock NULL clr hold NULL hold_flop
.model hold_flop d_dff(clk_delay={hold_rise - hold_lag - order_path - gate_delay} set_delay={gate_delay} reset_delay={gate_delay}
+ rise_delay={gate_delay} fall_delay={gate_delay})

* long pulse: a stage started by dn ends wide_dn_lag after it and clocks dn without up, and one
* started by up ends wide_up_lag after it and clocks up without dn; as on the cell, a stage whose
* pulse falls first never ends, so its flop is not clocked in that cycle
adn_late dn dn_late dn_stage
.model dn_stage d_buffer(rise_delay={wide_dn_lag} fall_delay={wide_dn_lag})
adn_clock [dn dn_late] dn_clock gate_and
aup_late up up_late up_stage
.model up_stage d_buffer(rise_delay={wide_up_lag} fall_delay={wide_up_lag})
aup_clock [up up_late] up_clock gate_and
awide_dn dn_only dn_clock NULL long_clear wide_dn NULL flop
awide_up up_only up_clock NULL long_clear wide_up NULL flop
awide_any [wide_dn wide_up] wide_any gate_or

* report of the last cycle, taken as its later pulse ends; the long-pulse flops are held clear
* between pulses, one gate after the report's clock
aidle [~up ~dn] idle gate_and
along_clear [idle clr] long_clear gate_or
areport wide_any idle NULL clr wide NULL flop
.ends
