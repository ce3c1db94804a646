#!/usr/bin/env tclsh
# Block figures of one corner and mismatch sample, and the real-number model's in-band SNDR on them

set bench_name model
source [file join [file dirname [info script]] model_figures.tcl]

set figures [block_figures]
set cpu [dict get $figures cpu_time_s]

# 4096 points of a -1 dBFS sine at bin 61 (238.28 kHz at 16 MS/s), after 32 conversions to settle
write_model_figures $figures
set cpu [expr {$cpu + [run_model nssar_model_sine "+codes=codes.txt +settle=32 +vdd=$::env(SIGNOFF_VDD) +vref=$::env(SIGNOFF_VREF)" sine.log]}]

# numpy takes one thread, as every run here does
set ::env(OMP_NUM_THREADS) 1
set ::env(OPENBLAS_NUM_THREADS) 1
set cpu [expr {$cpu + [run_timed "python3 '$root/model/spectrum.py' codes.txt --bin 61 --fs 16e6 --band 1e6" spectrum.log]}]
if {![regexp -line {^sndr_db = ([-+0-9.eE]+)$} [read_file [file join $run_dir spectrum.log]] -> sndr_db]} {
    fail "the spectrum printed no sndr_db; see [file join $run_dir spectrum.log]"
}

foreach name {relative_gain relative_gain_30mv} {
    puts [format "$name = %.5f" [dict get $figures $name]]
}
puts [format "offset_mv = %.4f" [dict get $figures offset_mv]]
foreach value [dict get $figures decision_time_ns] {
    puts [format "decision_time_ns = %.4f" $value]
}
puts [format "decision_tau_ns = %.5f" [dict get $figures decision_tau_ns]]
puts [format "integration_time_ns = %.4f" [dict get $figures integration_time_ns]]
puts [format "clock_path_ns = %.4f" [dict get $figures clock_path_ns]]
puts [format "noise_density_nv = %.3f" [dict get $figures noise_density_nv]]
puts [format "noise_mv = %.4f" [dict get $figures noise_mv]]
foreach bit {8 7 6 5 4 3 2 1 0} {
    puts [format "weight_b$bit = %.5f" [dict get $figures weight_b$bit]]
}
puts [format "alpha = %.5f" [dict get $figures alpha]]
puts [format "share_ratio = %.5f" [dict get $figures share_ratio]]
puts [format "sndr_db = %.3f" $sndr_db]
puts "sndr_pass = [expr {$sndr_db >= 58.0 ? 1 : 0}]"
puts [format "cpu_time_s = %.1f" $cpu]
