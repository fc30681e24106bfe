# ------------------------------------------------------------------------------
# constraint.sdc   timing constraints of the byte logic (ps, fF)
# ------------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

set bits 8

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
create_clock -name clk -period 1142.857 [get_ports clk]

set word_period [get_property [get_clocks clk] period]
set bit_period  [expr {$word_period / 2}]
# 384 steps of the timing word, at 2048 steps a word clock
set crossing    [expr {384 * $word_period / 2048}]

for {set bit 0} {$bit < $bits} {incr bit} {
    create_clock -name rx_ck_div_$bit -period $bit_period [get_ports "rx_ck_div\[$bit\]"]
    create_clock -name tx_ck_div_$bit -period $bit_period [get_ports "tx_ck_div\[$bit\]"]
}
set rx_clocks [get_clocks rx_ck_div_*]
set tx_clocks [get_clocks tx_ck_div_*]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Each bit clock comes from its own mixer and divider, so no two of them are
# related. clk stays out of the groups, which would drop the bounds below.
set groups {}
for {set bit 0} {$bit < $bits} {incr bit} {
    lappend groups -group [get_clocks rx_ck_div_$bit] -group [get_clocks tx_ck_div_$bit]
}
set_clock_groups -asynchronous {*}$groups

# ------------------------------------------------------------------------------
# Word-clock crossings
# ------------------------------------------------------------------------------
# Training moves each bit clock against clk, so the timer's edge relation means
# nothing here. Every crossing lies inside a slice and is bounded again in the
# slice block's own constraints. Each bound counts both propagated trees from
# the source pins.

# rx pair into clk: the timing word picks the clk edge 384 codes (214.3 ps) from the pair
set_max_delay $crossing -from $rx_clocks -to [get_clocks clk]
# the picked clk edge lies a quarter word clock or more from the next pair update
set_false_path -hold -from $rx_clocks -to [get_clocks clk]

# tx pair and gear clear into ck_div: the picked clk edge is 384 codes (214.3 ps) ahead
set_max_delay $crossing -from [get_clocks clk] -to $tx_clocks
# the pair is held for a whole word clock after the load
set_false_path -hold -from [get_clocks clk] -to $tx_clocks

# gear clear release: the deser divider starts two fast cycles after sync falls, beyond 384 codes
set_max_delay $crossing -from [get_clocks clk] -to $rx_clocks
# the divider stays still while the clear is high, so its removal has no bound
set_false_path -hold -from [get_clocks clk] -to $rx_clocks

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set_max_fanout 16 [current_design]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2.0 [all_outputs]

set word_inputs  [get_ports {reg_addr* reg_wdata* reg_write reg_read zq_q tx_data*}]
set word_outputs [get_ports {reg_rdata* rx_data* rx_phase* tx_phase* vref* dac_* sel* cal dfe_en* term_en* sync* zq_code* zq_swap zq_strobe train_* pattern15}]

# word-clock ports count from the mean clock arrival of the core around them
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max [expr {0.25 * $word_period}] $word_inputs
set_input_delay  {*}$outside -min 0 $word_inputs
# reset is released by a synchroniser flop on clk beside the block
set_input_delay  {*}$outside -max [expr {0.10 * $word_period}] [get_ports rst_n]
set_input_delay  {*}$outside -min 0 [get_ports rst_n]
set_output_delay {*}$outside -max [expr {0.25 * $word_period}] $word_outputs
set_output_delay {*}$outside -min 0 $word_outputs

# The deser word changes on the rise of its ck_div and is taken on the fall. The
# serializer word leaves on the fall and tx_ser loads it on the next rise. Both
# count from the clock pin, because the analog slice sends word and clock together.
for {set bit 0} {$bit < $bits} {incr bit} {
    set word {}
    for {set index [expr {8 * $bit}]} {$index < 8 * $bit + 8} {incr index} {
        lappend word [get_ports "rx_q\[$index\]"]
    }
    set_input_delay -clock rx_ck_div_$bit -max [expr {0.25 * $bit_period}] $word
    set_input_delay -clock rx_ck_div_$bit -min 0 $word
    set word {}
    for {set index [expr {8 * $bit}]} {$index < 8 * $bit + 8} {incr index} {
        lappend word [get_ports "tx_d\[$index\]"]
    }
    set_output_delay -clock tx_ck_div_$bit -max [expr {0.25 * $bit_period}] $word
    set_output_delay -clock tx_ck_div_$bit -min 0 $word
}

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
