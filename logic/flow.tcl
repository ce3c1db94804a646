#!/usr/bin/env tclsh
# nssar_sar through the stock OpenROAD flow on ihp-sg13g2, floorplan to detailed route
#
# usage: flow.tcl MAPPED.v WORK_DIR

if {[llength $argv] != 2} {
    puts stderr "usage: flow.tcl MAPPED.v WORK_DIR"
    exit 2
}
lassign $argv netlist work

set logic [file dirname [file normalize [info script]]]
set netlist [file normalize $netlist]
set work [file normalize $work]
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)]} {
        puts stderr "flow.tcl: $name is not set"
        exit 1
    }
}
if {![file exists $netlist]} {
    puts stderr "flow.tcl: no netlist $netlist"
    exit 1
}

# A fresh run each time, because ORFS would keep results older than the netlist.
file delete -force $work
file mkdir $work
set ::env(NSSAR_LOGIC) $logic
set ::env(NSSAR_NETLIST) $netlist

# Run
# Two threads at most, because the machine is shared with the simulations.
set start [clock seconds]
set status [catch {
    exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=$logic/config.mk WORK_HOME=$work NUM_CORES=2 route \
        >& $work/flow.log
} message]

set results $work/results/ihp-sg13g2/nssar_sar/base
if {$status || ![file exists $results/5_route.odb]} {
    puts stderr "flow.tcl: the flow stopped; the end of $work/flow.log:"
    puts stderr [exec tail -n 30 $work/flow.log]
    exit 1
}
puts "nssar_sar routed in [expr {[clock seconds] - $start}] s: $results/5_route.odb"
