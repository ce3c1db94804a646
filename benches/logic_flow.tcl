#!/usr/bin/env tclsh
# Routed SAR logic: route violations and the worst setup and hold slack of the slow and fast corners
#
# The bench reads the database that `make logic-flow` routed and times it itself, one corner to an OpenROAD session,
# so that a generated clock's latency never mixes the two corners.

proc fail {message} {
    puts stderr "logic_flow: $message"
    exit 1
}

set root [pwd]
set work [expr {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne "" ? $::env(SIGNOFF_DIR) : $root}]
foreach name {PDK_ROOT FLOW_HOME} {
    if {![info exists ::env($name)]} {fail "$name is not set"}
}

set odb $root/build/logic/flow/results/ihp-sg13g2/nssar_sar/base/5_route.odb
set sdc $root/logic/nssar_sar.sdc
set rules $::env(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules
set liberty_dir $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
foreach path [list $odb $sdc $rules] {
    if {![file exists $path]} {fail "no $path (run make logic-flow first)"}
}

# Corners
# The extraction rules are nominal. Wiring is taken 10% heavier at the slow corner and 10% lighter at the fast one.
set corners [dict create \
    slow [list $liberty_dir/sg13g2_stdcell_slow_1p08V_125C.lib 1.1] \
    fast [list $liberty_dir/sg13g2_stdcell_fast_1p32V_m40C.lib 0.9]]

set figures {route_markers route_unrouted route_antennas electrical setup_slack hold_slack}
set cpu 0.0
dict for {corner setting} $corners {
    lassign $setting liberty factor
    if {![file exists $liberty]} {fail "no $liberty"}
    set corner_dir $work/$corner
    file mkdir $corner_dir
    set log $corner_dir/sta.log

    set ::env(NSSAR_ODB) $odb
    set ::env(NSSAR_SDC) $sdc
    set ::env(NSSAR_LIBERTY) $liberty
    set ::env(NSSAR_RC_FACTOR) $factor
    set ::env(NSSAR_RCX_RULES) $rules
    set status [catch {
        exec sh -c {cd "$1" && exec /usr/bin/time -f "cpu %U %S" openroad -no_init -exit "$2"} sh \
            $corner_dir $root/benches/logic_flow_sta.tcl >& $log
    }]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status} {fail "openroad stopped at the $corner corner, see $log"}

    # Anything that the timer or the parasitics reader warns about voids the figures.
    foreach pattern {{^Warning: .*$} {^\[WARNING STA-[0-9]+\].*$} {^\[ERROR.*$}} {
        set lines [regexp -all -inline -line $pattern $text]
        if {[llength $lines] > 0} {
            fail "$corner corner: [lindex $lines 0] (and [expr {[llength $lines] - 1}] more), see $log"
        }
    }
    foreach name $figures {
        set values [regexp -all -inline -line "^$name = (\\S+)\$" $text]
        if {[llength $values] != 2 || ![string is double -strict [lindex $values 1]]} {
            fail "$corner corner: no number for $name in $log"
        }
        dict set result $corner $name [lindex $values 1]
    }
    if {![regexp -line {^cpu ([0-9.]+) ([0-9.]+)$} $text -> user system]} {
        fail "$corner corner: no CPU time in $log"
    }
    set cpu [expr {$cpu + $user + $system}]
    puts [format "%s: setup slack %.3f ns, hold slack %.3f ns" $corner \
        [dict get $result $corner setup_slack] [dict get $result $corner hold_slack]]
}

# Worst of the two corners
set violations 0
set electrical 0
set setup {}
set hold {}
dict for {corner values} $result {
    set count [expr {[dict get $values route_markers] + [dict get $values route_unrouted] \
        + [dict get $values route_antennas]}]
    set violations [expr {max($violations, $count)}]
    set electrical [expr {max($electrical, [dict get $values electrical])}]
    lappend setup [dict get $values setup_slack]
    lappend hold [dict get $values hold_slack]
}
puts "route_violations = $violations"
puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]
puts "electrical_violations = $electrical"
puts [format "cpu_time_s = %.1f" $cpu]
