# Save and measure lines for the peak terminal-to-terminal voltage of every thin-oxide MOSFET in the analog blocks,
# generated from the netlist that the converter deck simulates.

set thin_oxide_models {sg13_lv_nmos sg13_lv_pmos}
set thin_oxide_terminals {drain gate source bulk}

# Subcircuits of a netlist as a dict of name -> {ports lines}, with the lines outside any subcircuit under "".
# Continuation lines are joined, comments dropped, and everything is lowercased, as ngspice does.
proc read_subcircuits {text {subcircuits {}}} {
    set lines {}
    foreach line [split [string tolower $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] > 0} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            }
            continue
        }
        lappend lines $line
    }
    if {![dict exists $subcircuits ""]} {
        dict set subcircuits "" [list {} {}]
    }
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            .subckt {
                set current [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0} {
                        lappend ports $word
                    }
                }
                dict set subcircuits $current [list $ports {}]
            }
            .ends {
                set current ""
            }
            default {
                lassign [dict get $subcircuits $current] ports body
                lappend body $words
                dict set subcircuits $current [list $ports $body]
            }
        }
    }
    return $subcircuits
}

# Splits an X line into its nodes and its subcircuit or model, which is the last word without "=".
proc instance_parts {words} {
    set last [expr {[llength $words] - 1}]
    while {$last > 0 && [string first = [lindex $words $last]] >= 0} {
        incr last -1
    }
    return [list [lrange $words 1 [expr {$last - 1}]] [lindex $words $last]]
}

# Walks the hierarchy below one subcircuit and appends the thin-oxide devices inside the named blocks to the
# variable devices as {name block {drain gate source bulk}}, each net named as ngspice names its vector.
proc collect_devices {subcircuits name prefix nets block blocks devicesVar} {
    upvar $devicesVar devices
    global thin_oxide_models
    foreach words [lindex [dict get $subcircuits $name] 1] {
        if {[string index [lindex $words 0] 0] ne "x"} {
            continue
        }
        lassign [instance_parts $words] nodes model
        set resolved {}
        foreach node $nodes {
            if {[dict exists $nets $node]} {
                lappend resolved [dict get $nets $node]
            } elseif {$node in {0 gnd}} {
                lappend resolved 0
            } else {
                lappend resolved $prefix$node
            }
        }
        set instance $prefix[lindex $words 0]
        if {$model in $thin_oxide_models} {
            if {$block ne ""} {
                if {[llength $resolved] != 4} {
                    error "$instance has [llength $resolved] terminals, not 4"
                }
                lappend devices [list $instance $block $resolved]
            }
        } elseif {[dict exists $subcircuits $model]} {
            set ports [lindex [dict get $subcircuits $model] 0]
            if {[llength $ports] != [llength $resolved]} {
                error "$instance connects [llength $resolved] nodes to the [llength $ports] ports of $model"
            }
            set inner [dict create]
            foreach port $ports node $resolved {
                dict set inner $port $node
            }
            set inner_block $block
            if {$model in $blocks} {
                set inner_block $model
            }
            collect_devices $subcircuits $model $instance. $inner $inner_block $blocks devices
        }
    }
}

# Returns the thin-oxide devices of the blocks below the top-level lines of the given netlists. Every block must
# hold at least one.
proc thin_oxide_devices {texts blocks} {
    set subcircuits {}
    foreach text $texts {
        set subcircuits [read_subcircuits $text $subcircuits]
    }
    set devices {}
    collect_devices $subcircuits "" "" {} "" $blocks devices
    foreach block $blocks {
        if {[llength [lsearch -all -index 1 $devices $block]] == 0} {
            error "no thin-oxide device of $block below the top level"
        }
    }
    return $devices
}

# Distinct pairs of nets across the terminals of the devices, as a list of {net net label gate_bulk}. The label
# names the first device and terminals that show the pair, and gate_bulk is 1 when every device that shows it
# has it from gate to bulk.
proc thin_oxide_pairs {devices} {
    global thin_oxide_terminals
    set labels [dict create]
    set gate_bulk [dict create]
    foreach device $devices {
        lassign $device instance block nets
        for {set i 0} {$i < 4} {incr i} {
            for {set j [expr {$i + 1}]} {$j < 4} {incr j} {
                set first [lindex $nets $i]
                set second [lindex $nets $j]
                if {$first eq $second} {
                    continue
                }
                set key [lsort [list $first $second]]
                set terminals "[lindex $thin_oxide_terminals $i]-[lindex $thin_oxide_terminals $j]"
                if {![dict exists $labels $key]} {
                    dict set labels $key "$instance:$terminals"
                    dict set gate_bulk $key 1
                }
                if {$terminals ne "gate-bulk"} {
                    dict set gate_bulk $key 0
                }
            }
        }
    }
    set result {}
    dict for {key label} $labels {
        lappend result [list {*}$key $label [dict get $gate_bulk $key]]
    }
    return $result
}

proc vector_of {net} {
    if {$net eq "0"} {
        return 0
    }
    return "v(\"$net\")"
}

# save lines for every net of the pairs, ground left out
proc thin_oxide_save_lines {pairs} {
    set nets {}
    foreach pair $pairs {
        foreach net [lrange $pair 0 1] {
            if {$net ne "0"} {
                lappend nets $net
            }
        }
    }
    set lines {}
    set nets [lsort -unique $nets]
    for {set i 0} {$i < [llength $nets]} {incr i 8} {
        lappend lines "save [join [lrange $nets $i [expr {$i + 7}]]]"
    }
    return $lines
}

# Control lines that print thin_oxide_peak_v over the whole run and echo the device and terminals that set it.
# A boosted NMOS switch has VDD from gate to channel but VIN + VDD from gate to bulk, so the peak without the
# gate-to-bulk pairs is echoed as well.
proc thin_oxide_measure_lines {pairs} {
    set lines [list "let thin_oxide_peak_v = -1" "set thin_oxide_where = none" \
        "let thin_channel_peak = -1" "set thin_channel_where = none"]
    foreach pair $pairs {
        lassign $pair first second label gate_bulk
        if {$first eq "0"} {
            set expression "abs([vector_of $second])"
        } elseif {$second eq "0"} {
            set expression "abs([vector_of $first])"
        } else {
            set expression "abs([vector_of $first] - [vector_of $second])"
        }
        lappend lines "let thin_pair_peak = vecmax($expression)" \
            "if thin_pair_peak > thin_oxide_peak_v" \
            "  let thin_oxide_peak_v = thin_pair_peak" \
            "  set thin_oxide_where = $label" \
            "end"
        if {!$gate_bulk} {
            lappend lines "if thin_pair_peak > thin_channel_peak" \
                "  let thin_channel_peak = thin_pair_peak" \
                "  set thin_channel_where = $label" \
                "end"
        }
    }
    lappend lines "print thin_oxide_peak_v" \
        "echo thin_oxide_peak_device: \$thin_oxide_where over [llength $pairs] net pairs" \
        "echo thin_oxide_peak_without_gate_bulk: \$&thin_channel_peak V at \$thin_channel_where"
    return $lines
}
