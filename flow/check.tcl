# ----------------------------------------------------------------------------
# check.tcl  --  constraint check on one corner of the netlist
# ----------------------------------------------------------------------------

if {[llength $::env(FLOW_LIBS)] == 0} {
    error "no Liberty files for this corner"
}
read_db $::env(FLOW_ODB)
foreach library $::env(FLOW_LIBS) {
    read_liberty $library
}
set ::clock_tree_built $::env(FLOW_PROPAGATED)
read_sdc $::env(FLOW_SDC)

# Unconstrained inputs, outputs and endpoints
sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]
if {$problems ne ""} {
    puts $problems
    puts "check_setup: not clean"
    exit 1
}
puts "check_setup: clean"

if {$::env(FLOW_SPEF) eq ""} {
    exit 0
}

# ============================================================================
# Slack at this corner
# ============================================================================

read_spef $::env(FLOW_SPEF)
report_units
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
report_checks -path_delay max -group_path_count 1 -format end
report_checks -path_delay min -group_path_count 1 -format end
report_checks -path_delay max -digits 2
report_checks -path_delay min -digits 2

# The derates as the timer holds them
set constraints [file join [file dirname $::env(FLOW_SPEF)] read_back.sdc]
write_sdc -no_timestamp $constraints
set file [open $constraints]
foreach line [split [read $file] "\n"] {
    if {[string match "set_timing_derate *" $line]} {
        puts "read back: $line"
    }
}
close $file
