#!/usr/bin/env tclsh
# Midscale bench: the transistor deck at +0.25 and -0.25 LSB around mid-scale

set bench_name midscale
set bench_dir [file dirname [info script]]
source [file join $bench_dir model_figures.tcl]
source [file join $bench_dir converter_deck.tcl]

lassign [run_converter_deck midscale midscale.sp] figures run cpu
set log [print_codes $run]
set shares [regexp -all -inline -line {^int_after_share [0-9]+ [-+0-9.eE]+$} $log]
if {[llength $shares] != 30} {
    fail "the deck printed [llength $shares] integrator readings, not 30; see [file join $run_dir $run.log]"
}
puts [join $shares \n]
foreach name {mean_code_high mean_code_low step_lsb} {
    puts "$name = [figure $figures $name 1 $run]"
}
puts [format "cpu_time_s = %.1f" $cpu]
