read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design bogvco_logic

# ideal clocks: the reference, the divided clock and the watchdog's half of it
create_clock -name ref -period 8.0 [get_ports ref]
create_clock -name div -period 8.0 [get_ports div]
foreach pin [get_pins -of_objects [get_nets {u_watchdog.watch_clk}]] {
  if {[get_property $pin direction] == "output"} {
    create_generated_clock -name watch -source [get_ports div] -divide_by 2 $pin
  }
}
set_clock_groups -asynchronous -group ref -group div -group watch

# every input is asynchronous to the clocks and is synchronised inside
set_input_transition 0.2 [all_inputs]
set_load 0.01 [all_outputs]

# worst path of each group, setup then hold
report_checks -path_delay max -group_path_count 1
report_checks -path_delay min -group_path_count 1

# worst data path between rising reference edges
report_checks -path_delay max -rise_from [get_clocks ref] -rise_to [get_clocks ref] \
  -to [all_registers -data_pins]

report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
