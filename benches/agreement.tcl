#!/usr/bin/env tclsh
# Mean codes of the +-0.7 full-scale run, transistors against the real-number model on this corner's block figures

set bench_name agreement
source [file join [file dirname [info script]] model_figures.tcl]

# model on the block figures of this corner, with the conversion deck's stimulus
set figures [block_figures]
set cpu [dict get $figures cpu_time_s]
write_model_figures $figures
set cpu [expr {$cpu + [run_model nssar_model_levels "+vdd=$::env(SIGNOFF_VDD) +vref=$::env(SIGNOFF_VREF)" levels.log]}]
set levels [read_file [file join $run_dir levels.log]]
foreach level {high low} {
    if {![regexp -line "^mean_code_$level = (\[-+0-9.eE\]+)\$" $levels -> model($level)]} {
        fail "the model printed no mean_code_$level; see [file join $run_dir levels.log]"
    }
}

# transistors: the conversion deck with the co-simulated logic
set conversion [run_deck conversion conversion.sp {} {}]
set transistors(high) [figure $conversion mean_code_high 1 conversion]
set transistors(low) [figure $conversion mean_code_low 1 conversion]
set cpu [expr {$cpu + [figure $conversion cpu_time_s 1 conversion]}]

foreach level {high low} {
    puts [format "model_mean_code_$level = %.4f" $model($level)]
    puts [format "transistor_mean_code_$level = %.4f" $transistors($level)]
}
foreach level {high low} {
    puts [format "mean_code_diff_lsb = %.4f" [expr {abs($model($level) - $transistors($level))}]]
}
puts [format "cpu_time_s = %.1f" $cpu]
