# ------------------------------------------------------------------------------
# io.tcl   controller pins beside their slices and the byte's edges
# ------------------------------------------------------------------------------
# The byte places bits 0 to 3 below the controller and bits 4 to 7 above it,
# in four columns as wide as a quarter of the controller. Each bit's pins go
# on the edge that faces its slice, within its column; the pins that every
# slice shares go on both long edges, half each; the byte's own pins on the
# short edges.
set bits 8
set per_bit {selects 1 read_data 16 win_pass 1 searching 1 pending 1 eye_ok 1
             vref_walking 1 vref_down 1}
set byte_side {clk rst_n reg_addr reg_wdata reg_write reg_read reg_rdata zq_code zq_swap
               zq_strobe zq_q train_busy train_done}

set block  [ord::get_db_block]
set die    [$block getDieArea]
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
set column [expr {double([$die dx]) / $micron / 4}]

set claimed {}
for {set bit 0} {$bit < $bits} {incr bit} {
    set names {}
    dict for {port size} $per_bit {
        for {set index 0} {$index < $size} {incr index} {
            lappend names "$port\[[expr {$size * $bit + $index}]\]"
        }
    }
    set low  [format %.2f [expr {($bit % 4) * $column + 1}]]
    set high [format %.2f [expr {($bit % 4 + 1) * $column - 1}]]
    set side [expr {$bit < 4 ? "bottom" : "top"}]
    set_io_pin_constraint -pin_names $names -region $side:$low-$high
    lappend claimed {*}$names
}

set shared {}
set byte {}
foreach term [$block getBTerms] {
    if {[$term getSigType] in {POWER GROUND}} continue
    set name [$term getName]
    if {$name in $claimed} continue
    if {[regsub {\[\d+\]$} $name {}] in $byte_side} {
        lappend byte $name
    } else {
        lappend shared $name
    }
}
set half [expr {[llength $shared] / 2}]
set_io_pin_constraint -pin_names [lrange $shared 0 [expr {$half - 1}]] -region bottom:*
set_io_pin_constraint -pin_names [lrange $shared $half end] -region top:*
set half [expr {[llength $byte] / 2}]
set_io_pin_constraint -pin_names [lrange $byte 0 [expr {$half - 1}]] -region left:*
set_io_pin_constraint -pin_names [lrange $byte $half end] -region right:*
