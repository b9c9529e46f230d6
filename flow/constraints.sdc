# Logic constraints
# Times are in ps and capacitances in fF, the units of the ASAP7 Liberty.

source /opt/signoff/sdc.tcl

# reference, 250 MHz
create_clock -name clk_ref -period 4000 [get_ports clk_ref]

# The ring reaches 6.09 GHz at ss on its top band and N is at least 14, so fdiv stays
# under 435 MHz (2299 ps) wherever the band search sends the ring.
create_clock -name fdiv -period 2200 [get_ports fdiv]

# ring tap divided by 16, at most 6.1 GHz / 16 (2623 ps)
create_clock -name tap_slow -period 2600 [get_ports tap_slow]

# 5 % on every cell and net delay
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# drivers and loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs]
set_load 4 [all_outputs]

# Count the port delays from the registers' mean clock arrival once the tree is built.
set ref_outside [at_mean_arrival clk_ref]

# register port and reset release, from a master on the reference
set bus_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*] rst_n}]
set_input_delay {*}$ref_outside -max 1200 $bus_inputs
set_input_delay {*}$ref_outside -min 100 $bus_inputs
set bus_outputs [get_ports {prdata[*] pready pslverr}]
set_output_delay {*}$ref_outside -max 1200 $bus_outputs
set_output_delay {*}$ref_outside -min 0 $bus_outputs

# The comparator decision settles 1 ns after the rising cmp_clk, a reference edge, and
# holds until the next, four reference cycles later.
set_input_delay {*}$ref_outside -max 1000 [get_ports cmp_out]
set_input_delay {*}$ref_outside -min 0 [get_ports cmp_out]

# The detector's phase_ok follows the delayed reference and is taken by a synchroniser,
# so it keeps one reference period and no hold check.
set_input_delay {*}$ref_outside 0 [get_ports phase_ok]
set_false_path -hold -from [get_ports phase_ok]

# Core controls, flags and status leave on the reference. Lock, err and pfd_en also fall
# from the watchdog's fdiv and tap_slow flops, which the crossings below bound.
set core_outputs [get_ports {bias_en pfd_en preset preset_n preset_drive bias_boost div_rst_n
  range_code[*] band[*] gain[*] swallow[*] trim[*] cmp_clk cmp_swap lock err status[*]}]
set_output_delay {*}$ref_outside -max 1000 $core_outputs
set_output_delay {*}$ref_outside -min 0 $core_outputs

# Each crossing goes through a pll_sync synchroniser, the Gray count of reference edges in
# pll_refwatch, or the divider count, which the reference domain takes only after the
# synchronised done. Each keeps the faster clock's period as a bound and no hold check.
foreach {launch capture bound} {
  clk_ref fdiv 2200
  fdiv clk_ref 2200
  clk_ref tap_slow 2600
  tap_slow clk_ref 2600
} {
  set_max_delay -ignore_clock_latency -from [get_clocks $launch] -to [get_clocks $capture] $bound
  set_false_path -hold -from [get_clocks $launch] -to [get_clocks $capture]
}
