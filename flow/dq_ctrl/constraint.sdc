# ------------------------------------------------------------------------------
# constraint.sdc   timing constraints of the controller block (ps, fF)
# ------------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

create_clock -name clk -period 1142.857 [get_ports clk]
set word_period [get_property [get_clocks clk] period]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set_max_fanout 16 [current_design]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2.0 [all_outputs]

# the byte's own pins, with the budgets of the byte's constraints
set byte_inputs  [get_ports {reg_addr* reg_wdata* reg_write reg_read zq_q}]
set byte_outputs [get_ports {reg_rdata* zq_code* zq_swap zq_strobe train_busy train_done}]
set byte_names {}
foreach port [concat $byte_inputs $byte_outputs] { lappend byte_names [get_full_name $port] }
set slice_inputs  {}
set slice_outputs {}
foreach port [all_inputs -no_clocks] {
    set name [get_full_name $port]
    if {$name ne "rst_n" && $name ni $byte_names} { lappend slice_inputs $port }
}
foreach port [all_outputs] {
    if {[get_full_name $port] ni $byte_names} { lappend slice_outputs $port }
}

set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max [expr {0.25 * $word_period}] $byte_inputs
set_input_delay  {*}$outside -min 0 $byte_inputs
set_output_delay {*}$outside -max [expr {0.25 * $word_period}] $byte_outputs
set_output_delay {*}$outside -min 0 $byte_outputs
# reset is released by a synchroniser flop on clk beside the byte
set_input_delay  {*}$outside -max [expr {0.10 * $word_period}] [get_ports rst_n]
set_input_delay  {*}$outside -min 0 [get_ports rst_n]

# Every other port meets a slice. Both blocks drive these ports straight from
# registers and put their logic behind them, so the driving side keeps a
# quarter of the word clock and the receiving side three quarters, the split
# of the slice's own constraints.
set_input_delay  {*}$outside -max [expr {0.25 * $word_period}] $slice_inputs
set_input_delay  {*}$outside -min 0 $slice_inputs
set_output_delay {*}$outside -max [expr {0.75 * $word_period}] $slice_outputs
set_output_delay {*}$outside -min 0 $slice_outputs

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
