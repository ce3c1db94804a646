# Converter decks with one rerun after a timestep stop, for the conversion, midscale and overload benches.
# The caller sources model_figures.tcl first.

# A deck that ngspice still stops with "timestep too small" at the 0.1 ns step runs once more with the step
# held to 0.08 ns, and the bench says so (design notes). Returns the figures, the name of the run whose log
# holds the codes, and the CPU time of both runs.
proc run_converter_deck {name deck} {
    global run_dir root
    set figures [run_deck $name $deck {} {} {^$} "" 1]
    if {![dict exists $figures timestep_stop]} {
        return [list $figures $name [figure $figures cpu_time_s 1 $name]]
    }
    set first_cpu [dict get $figures cpu_time_s]
    if {![regexp {time = ([-+0-9.eE]+)} [dict get $figures timestep_stop] -> stop_time]} {
        fail "$name stopped without a time: [dict get $figures timestep_stop]"
    }
    puts [format "rerun: %s stopped with timestep too small at %.1f ns and runs again with the step held to 0.08 ns" \
        $name [expr {1e9*$stop_time}]]

    set text [read_file [file join $root benches $deck]]
    if {[regsub -all -line {^tran 0\.1n (\S+) 0 0\.1n uic$} $text {tran 0.08n \1 0 0.08n uic} text] != 1} {
        fail "$deck has no single tran line with a 0.1 ns step"
    }
    set retry_deck [file join $run_dir ${name}_rerun_deck.sp]
    write_file $retry_deck $text
    set figures [run_deck ${name}_rerun $retry_deck {} {}]
    return [list $figures ${name}_rerun [expr {$first_cpu + [figure $figures cpu_time_s 1 ${name}_rerun]}]]
}

# Prints the 28 code lines of a converter run's log and returns the log.
proc print_codes {run} {
    global run_dir
    set log [read_file [file join $run_dir $run.log]]
    set codes [regexp -all -inline -line {^code [0-9]+ [-+0-9.eE]+$} $log]
    if {[llength $codes] != 28} {
        fail "the deck printed [llength $codes] codes, not 28; see [file join $run_dir $run.log]"
    }
    puts [join $codes \n]
    return $log
}
