read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design band_control
read_spef $::env(STA_SPEF)

set ::clock_tree_built 1
read_sdc $::env(STA_SDC)

# The SDC's set_load lands after the SPEF, and OpenSTA times it wrongly until the SPEF is read again.
read_spef $::env(STA_SPEF)

# PATHS
report_checks -path_delay max -fields {slew cap input_pins} -digits 4 > $::env(STA_PATHS)
report_checks -path_delay min -fields {slew cap input_pins} -digits 4 >> $::env(STA_PATHS)

# FIGURES
# worst_slack -max takes in the recovery checks of the reset, and -min the removal checks.
set figures [open $::env(STA_REPORT) w]
puts $figures "\[setup\]"
puts $figures "worst slack [format %.4f [worst_slack -max]]"
puts $figures "\[hold\]"
puts $figures "worst slack [format %.4f [worst_slack -min]]"
close $figures
