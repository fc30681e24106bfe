# ------------------------------------------------------------------------------
# cells.sdc   clocks for counting a module's cells (ps)
# ------------------------------------------------------------------------------
create_clock -name clk -period 1142.857 [get_ports clk]
foreach name {rx_ck_div tx_ck_div} {
    if {[llength [get_ports -quiet $name]] == 1} {
        create_clock -name $name -period 571.43 [get_ports $name]
    }
}
