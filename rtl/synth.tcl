yosys read_liberty -lib $::env(LIBERTY)
yosys read_slang {*}$::env(RTL) --top bogvco_logic
yosys hierarchy -check -top bogvco_logic
yosys synth -top bogvco_logic -flatten

# no latch may be inferred
yosys select -assert-none {t:$dlatch} {t:$adlatch} {t:$dlatchsr} {t:$_DLATCH_*} {t:$_DLATCHSR_*}

# the kit has one flip-flop with an asynchronous reset, so set, clock and reset polarities are legalised onto it
yosys dfflegalize -cell {$_DFF_PN0_} 01
yosys dfflibmap -liberty $::env(LIBERTY)
yosys abc -liberty $::env(LIBERTY)
yosys opt_clean
yosys select -assert-none {t:sg13g2_dl*}
yosys tee -o $::env(OUT)/stat.txt stat -liberty $::env(LIBERTY)
yosys check -assert
yosys autoname
yosys write_verilog -noattr $::env(OUT)/bogvco_logic_cells.v
