# SESSION
foreach name {SEQUENCER_CORNER SEQUENCER_LIB SEQUENCER_RCX SEQUENCER_ODB SEQUENCER_SDC SEQUENCER_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
}
set corner $::env(SEQUENCER_CORNER)
set out $::env(SEQUENCER_OUT)
file mkdir $out

read_liberty $::env(SEQUENCER_LIB)
read_db $::env(SEQUENCER_ODB)

# PARASITICS
# The flow's own SPEF comes from the platform's nominal rules. Sign-off times
# slow with maximum and fast with minimum RC, so the routed layout is
# extracted again with the kit's rules for this corner.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQUENCER_RCX)
set spef $out/$corner.spef
write_spef $spef
read_spef $spef

# CONSTRAINTS
# The SDC sets the port loads after the SPEF, and a load set after it is
# timed wrongly until the SPEF is read again.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
read_spef $spef

# The figures carry the sign-off derates whatever the SDC sets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# An unclocked register or an unconstrained endpoint would leave paths out of
# the worst slack, so any warning here stops the report.
sta::redirect_string_begin
check_setup -verbose
set problems [sta::redirect_string_end]
if {[string trim $problems] ne ""} {
    puts $problems
    error "check_setup is not clean at $corner"
}

# REPORTS
set fields {slew cap input_pins}
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields $fields -digits 3 > $out/$corner.setup.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields $fields -digits 3 > $out/$corner.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/$corner.electrical.rpt

# FIGURES
# OpenSTA gives INF when no path was timed.
set figures [open $out/$corner.figures w]
foreach {name side} {setup_slack max hold_slack min} {
    set slack [sta::worst_slack -$side]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "no $side path was timed at $corner"
    }
    puts $figures [format "%s_%s_ns = %.3f" $name $corner $slack]
}
close $figures
