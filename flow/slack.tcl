# HOLSA phase generator slack at one corner

# Load the routed netlist and its parasitics
read_liberty $::env(HOLSA_LIBERTY)
read_verilog $::env(HOLSA_NETLIST)
link_design $::env(HOLSA_DESIGN)
read_spef $::env(HOLSA_SPEF)

# Apply the constraints with the built tree
read_sdc $::env(HOLSA_SDC)
set_propagated_clock [all_clocks]

# Report the worst setup and hold paths
report_checks -path_delay max -format full_clock_expanded -digits 4 \
    > $::env(HOLSA_REPORT)_setup.rpt
report_checks -path_delay min -format full_clock_expanded -digits 4 \
    > $::env(HOLSA_REPORT)_hold.rpt

# Report the worst slew and capacitance slack against the Liberty limits
# The slack is taken rather than sta's violation count, because the count
# missed a capacitance violation of 0.3 fF on sclk at ss_n40C_1v60.
set limits [open $::env(HOLSA_REPORT)_limits.rpt w]
puts $limits "max slew slack [format %.4f [sta::max_slew_check_slack]]"
puts $limits "max capacitance slack [format %.5f [sta::max_capacitance_check_slack]]"
close $limits
report_check_types -max_slew -max_capacitance -digits 4 >> $::env(HOLSA_REPORT)_limits.rpt

# Report the paths from one clock to another on their own
# The I/Q generator's Q ring takes the I ring's flops on the fall of clk_q.
set clocks [all_clocks]
if {[llength $clocks] > 1} {
    set crossing $::env(HOLSA_REPORT)_crossing.rpt
    close [open $crossing w]
    foreach launch $clocks {
        foreach capture $clocks {
            if {$launch ne $capture} {
                report_checks -path_delay min_max -from $launch -to $capture -format end -digits 4 >> $crossing
            }
        }
    }
}
