# ------------------------------------------------------------------------------
# constraint.sdc   timing constraints of one bit slice (ps, fF)
# ------------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
create_clock -name clk -period 1142.857 [get_ports clk]

set word_period [get_property [get_clocks clk] period]
set bit_period  [expr {$word_period / 2}]
# one step of the timing word, at 2048 steps a word clock
set code        [expr {$word_period / 2048}]

create_clock -name rx_ck_div -period $bit_period [get_ports rx_ck_div]
create_clock -name tx_ck_div -period $bit_period [get_ports tx_ck_div]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# The deser and serializer clocks come from separate mixers, so they are
# unrelated. clk stays out of the groups, which would drop the bounds below.
set_clock_groups -asynchronous -group [get_clocks rx_ck_div] -group [get_clocks tx_ck_div]

# ------------------------------------------------------------------------------
# Word-clock crossings
# ------------------------------------------------------------------------------
# Training moves each bit clock against clk, so the timer's edge relation means
# nothing here. Each gear crosses through a ring of eight entries whose read or
# write position the timing word sets. Every bound is what the ring or the
# divider guarantees between the two clocks' source pins, and both propagated
# trees count against it.
set ring_age      [expr {1536 * $code}]
set ring_gap      [expr {3264 * $code}]
set clear_release [expr {768 * $code}]
set clear_removal [expr {6144 * $code}]
set clear_pins    [all_registers -async_pins -clock [get_clocks {rx_ck_div tx_ck_div}]]

# Ring reads: an entry is written 1536 codes (857.1 ps) or more before it is
# read, with 160 codes allowed for the divider's start spread, a phase step in
# flight and the mixer's nonlinearity.
set_max_delay $ring_age -from [get_clocks rx_ck_div] -to [get_clocks clk]
set_max_delay $ring_age -from [get_clocks clk] -to [get_clocks tx_ck_div]

# Ring overwrites: an entry is written again 3264 codes (1821.4 ps) or more
# after its last read, so new data may arrive that long before the read edge.
set_min_delay [expr {-$ring_gap}] -from [get_clocks rx_ck_div] -to [get_clocks clk]
set_min_delay [expr {-$ring_gap}] -from [get_clocks clk] -to [get_clocks tx_ck_div]

# Gear clear release (recovery): the divider's first fall comes three fast
# cycles (768 codes, 428.6 ps) or more after sync falls at the deser. Sync
# leaves this slice from a register on the same clk edge as the gear clear, so
# the byte's and the slice's clk trees delay both alike, and the bound counts
# the clear's own path from its register, with no clock latency on either side
# and 50 ps kept for the skew between the two registers.
set clear_ends [get_clocks {rx_ck_div tx_ck_div}]
set_max_delay [expr {$clear_release - 50}] -ignore_clock_latency -from [get_clocks clk] \
    -through $clear_pins -to $clear_ends

# Gear clear removal: sync stays high four word clocks and the divider stops
# within one, so the release comes three word clocks (3428.6 ps) or more after
# the last fall.
set_min_delay [expr {-$clear_removal}] -from [get_clocks clk] -through $clear_pins -to $clear_ends

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set_max_fanout 16 [current_design]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2.0 [all_outputs]

set word_inputs    {}
set control_outputs {}
set byte_outputs    {}
foreach port [all_inputs -no_clocks] {
    if {![string match {rx_q\[*} [get_full_name $port]]} { lappend word_inputs $port }
}
foreach port [all_outputs] {
    set name [get_full_name $port]
    if {[string match {tx_d\[*} $name]} continue
    if {[regexp {^(rx_data|rx_mix|tx_mix|dac_e[hl]|dac_o[hl]|sel_force|sel|cal|dfe_en|term_en|sync)(\[|$)} $name]} {
        lappend byte_outputs $port
    } else {
        lappend control_outputs $port
    }
}

# Every word-clock input and every output to the controller leaves a register
# of the controller, the core or this block, with its logic behind it, so the
# driving side keeps a quarter of the word clock and the receiving side three
# quarters. The outputs that only reach the byte's pins keep the byte's budget.
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max [expr {0.25 * $word_period}] $word_inputs
set_input_delay  {*}$outside -min 0 $word_inputs
set_output_delay {*}$outside -max [expr {0.75 * $word_period}] $control_outputs
set_output_delay {*}$outside -min 0 $control_outputs
set_output_delay {*}$outside -max [expr {0.25 * $word_period}] $byte_outputs
set_output_delay {*}$outside -min 0 $byte_outputs

# The deser word changes on the rise of its ck_div and is taken on the fall. The
# serializer word leaves on a rise and tx_ser loads it on the next rise, a whole
# period later, and the quarter period is tx_ser's allowance. Both count from
# the clock pin, because the analog slice sends word and clock together.
set_input_delay  -clock rx_ck_div -max [expr {0.25 * $bit_period}] [get_ports {rx_q[*]}]
set_input_delay  -clock rx_ck_div -min 0 [get_ports {rx_q[*]}]
set_output_delay -clock tx_ck_div -max [expr {0.25 * $bit_period}] [get_ports {tx_d[*]}]
set_output_delay -clock tx_ck_div -min 0 [get_ports {tx_d[*]}]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
