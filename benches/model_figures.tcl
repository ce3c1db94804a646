# Block runs that give the real-number model its figures, and the model's own Icarus runs, for the model and conversion
# benches. The caller sets bench_name before it sources this file.

proc fail {message} {
    global bench_name
    puts stderr "$bench_name: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_VREF SIGNOFF_TLOGIC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set root [pwd]
set run_dir $::env(SIGNOFF_DIR)
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set ::env(ROOT) $root
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]

# The model's noise is drawn from the mismatch sample's own seed, and from seed 1 at a nominal corner.
set model_seed 1
if {[info exists ::env(SIGNOFF_SEED)] && [string is integer -strict $::env(SIGNOFF_SEED)]} {
    set model_seed $::env(SIGNOFF_SEED)
}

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
# may_fail names the measures that the deck expects to fail at times. With stop_ok, a transient that
# ngspice stops with "timestep too small" returns only timestep_stop and cpu_time_s.
proc run_deck {name deck settings extra {may_fail {^$}} {cells ""} {stop_ok 0}} {
    global run_dir header netlist root
    if {$cells eq ""} {
        set cells $netlist
    }
    set lines [split [read_file [file join $root benches $deck]] \n]
    set title [string trim [lindex $lines 0]]
    if {$title eq "" || [string match {.*} $title]} {
        fail "$deck has no title line"
    }
    set body [join [lrange $lines 1 end] \n]

    # ngspice lowercases a .model line, so a co-simulation image is copied in under a lowercase name
    # and named relative to the run folder. On a path with capitals the image failed to load and the
    # run hung.
    set images [regexp -all -inline {sim_args=\["\$ROOT/([^"]+)"\]} $body]
    foreach {match path} $images {
        set image [file join $root $path]
        if {![file exists $image]} {
            fail "$deck wants $image, which is not built"
        }
        set local "cosim_[string tolower [file tail $path]]"
        file copy -force $image [file join $run_dir $local]
        set body [string map [list $match "sim_args=\[\"./$local\"\]"] $body]
    }
    set body [string map [list {$ROOT} $root] $body]
    dict for {param value} $settings {
        if {[regsub -line "^\\.param $param=\\S*$" $body ".param $param=$value" body] != 1} {
            fail "$deck has no single .param $param line"
        }
    }
    set text "$title (model run $name)\n.include $header\n.include $cells\n"
    dict for {param value} $extra {
        append text ".param $param=$value\n"
    }
    append text $body
    write_file [file join $run_dir $name.sp] $text

    set log [file join $run_dir $name.log]
    set status [catch {exec sh -c "cd '$run_dir' && ngspice -b '$name.sp' > '$name.log' 2>&1"} message]
    if {$stop_ok && [regexp -line {^doAnalyses: TRAN: +Timestep too small.*$} [read_file $log] stop]} {
        if {![regexp -line {^cpu_time_s = ([0-9.]+)$} [read_file $log] -> cpu]} {
            fail "$name stopped and printed no cpu_time_s; see $log"
        }
        return [dict create timestep_stop $stop cpu_time_s $cpu]
    }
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

# Runs a shell command line in the run folder and returns the CPU time of its children, from the shell's times.
proc run_timed {command log} {
    global run_dir
    set status [catch {exec sh -c "cd '$run_dir' && { $command ; } > '$log' 2>&1; status=\$?; times; exit \$status"} output]
    set lines [split [string trim $output] \n]
    if {$status != 0} {
        fail "[lindex $command 0] failed; see [file join $run_dir $log]"
    }
    if {![regexp {^(\d+)m([0-9.]+)s\s+(\d+)m([0-9.]+)s$} [lindex $lines end] -> user_min user_s system_min system_s]} {
        fail "no CPU times after [lindex $command 0]: [lindex $lines end]"
    }
    return [expr {60*$user_min + $user_s + 60*$system_min + $system_s}]
}

# Block figures of this corner and sample as a dict, with the CPU time of the decks under cpu_time_s.
proc block_figures {} {
    global run_dir netlist
    set result [dict create]
    set cpu 0.0

    # relative gain at +-5 mV and offset from one pair, then G at 30 mV from one point against that offset
    # Each balance point is bracketed to 5% of its integrator input, which holds G within about 0.6%. The single
    # 30 mV point keeps a sample within its CPU time and takes G as odd in v_int.
    set gain [run_deck gain comparator_gain.sp {common_mode_pairs 0 small_vint 0 large_vint 0.03 resolution 0.05} \
        {vint 0.005} latch_mid]
    dict set result relative_gain [figure $gain relative_gain 1 gain]
    dict set result relative_gain_30mv [figure $gain relative_gain_large 1 gain]
    dict set result offset_mv [figure $gain offset_mv 1 gain]
    set cpu [expr {$cpu + [figure $gain cpu_time_s 1 gain]}]

    # decision time 1 mV either side of the offset and 10 mV below it, the integration time, and the clock path
    # from the CLK pin to CLKC at the core through the converter's input buffer, phase flop, gate and driver
    set offset_v [format %.6e [expr {[dict get $result offset_mv]/1000.0}]]
    set decision [run_deck decision comparator_decision.sp [dict create dac_offset $offset_v large_overdrive 10m] {}]
    lassign [figure $decision decision_time_ns 2 decision] rise_ns fall_ns
    set large_ns [figure $decision decision_time_large_ns 1 decision]
    dict set result decision_time_ns [list $rise_ns $fall_ns]
    dict set result decision_tau_ns [expr {max(0.0, ($rise_ns - $large_ns)/log(10.0))}]
    dict set result integration_time_ns [figure $decision integration_time_ns 1 decision]
    dict set result clock_path_ns [figure $decision clock_path_ns 1 decision]
    set cpu [expr {$cpu + [figure $decision cpu_time_s 1 decision]}]

    # Input-referred noise, estimated from .noise (ngspice has no periodic noise analysis and its devices are
    # silent in transient). The density over the integration time T gives sigma^2 = S/(2T). The deck needs the
    # core's integration nodes as ports, so it runs on a copy of the netlist that adds them.
    set cells [read_file $netlist]
    if {[regsub -line {^(\.subckt nssar_core .*\mVSS)\s*$} $cells {\1 xcomparator_p xcomparator_q} cells] != 1
        || ![regexp {\mxcomparator_p\M} $cells] || ![regexp {\mxcomparator_q\M} $cells]} {
        fail "no extracted nssar_core with the nets xcomparator_p and xcomparator_q in $netlist"
    }
    set noise_cells [file join $run_dir cells_noise.spice]
    write_file $noise_cells $cells
    set noise [run_deck noise comparator_noise.sp [dict create dac_offset $offset_v] {} {^$} $noise_cells]
    set density_nv [figure $noise noise_density_nv 1 noise]
    dict set result noise_density_nv $density_nv
    dict set result noise_mv [expr {1e-6*$density_nv/sqrt(2e-9*[dict get $result integration_time_ns])}]
    set cpu [expr {$cpu + [figure $noise cpu_time_s 1 noise]}]

    # bit weights and attenuation
    set weights [run_deck weights dac_weights.sp {} {}]
    foreach bit {8 7 6 5 4 3 2 1 0} {
        dict set result weight_b$bit [figure $weights weight_b$bit 1 weights]
    }
    set alpha [figure $weights alpha 1 weights]
    dict set result alpha $alpha
    set cpu [expr {$cpu + [figure $weights cpu_time_s 1 weights]}]

    # Sharing
    # The weights deck reads the top plate's whole capacitance from a known charge after its swaps, and the share
    # deck puts that on both plates of the extracted core. Its ratio and C_INT are then those of the converter at
    # this corner, since the array and C_INT take the corner's MIM value together.
    set top_capacitance [figure $weights top_capacitance_f 1 weights]
    set share [run_deck share share.sp [dict create top_capacitance [format %.6e $top_capacitance]] {}]
    dict set result array_capacitance_f $top_capacitance
    dict set result integrator_capacitance_f [figure $share integrator_capacitance_f 1 share]
    dict set result share_ratio [figure $share share_ratio 1 share]
    set cpu [expr {$cpu + [figure $share cpu_time_s 1 share]}]

    dict set result cpu_time_s $cpu
    return $result
}

# Writes the model's parameters for the Icarus benches
proc write_model_figures {figures} {
    global run_dir model_seed
    lassign [dict get $figures decision_time_ns] rise_ns fall_ns
    set values [dict create \
        ALPHA [dict get $figures alpha] \
        SHARE_RATIO [dict get $figures share_ratio] \
        ARRAY_CAPACITANCE_F [dict get $figures array_capacitance_f] \
        INTEGRATOR_CAPACITANCE_F [dict get $figures integrator_capacitance_f] \
        TEMPERATURE_C $::env(SIGNOFF_TEMP) \
        GAIN_5MV [dict get $figures relative_gain] \
        GAIN_30MV [dict get $figures relative_gain_30mv] \
        OFFSET_V [expr {1e-3*[dict get $figures offset_mv]}] \
        NOISE_V [expr {1e-3*[dict get $figures noise_mv]}] \
        DECISION_RISE_NS $rise_ns \
        DECISION_FALL_NS $fall_ns \
        DECISION_TAU_NS [dict get $figures decision_tau_ns] \
        CLOCK_PATH_NS [dict get $figures clock_path_ns]]
    foreach bit {8 7 6 5 4 3 2 1 0} {
        dict set values WEIGHT_B$bit [dict get $figures weight_b$bit]
    }
    set text ""
    dict for {name value} $values {
        append text [format "defparam model.%s = %.8g;\n" $name $value]
    }
    append text "defparam model.SEED = $model_seed;\n"
    write_file [file join $run_dir nssar_model_figures.svh] $text
}

# Compiles and runs one of the model's Icarus benches and returns the CPU time of both steps.
proc run_model {top arguments log} {
    global run_dir root pdk_root
    set cells [file join $root build logic sg13g2_rtl_cells.v]
    if {![file exists $cells]} {
        fail "no $cells; make logic builds it"
    }
    set sources [list [file join $root benches nssar_model_tb.sv] [file join $root rtl nssar_model.sv] \
        [file join $root rtl nssar_sar.sv] $cells \
        [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell verilog sg13g2_udp.v]]
    set command "iverilog -g2012 -Wno-timescale -DNSSAR_MODEL_FIGURES -I. -s $top -o $top.vvp [join $sources] && vvp -n $top.vvp $arguments"
    return [run_timed $command $log]
}
