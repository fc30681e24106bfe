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
# one step of the timing word, at 2048 steps a word clock
set code        [expr {$word_period / 2048}]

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
# nothing here. Every crossing lies inside a slice, through the rings of its
# gears, and is bounded again in the slice block's own constraints. Each bound
# is what the ring or the divider guarantees between the two clocks' source
# pins, and both propagated trees count against it.
set ring_age      [expr {1536 * $code}]
set ring_gap      [expr {3264 * $code}]
set clear_release [expr {768 * $code}]
set clear_removal [expr {6144 * $code}]

# Ring reads: an entry is written 1536 codes (857.1 ps) or more before it is
# read, with 160 codes allowed for the divider's start spread, a phase step in
# flight and the mixer's nonlinearity.
set_max_delay $ring_age -from $rx_clocks -to [get_clocks clk]
set_max_delay $ring_age -from [get_clocks clk] -to $tx_clocks

# Ring overwrites: an entry is written again 3264 codes (1821.4 ps) or more
# after its last read, so new data may arrive that long before the read edge.
set_min_delay [expr {-$ring_gap}] -from $rx_clocks -to [get_clocks clk]
set_min_delay [expr {-$ring_gap}] -from [get_clocks clk] -to $tx_clocks

# Gear clear release and removal, as in the slice's constraints: the release
# counts the clear's own path, because sync leaves the slice on the same clk
# edge. With hardened slices the byte holds none of these pins.
set clear_pins [all_registers -async_pins -clock [concat $rx_clocks $tx_clocks]]
if {[llength $clear_pins]} {
    set clear_ends [concat $rx_clocks $tx_clocks]
    set_max_delay [expr {$clear_release - 50}] -ignore_clock_latency -from [get_clocks clk] \
        -through $clear_pins -to $clear_ends
    set_min_delay [expr {-$clear_removal}] -from [get_clocks clk] -through $clear_pins \
        -to $clear_ends
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set_max_fanout 16 [current_design]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2.0 [all_outputs]

# tree delay (ps) from a block's clk pin to its registers, mean of its Liberty paths
proc block_tree {design corner} {
    set variable ADDITIONAL_[string toupper $corner]_LIBS
    if {![info exists ::env($variable)]} { error "$variable names no block Liberty" }
    foreach lib $::env($variable) {
        if {[file tail $lib] ne "${design}_${corner}.lib"} continue
        set file [open $lib]
        set text [read $file]
        close $file
        if {![regexp {pin\("clk"\) \x7b(.*?)\n    \x7d} $text -> clock_pin]} { error "$lib has no clk pin" }
        set times {}
        foreach side {min max} {
            set pattern [string map [list SIDE $side] \
                {positive_unate;\s*timing_type : SIDE_clock_tree_path;\s*cell_rise\(scalar\) \x7b\s*values\("([-0-9.]+)"\)}]
            if {![regexp $pattern $clock_pin -> time]} { error "$lib has no ${side}_clock_tree_path at clk" }
            lappend times $time
        }
        return [expr {([lindex $times 0] + [lindex $times 1]) / 2.0}]
    }
    error "$variable holds no ${design}_${corner}.lib"
}

# Word-clock ports count from clk at the registers of the block they meet: the
# byte's tree to the block's clk pin, then the block's own tree. One value
# serves both corners, so each takes the block tree of the corner where its
# check is tightest, the slow tree for an input's hold and an output's setup
# and the fast tree for the other two. At the other corner the byte's check is
# looser by the difference of the two trees, which each block's own run
# covers, since it times every port against its own registers at both corners.
proc word_budget {direction ports instance budget {hold_design ""} {setup_design ""}} {
    # a flat controller's registers are the byte's own, at clk's mean arrival
    if {$instance eq "control" && $::env(DQ_CONTROLLER) eq "flat"} {
        set reference [at_mean_arrival clk]
        set_${direction}_delay {*}$reference -max $budget $ports
        set_${direction}_delay {*}$reference -min 0 $ports
        return
    }
    set design [expr {[string match lane* $instance] ? "dq_slice" : "dq_ctrl"}]
    if {$hold_design eq ""} { set hold_design $design }
    if {$setup_design eq ""} { set setup_design $design }
    if {$direction eq "input"} {
        set late  [expr {[block_tree $setup_design fast] + $budget}]
        set early [block_tree $hold_design slow]
    } else {
        set late  [expr {[block_tree $setup_design slow] + $budget}]
        set early [block_tree $hold_design fast]
    }
    set reference [list -clock clk]
    if {[info exists ::clock_tree_built] && $::clock_tree_built} {
        lappend reference -reference_pin [get_pins $instance/clk]
    }
    set_${direction}_delay {*}$reference -max $late $ports
    set_${direction}_delay {*}$reference -min $early $ports
}

set quarter [expr {0.25 * $word_period}]
word_budget input  [get_ports {reg_addr* reg_wdata* reg_write reg_read zq_q}] control $quarter
word_budget output [get_ports {reg_rdata* zq_code* zq_swap zq_strobe train_* pattern15}] control $quarter
# Reset is released by a synchroniser flop on clk beside the byte. It meets
# every block, so its hold takes the controller's tree and its setup a slice's;
# with the controller flat, both take a slice's.
if {$::env(DQ_CONTROLLER) eq "flat"} {
    word_budget input [get_ports rst_n] "lane\\\[0\\\].bit_logic" [expr {0.10 * $word_period}]
} else {
    word_budget input [get_ports rst_n] control [expr {0.10 * $word_period}] dq_ctrl dq_slice
}

for {set bit 0} {$bit < $bits} {incr bit} {
    set outputs {}
    foreach {name width} {rx_data 16 rx_mix 26 tx_mix 26 vref 6 dac_eh 8 dac_el 8 dac_oh 8 dac_ol 8} {
        for {set index [expr {$width * $bit}]} {$index < $width * ($bit + 1)} {incr index} {
            lappend outputs [get_ports "$name\[$index\]"]
        }
    }
    foreach name {sel_force sel cal dfe_en term_en sync} {
        lappend outputs [get_ports "$name\[$bit\]"]
    }
    set inputs {}
    for {set index [expr {16 * $bit}]} {$index < 16 * $bit + 16} {incr index} {
        lappend inputs [get_ports "tx_data\[$index\]"]
    }
    set slice "lane\\\[$bit\\\].bit_logic"
    word_budget input  $inputs  $slice $quarter
    word_budget output $outputs $slice $quarter
}

# The deser word changes on the rise of its ck_div and is taken on the fall. The
# serializer word leaves on a rise and tx_ser loads it on the next rise, a whole
# period later, and the quarter period is tx_ser's allowance. Both count from
# the clock pin, because the analog slice sends word and clock together.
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
