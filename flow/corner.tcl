# Timing and power at one corner

foreach file $::env(CORNER_LIB_FILES) {
  read_liberty $file
}
read_verilog $::env(FLOW_NETLIST)
link_design pll_logic
read_spef $::env(FLOW_SPEF)

# read the SDC with the tree built, as the flow's last steps do
set ::clock_tree_built 1
source $::env(FLOW_SDC)

# report the slacks, worst path of each group
puts "corner $::env(CORNER_NAME)"
puts "== setup"
report_worst_slack -max -digits 2
report_checks -path_delay max -format full_clock_expanded -digits 2
puts "== hold"
report_worst_slack -min -digits 2
report_checks -path_delay min -format full_clock_expanded -digits 2

# list what is left unconstrained
puts "== unconstrained"
check_setup -verbose -unconstrained_endpoints -no_input_delay -no_output_delay -no_clock -loops

# Give every input 0.1 transitions a cycle of its clock, and let the timer carry the
# activity through the logic.
puts "== power"
set_power_activity -input -activity 0.1 -duty 0.5
report_power -digits 4
puts "== end"
