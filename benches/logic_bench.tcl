#!/usr/bin/env tclsh
# Icarus run of the logic bench around the real-number model

proc fail {message} {
    puts stderr "logic_bench: $message"
    exit 1
}

proc read_file {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set run_dir $::env(SIGNOFF_DIR)
} else {
    set run_dir build/logic_bench
}
file mkdir $run_dir
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set kit_verilog [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell verilog]

# Sources
set models [lsort [glob -nocomplain rtl/nssar_model*.sv]]
if {"rtl/nssar_model.sv" ni $models} {
    fail "no rtl/nssar_model.sv"
}
set sources [list {*}$models rtl/nssar_sar.sv benches/logic_bench.sv]

# Kit cells that the sources name
# Icarus rejects the specify blocks of several kit cells, so only the modules named here are copied.
set used {}
foreach source $sources {
    foreach name [regexp -all -inline {\msg13g2_[a-z0-9_]+} [read_file $source]] {
        dict set used $name 1
    }
}
set cells ""
set found {}
set keep 0
foreach line [split [read_file [file join $kit_verilog sg13g2_stdcell.v]] \n] {
    if {[regexp {^module\s+(\w+)} $line -> name]} {
        set keep [dict exists $used $name]
        if {$keep} {
            lappend found $name
        }
    }
    if {$keep} {
        append cells $line \n
    }
    if {[regexp {^endmodule} $line]} {
        set keep 0
    }
}
if {[llength $found] == 0} {
    fail "no kit cells found for the sources"
}
set cell_file [file join $run_dir sg13g2_cells.v]
set channel [open $cell_file w]
puts -nonewline $channel $cells
close $channel

# Build and run
set image [file join $run_dir logic_bench.vvp]
file delete $image
if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -s logic_bench -o $image {*}$sources $cell_file \
        [file join $kit_verilog sg13g2_udp.v] 2>@1} output]} {
    puts $output
    fail "the bench does not build"
}
if {$output ne ""} {
    puts $output
}

if {[catch {exec vvp -n $image 2>@1} output]} {
    puts $output
    fail "vvp stopped with an error"
}
set channel [open [file join $run_dir logic_bench.log] w]
puts $channel $output
close $channel
puts $output

if {![regexp -line {^logic bench finished} $output]} {
    fail "the simulation did not run to its end"
}
foreach name {failures unknown_outputs} {
    if {![regexp -line "^$name = \\d+\$" $output]} {
        fail "no $name figure"
    }
}
