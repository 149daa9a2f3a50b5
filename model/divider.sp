* behavioural divider by N = 2 (10 + S) with the align hold, on the bridged tap clock

.subckt divider tap_d tap_fall s0 s1 s2 align_d ref_d div_d

* one counter per ratio and a multiplexer on s
aby20 count_clock by20 by20
aby22 count_clock by22 by22
aby24 count_clock by24 by24
aby26 count_clock by26 by26
aby28 count_clock by28 by28
.model by20 d_fdiv(div_factor=20 high_cycles=10 i_count=0 rise_delay={gate_delay} fall_delay={gate_delay})
.model by22 d_fdiv(div_factor=22 high_cycles=11 i_count=0 rise_delay={gate_delay} fall_delay={gate_delay})
.model by24 d_fdiv(div_factor=24 high_cycles=12 i_count=0 rise_delay={gate_delay} fall_delay={gate_delay})
.model by26 d_fdiv(div_factor=26 high_cycles=13 i_count=0 rise_delay={gate_delay} fall_delay={gate_delay})
.model by28 d_fdiv(div_factor=28 high_cycles=14 i_count=0 rise_delay={gate_delay} fall_delay={gate_delay})
aselect0 [~s2 ~s1 ~s0 by20] pick20 gate
aselect1 [~s2 ~s1 s0 by22] pick22 gate
aselect2 [~s2 s1 ~s0 by24] pick24 gate
aselect3 [~s2 s1 s0 by26] pick26 gate
aselect4 [s2 ~s1 ~s0 by28] pick28 gate
amux [pick20 pick22 pick24 pick26 pick28] divided any
.model gate d_and(rise_delay={gate_delay} fall_delay={gate_delay})
.model any d_or(rise_delay={gate_delay} fall_delay={gate_delay})

* latency from the tap edge to div, and the same from a release of the align hold
alatency divided divided_late latency
.model latency d_buffer(rise_delay={divider_latency - divider_path} fall_delay={divider_latency - divider_path})
amask held masked mask
.model mask d_buffer(rise_delay={gate_delay} fall_delay={divider_latency - release_path})
aout [divided_late ~masked] div_d gate

* align hold: a rising align_d arms it, the next terminal count freezes the counters with div
* held low, and the first reference edge after the freeze, or align_timeout of it, releases it;
* a reference edge between align_d and the freeze does not count, as in the swallow cell
aone one high
.model high d_pullup
aarm one align_d NULL release aligning NULL flop
ahold aligning divided NULL release held NULL flop
aref_release held ref_d NULL not_held by_reference NULL flop
anot_held held not_held inverter
.model inverter d_inverter(rise_delay={gate_delay} fall_delay={gate_delay})
aheld_late held held_late timeout
* equal delays both ways, so that a rise still pending after a release by the reference cannot
* leave held_late high
.model timeout d_buffer(rise_delay={align_timeout} fall_delay={align_timeout})
atimed [held held_late] by_timeout gate
arelease [by_reference by_timeout] release any
.model flop d_dff(clk_delay={gate_delay} set_delay={gate_delay} reset_delay={gate_delay}
+ rise_delay={gate_delay} fall_delay={gate_delay})

* the counters' clock stops and restarts only while the tap is low, so no edge is cut short
arun ~held tap_fall NULL NULL running NULL flop
acount [tap_d running] count_clock gate
.ends
