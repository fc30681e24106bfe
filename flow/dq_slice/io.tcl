# ------------------------------------------------------------------------------
# io.tcl   slice pins, controller side north, byte side south
# ------------------------------------------------------------------------------
# The byte places each slice upright below the controller or mirrored above
# it, so the north edge always faces the controller and the south edge the
# byte's own pins.
set byte_side {rx_ck_div rx_q tx_ck_div tx_d rx_data tx_data rx_mix tx_mix vref
               dac_eh dac_el dac_oh dac_ol sel_force sel cal dfe_en term_en sync}

set north {}
set south {}
set transmit {}
set receive {}
foreach term [[ord::get_db_block] getBTerms] {
    if {[$term getSigType] in {POWER GROUND}} continue
    set name [$term getName]
    set port [regsub {\[\d+\]$} $name {}]
    if {$port in {tx_ck_div tx_d}} {
        lappend transmit $name
    } elseif {$port in {rx_ck_div rx_q}} {
        lappend receive $name
    } elseif {$port in $byte_side} {
        lappend south $name
    } else {
        lappend north $name
    }
}

# Each bit clock sits among the words it clocks at the west end of the south
# edge, so that its registers and its tree stay short.
set die    [[ord::get_db_block] getDieArea]
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
set width  [expr {double([$die dx]) / $micron}]
set_io_pin_constraint -pin_names $transmit -region bottom:2-8
set_io_pin_constraint -pin_names $receive -region bottom:10-16
set_io_pin_constraint -pin_names $north -region top:*
set_io_pin_constraint -pin_names $south -region bottom:18-[format %.2f [expr {$width - 2}]]
