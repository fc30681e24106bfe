# ------------------------------------------------------------------------------
# io.tcl   slice pins, controller side north, byte side south
# ------------------------------------------------------------------------------
# The byte places each slice upright below the controller or mirrored above
# it, so the north edge always faces the controller and the south edge the
# byte's own pins.
set byte_side {rx_ck_div rx_q tx_ck_div tx_d rx_data tx_data rx_phase tx_phase vref
               dac_eh dac_el dac_oh dac_ol sel_force sel cal dfe_en term_en sync}

set north {}
set south {}
foreach term [[ord::get_db_block] getBTerms] {
    if {[$term getSigType] in {POWER GROUND}} continue
    set name [$term getName]
    if {[regsub {\[\d+\]$} $name {}] in $byte_side} {
        lappend south $name
    } else {
        lappend north $name
    }
}

set_io_pin_constraint -pin_names $north -region top:*
set_io_pin_constraint -pin_names $south -region bottom:*
