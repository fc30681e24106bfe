# ------------------------------------------------------------------------------
# macros.tcl   slices in two rows, the controller between them
# ------------------------------------------------------------------------------
# Bits 0 to 3 sit upright near the south edge of the core and bits 4 to 7
# mirrored near the north edge, so every slice turns its controller pins to
# the middle band and its byte pins to the nearest die edge. The rows left
# between a slice and the core edge hold the buffers that the resizer puts on
# the byte's pins.
set block  [ord::get_db_block]
set core   [$block getCoreArea]
set micron [[ord::get_db_tech] getDbUnitsPerMicron]

set slices {}
set control {}
foreach inst [$block getInsts] {
    if {![[$inst getMaster] isBlock]} continue
    if {[[$inst getMaster] getName] eq "dq_ctrl"} {
        lappend control [$inst getName]
    } else {
        lappend slices [$inst getName]
    }
}
# a hardened controller is one block, a flat one is only cells
set controllers [expr {$::env(DQ_CONTROLLER) eq "hardened" ? 1 : 0}]
if {[llength $control] != $controllers} {
    error "macros.tcl: expected $controllers controller blocks, found [llength $control]"
}
set slices [lsort -dictionary $slices]
if {[llength $slices] != 8} {
    error "macros.tcl: expected 8 slices, found [llength $slices]"
}

set master [[$block findInst [lindex $slices 0]] getMaster]
set width  [$master getWidth]
set height [$master getHeight]
set gap    [expr {([$core dx] - 4 * $width) / 5}]
# 20 rows of 0.27 um
set edge   [expr {round(5.4 * $micron)}]
set band   [expr {[$core dy] - 2 * ($height + $edge)}]
if {$gap < 0 || $band < $height / 4} {
    error "macros.tcl: four slices of [expr {double($width) / $micron}] um do not fit the core"
}

proc microns {value} {
    return [format %.3f [expr {double($value) / $::micron}]]
}

# ------------------------------------------------------------------------------
# Slices
# ------------------------------------------------------------------------------
set spans {}
foreach name $slices {
    # the database keeps the escaped name, lane\[0\].bit_logic
    regexp {lane\\?\[(\d+)\\?\]} $name -> bit
    set column [expr {$bit % 4}]
    set x [expr {[$core xMin] + $gap + $column * ($width + $gap)}]
    if {$bit < 4} {
        set y [expr {[$core yMin] + $edge}]
        set orientation R0
    } else {
        set y [expr {[$core yMax] - $edge - $height}]
        set orientation MX
    }
    place_macro -macro_name $name -orientation $orientation -location [list [microns $x] [microns $y]]
    dict set spans $bit [list [expr {$bit < 4 ? "bottom" : "top"}] \
        "[microns $x]-[microns [expr {$x + $width}]]"]
}

# ------------------------------------------------------------------------------
# Controller
# ------------------------------------------------------------------------------
# centred in the band, so that each quarter of its long edges lies under or
# over the slice of its bits
foreach name $control {
    set cmaster [[$block findInst $name] getMaster]
    set cx [expr {[$core xMin] + ([$core dx] - [$cmaster getWidth]) / 2}]
    set cy [expr {[$core yMin] + ([$core dy] - [$cmaster getHeight]) / 2}]
    if {[$cmaster getHeight] > $band} {
        error "macros.tcl: the controller does not fit the band of [microns $band] um"
    }
    place_macro -macro_name $name -orientation R0 -location [list [microns $cx] [microns $cy]]
}

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------
# Each bit's pins go on the die edge beside its slice, and the controller's
# on the west and east edges of the middle band.
set bit_ports {rx_ck_div 1 tx_ck_div 1 rx_q 8 tx_d 8 rx_data 16 tx_data 16 rx_mix 26
               tx_mix 26 vref 6 dac_eh 8 dac_el 8 dac_oh 8 dac_ol 8 sel_force 1 sel 1
               cal 1 dfe_en 1 term_en 1 sync 1}

set claimed {}
dict for {bit span} $spans {
    set names {}
    dict for {port size} $bit_ports {
        for {set index 0} {$index < $size} {incr index} {
            lappend names "$port\[[expr {$size * $bit + $index}]\]"
        }
    }
    lassign $span side interval
    set_io_pin_constraint -pin_names $names -region $side:$interval
    lappend claimed {*}$names
}

set controller {}
foreach term [$block getBTerms] {
    if {[$term getSigType] in {POWER GROUND}} continue
    if {[$term getName] ni $claimed} { lappend controller [$term getName] }
}
set low  [microns [expr {[$core yMin] + $edge + $height}]]
set high [microns [expr {[$core yMax] - $edge - $height}]]
set half [expr {[llength $controller] / 2}]
set_io_pin_constraint -pin_names [lrange $controller 0 [expr {$half - 1}]] -region left:$low-$high
set_io_pin_constraint -pin_names [lrange $controller $half end] -region right:$low-$high
