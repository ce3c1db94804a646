#!/usr/bin/env tclsh
# Overload bench: the transistor deck at 1.0 V differential, then at zero

set bench_name overload
set bench_dir [file dirname [info script]]
source [file join $bench_dir model_figures.tcl]
source [file join $bench_dir converter_deck.tcl]

lassign [run_converter_deck overload overload.sp] figures run cpu
set log [print_codes $run]
# the deck's measure and its print both show the overload code
puts "overload_code = [lindex [figure $figures overload_code 2 $run] end]"
puts "overload_recovery_lsb = [figure $figures overload_recovery_lsb 1 $run]"
puts [format "cpu_time_s = %.1f" $cpu]
