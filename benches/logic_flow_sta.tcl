# One corner of the routed SAR logic in OpenROAD: extraction, timing and the route check
# Run by logic_flow.tcl with NSSAR_ODB, NSSAR_SDC, NSSAR_LIBERTY, NSSAR_RC_FACTOR and NSSAR_RCX_RULES set.

read_liberty $::env(NSSAR_LIBERTY)
read_db $::env(NSSAR_ODB)
read_sdc $::env(NSSAR_SDC)

# Route check
set block [ord::get_db_block]
set markers 0
foreach category [$block getMarkerCategories] {
    incr markers [$category getMarkerCount]
}
set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} {
        incr unrouted
        puts "unrouted net [$net getName]"
    }
}
set antennas [check_antennas]
puts "route_markers = $markers"
puts "route_unrouted = $unrouted"
puts "route_antennas = $antennas"

# Extraction
# The clock tree builder names its buffers and nets after bus bits without escaping the brackets (clknet_0_bit_clock[1]),
# and such names do not survive the SPEF round trip. They are renamed here, after the constraints are bound.
foreach object [concat [$block getNets] [$block getInsts]] {
    set name [$object getName]
    if {[string first {[} $name] < 0 || [string first "\\" $name] >= 0} continue
    if {[string match *dbNet* $object] && [llength [$object getBTerms]] > 0} continue
    $object rename [string map {[ _ ] _} $name]
}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(NSSAR_RCX_RULES)
set factor $::env(NSSAR_RC_FACTOR)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
set spef [file join [pwd] routed.spef]
write_spef $spef
read_spef $spef

# Timing
# Every endpoint must be constrained, so that nothing escapes the slack figures.
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "electrical = [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
    + [sta::max_fanout_violation_count]}]"
puts "setup_slack = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack = [sta::format_time [sta::worst_slack_cmd min] 4]"
