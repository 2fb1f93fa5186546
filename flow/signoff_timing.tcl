# Routed sequencer timing at one corner

set corner $::env(SEQUENCER_CORNER)
set spef $::env(SEQUENCER_SPEF)

# Load the corner's Liberty and the routed design
read_liberty $::env(SEQUENCER_LIB)
read_db $::env(SEQUENCER_ODB)

# Extract with the corner's own rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQUENCER_RULES)
write_spef $spef
read_spef $spef

# Constrain as on the built tree
# The SPEF is read again after the SDC, because a load set after the first
# read is timed wrongly until the parasitics are read once more.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
read_spef $spef
set_propagated_clock [all_clocks]
sta::set_analysis_type_cmd on_chip_variation
sta::set_recovery_removal_checks_enabled 1
sta::set_gated_clk_checks_enabled 1

# Refuse an incomplete constraint set
set setup_log $::env(SEQUENCER_CHECK_LOG)
check_setup -verbose > $setup_log
if {[file size $setup_log] != 0} {
    puts "timing: check_setup at $corner is not clean (see $setup_log)"
    exit 1
}

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print the worst slack of each check
foreach {name side} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
    if {abs($slack) > 1e6} {
        puts "timing: no $name path at $corner"
        exit 1
    }
    puts [format "timing %s %s %.4f" $corner $name $slack]
}
puts [format "timing %s electrical %d %d %d" $corner \
    [sta::max_slew_violation_count] [sta::max_capacitance_violation_count] [sta::max_fanout_violation_count]]
