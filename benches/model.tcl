#!/usr/bin/env tclsh
# Block figures of one corner and mismatch sample, for the real-number model

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set root [pwd]
set run_dir $::env(SIGNOFF_DIR)
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set ::env(ROOT) $root

proc read_file {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ngspice start-up file
# The kit's OSDI models sit beside the model libraries that the header names.
if {![regexp -line {^\.lib\s+(\S+)/models/cornerMOSlv\.lib} [read_file $header] -> kit_ngspice]} {
    fail "no MOS corner library in $header"
}
set osdi_files [lsort [glob -nocomplain -directory $kit_ngspice/osdi *.osdi]]
if {[llength $osdi_files] == 0} {
    fail "no OSDI models in $kit_ngspice/osdi"
}
set init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
foreach file $osdi_files {
    append init "osdi $file\n"
}
write_file [file join $run_dir .spiceinit] $init

# Runs a bench deck on this corner's models and cells and returns its figures as a dict of lists.
# Each entry of settings replaces a .param line that the deck must have; extra adds .param lines.
# may_fail names the measures that the deck expects to fail at times.
proc run_deck {name deck settings extra {may_fail {^$}}} {
    global run_dir header netlist root
    set lines [split [read_file [file join $root benches $deck]] \n]
    set title [lindex $lines 0]
    if {![string match {\**} $title]} {
        fail "$deck has no title line"
    }
    set body [join [lrange $lines 1 end] \n]
    dict for {param value} $settings {
        if {[regsub -line "^\\.param $param=\\S*$" $body ".param $param=$value" body] != 1} {
            fail "$deck has no single .param $param line"
        }
    }
    set text "$title (model run $name)\n.include $header\n.include $netlist\n"
    dict for {param value} $extra {
        append text ".param $param=$value\n"
    }
    append text $body
    write_file [file join $run_dir $name.sp] $text

    set log [file join $run_dir $name.log]
    set status [catch {exec sh -c "cd '$run_dir' && ngspice -b '$name.sp' > '$name.log' 2>&1"} message]
    if {$status != 0} {
        fail "ngspice failed on $name ($message); see $log"
    }
    set figures [dict create]
    foreach line [split [read_file $log] \n] {
        if {[regexp {^(Error|Simulation interrupted)} $line]
            && ![regexp "^Error: measure +($may_fail) " $line]} {
            fail "$name: $line; see $log"
        }
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value]
            && [string is double -strict $value]} {
            dict lappend figures $key $value
        }
    }
    return $figures
}

# Returns the values of one figure, which must have been printed count times.
proc figure {figures name count run} {
    if {![dict exists $figures $name]} {
        fail "$run printed no $name"
    }
    set values [dict get $figures $name]
    if {[llength $values] != $count} {
        fail "$run printed $name [llength $values] times, not $count"
    }
    return $values
}

set cpu 0.0

# relative gain and offset from the balance points at +-5 mV, one pair to keep a sample within 30 s
set gain [run_deck gain comparator_gain.sp {common_mode_pairs 0 small_vint 0 resolution 0.05} {vint 0.005} latch_mid]
set relative_gain [figure $gain relative_gain 1 gain]
set offset_mv [figure $gain offset_mv 1 gain]
set cpu [expr {$cpu + [figure $gain cpu_time_s 1 gain]}]

# decision time 1 mV either side of the offset
set offset_v [format %.6e [expr {$offset_mv/1000.0}]]
set decision [run_deck decision comparator_decision.sp [dict create dac_offset $offset_v] {}]
set decision_time_ns [figure $decision decision_time_ns 2 decision]
set cpu [expr {$cpu + [figure $decision cpu_time_s 1 decision]}]

# bit weights
set weights [run_deck weights dac_weights.sp {} {}]
set cpu [expr {$cpu + [figure $weights cpu_time_s 1 weights]}]

foreach value $relative_gain {
    puts [format "relative_gain = %.5f" $value]
}
puts [format "offset_mv = %.4f" $offset_mv]
foreach value $decision_time_ns {
    puts [format "decision_time_ns = %.4f" $value]
}
foreach bit {8 7 6 5 4 3 2 1 0} {
    puts [format "weight_b$bit = %.5f" [figure $weights weight_b$bit 1 weights]]
}
puts [format "alpha = %.5f" [figure $weights alpha 1 weights]]
puts [format "cpu_time_s = %.1f" $cpu]
