#!/usr/bin/env tclsh
# Conversion bench: the transistor deck of the +-0.7 full-scale run, and the real-number model on this corner's own
# block figures with the same stimulus

set bench_name conversion
set bench_dir [file dirname [info script]]
source [file join $bench_dir model_figures.tcl]
source [file join $bench_dir thin_oxide.tcl]
source [file join $bench_dir converter_deck.tcl]

set analog_blocks {nssar_bootstrap nssar_dac nssar_core}
set deck [read_file [file join $root benches conversion.sp]]

# Thin-oxide save and measure lines from the simulated netlist
# The hierarchy comes from the deck's own includes, the testbench and the macro top, and the blocks from this
# run's cells.
set netlists {}
foreach {line path} [regexp -all -inline -line {^\.include\s+\$ROOT/(\S+)\s*$} $deck] {
    lappend netlists [read_file [file join $root $path]]
}
lappend netlists [read_file $netlist]
if {[catch {thin_oxide_devices $netlists $analog_blocks} devices]} {
    fail "thin-oxide devices: $devices"
}
set pairs [thin_oxide_pairs $devices]
foreach {marker lines} [list "* thin-oxide save lines" [thin_oxide_save_lines $pairs] \
                            "* thin-oxide measure lines" [thin_oxide_measure_lines $pairs]] {
    set start [string first "\n$marker\n" $deck]
    if {$start < 0 || [string first "\n$marker\n" $deck [expr {$start + 1}]] >= 0} {
        fail "conversion.sp has no single line \"$marker\""
    }
    set deck [string replace $deck [expr {$start + 1}] [expr {$start + [string length $marker]}] [join $lines \n]]
}
write_file [file join $run_dir conversion_deck.sp] $deck

# Model on the block figures of this corner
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

# Transistors, with the co-simulated logic
lassign [run_converter_deck conversion [file join $run_dir conversion_deck.sp]] conversion run deck_cpu
set cpu [expr {$cpu + $deck_cpu}]

foreach value [figure $conversion level_error_lsb 2 conversion] {
    puts "level_error_lsb = $value"
}
foreach name {mean_code_high mean_code_low int_cm_v share_reset_gap_ns vint_step_mv top_peak_v finger_vgd_v
              discharge_vds_v boost_bottom_min_v thin_oxide_peak_v} {
    puts "$name = [figure $conversion $name 1 conversion]"
}
set log [print_codes $run]
foreach echo {thin_oxide_peak_device thin_oxide_peak_without_gate_bulk} {
    if {![regexp -line "^$echo: .*\$" $log where]} {
        fail "the deck printed no $echo line; see [file join $run_dir $run.log]"
    }
    puts $where
}

# Agreement
set transistors(high) [figure $conversion mean_code_high 1 conversion]
set transistors(low) [figure $conversion mean_code_low 1 conversion]
foreach level {high low} {
    puts [format "model_mean_code_$level = %.4f" $model($level)]
}
foreach level {high low} {
    puts [format "mean_code_diff_lsb = %.4f" [expr {abs($model($level) - $transistors($level))}]]
}
puts [format "cpu_time_s = %.1f" $cpu]
