#!/usr/bin/env tclsh
# Yosys-mapped Verilog to a SPICE subcircuit, with cell pins ordered by the kit's .subckt lines
#
# usage: verilog_to_spice.tcl ?-spef ROUTED.spef? MAPPED.v KIT.spice OUT.spice ?WRAPPER.spice?
#
# With -spef, every net gets its extracted wire capacitance, lumped to VSS. With WRAPPER, the module is also written under the name of the wrapper's first subcircuit, whose ports must be the
# module's port bits in capitals (upp[8] as UPP[8]), so that either view can be included.

proc fail {message} {
    puts stderr "verilog_to_spice: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path} channel]} {fail "cannot read $path"}
    set text [read $channel]
    close $channel
    return $text
}

# SPICE text as logical lines, continuations joined
proc spice_lines {text} {
    regsub -all {\n\+} $text { } text
    return [split $text \n]
}

# Pin order of every kit cell
proc kit_pins {path} {
    set pins [dict create]
    foreach line [spice_lines [slurp $path]] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell rest]} {
            set order {}
            foreach token $rest {
                if {[string first = $token] < 0} {lappend order $token}
            }
            dict set pins $cell $order
        }
    }
    if {[dict size $pins] == 0} {fail "no .subckt line in $path"}
    return $pins
}

# Escaped identifiers and flattened names become plain SPICE names. A bit select of a vector keeps its brackets.
proc spice_name {name} {
    if {[string index $name 0] eq "\\"} {
        return [regsub -all {[^A-Za-z0-9_]} [string range $name 1 end] _]
    }
    if {[regexp {^[A-Za-z_][A-Za-z0-9_$]*(\[[0-9]+\])?$} $name]} {
        return [string map {$ _} $name]
    }
    fail "unexpected net or instance name '$name'"
}

proc bit_range {range} {
    if {$range eq ""} {return {""}}
    if {![regexp {^\[(-?[0-9]+):(-?[0-9]+)\]$} $range -> left right]} {fail "unexpected range $range"}
    set bits {}
    set step [expr {$left >= $right ? -1 : 1}]
    for {set i $left} {$i != $right + $step} {incr i $step} {lappend bits "\[$i\]"}
    return $bits
}

proc read_netlist {path} {
    set text [slurp $path]
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {//[^\n]*} $text {} text

    # Escaped identifiers end at white space, so they are renamed before the text is split at semicolons.
    set plain {}
    while {[regexp -indices {\\\S+} $text span]} {
        lassign $span first last
        set escaped [string range $text $first $last]
        append plain [string range $text 0 [expr {$first - 1}]] [spice_name $escaped]
        set text [string range $text [expr {$last + 1}] end]
    }
    append plain $text

    set module ""
    set ports {}
    set widths [dict create]
    set cells {}
    foreach statement [split $plain ";"] {
        set statement [string trim [regsub -all {\s+} $statement { }]]
        if {$statement eq "" || $statement eq "endmodule"} continue
        if {[regexp {^module ([^\s(]+) ?\((.*)\)$} $statement -> name list]} {
            if {$module ne ""} {fail "more than one module in $path"}
            set module $name
            foreach port [split $list ,] {lappend ports [string trim $port]}
        } elseif {[regexp {^(input|output|inout|wire|reg) ?(\[[^\]]*\])? ?(.*)$} $statement -> kind range names]} {
            if {$kind ne "wire" && $kind ne "reg"} {
                foreach name [split $names ,] {dict set widths [string trim $name] [bit_range $range]}
            }
        } elseif {[regexp {^assign } $statement]} {
            fail "assign in $path: $statement (map direct connections to buffers first)"
        } elseif {[regexp {^([^\s(]+) ([^\s(]+) ?\((.*)\)$} $statement -> cell instance body]} {
            set connections [dict create]
            foreach {- pin net} [regexp -all -inline {\.([A-Za-z0-9_]+) ?\(([^)]*)\)} $body] {
                set net [string trim $net]
                if {[regexp {'} $net]} {fail "constant on $instance.$pin (map constants to tie cells first)"}
                dict set connections $pin [expr {$net eq "" ? "" : [spice_name $net]}]
            }
            lappend cells [list $cell [spice_name $instance] $connections]
        } else {
            fail "cannot read statement: $statement"
        }
    }
    if {$module eq ""} {fail "no module in $path"}

    set port_bits {}
    foreach port $ports {
        if {![dict exists $widths $port]} {fail "port $port has no direction"}
        foreach bit [dict get $widths $port] {lappend port_bits "$port$bit"}
    }
    return [list $module $port_bits $cells]
}

# Outputs of kit cells that a netlist may leave open
set open_outputs {Q Q_N X Y Z GCLK L_HI L_LO}

proc cell_lines {cells pins} {
    global open_outputs
    set lines {}
    foreach entry $cells {
        lassign $entry cell instance connections
        if {![dict exists $pins $cell]} {fail "cell $cell of $instance is not in the kit netlist"}
        set order [dict get $pins $cell]
        dict for {pin net} $connections {
            if {$pin ni $order} {fail "$cell has no pin $pin (instance $instance)"}
        }
        set nets {}
        foreach pin $order {
            if {$pin eq "VDD" || $pin eq "VSS"} {
                lappend nets $pin
            } elseif {[dict exists $connections $pin] && [dict get $connections $pin] ne ""} {
                lappend nets [dict get $connections $pin]
            } elseif {$pin in $open_outputs} {
                lappend nets "open_${instance}_$pin"
            } else {
                fail "input $pin of $instance ($cell) is not connected"
            }
        }
        lappend lines "X$instance [join $nets] $cell"
    }
    return $lines
}

proc wrap {prefix items} {
    set lines {}
    set line $prefix
    foreach item $items {
        if {[string length $line] + [string length $item] >= 118} {
            lappend lines $line
            set line "+"
        }
        append line " $item"
    }
    lappend lines $line
    return $lines
}

# Same-port view under the wrapper's name
# The wrapper's ports must be the module's port bits in capitals, then VDD and VSS. They keep the wrapper's order
# and connect to the module by name, because the router writes its ports in an order of its own.
proc alias_lines {path module port_bits} {
    set header ""
    foreach line [spice_lines [slurp $path]] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
            set header [concat $name $ports]
            break
        }
    }
    if {$header eq ""} {fail "no .subckt line in $path"}
    set ports [lrange $header 1 end]
    set expected [concat [string toupper $port_bits] VDD VSS]
    if {[lsort $ports] ne [lsort $expected] || [lrange $ports end-1 end] ne {VDD VSS}} {
        fail "ports of [lindex $header 0] in $path differ from $module: $ports"
    }
    set lines [wrap ".subckt [lindex $header 0]" $ports]
    lappend lines {*}[wrap "Xsar" [concat $expected $module]]
    lappend lines ".ends [lindex $header 0]"
    return $lines
}

# Wire capacitance of each net from a SPEF, in farads, under the SPICE net name
proc spef_caps {path} {
    set scale [dict create FF 1e-15 PF 1e-12 NF 1e-9]
    set unit ""
    set names [dict create]
    set caps [dict create]
    set section ""
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {[regexp {^\*C_UNIT\s+(\S+)\s+(\S+)$} $line -> number prefix]} {
            set prefix [string toupper $prefix]
            if {![dict exists $scale $prefix] || ![string is double -strict $number]} {
                fail "unknown capacitance unit in $path: $line"
            }
            set unit [expr {$number * [dict get $scale $prefix]}]
        } elseif {$line eq "*NAME_MAP"} {
            set section map
        } elseif {$section eq "map" && [regexp {^(\*[0-9]+)\s+(\S+)$} $line -> key name]} {
            dict set names $key $name
        } elseif {[string match {\*D_NET *} $line]} {
            set section nets
            if {![regexp {^\*D_NET\s+(\S+)\s+(\S+)$} $line -> key total] || ![string is double -strict $total]} {
                fail "cannot read in $path: $line"
            }
            if {$unit eq ""} {fail "no *C_UNIT ahead of the nets in $path"}
            set name [expr {[dict exists $names $key] ? [dict get $names $key] : $key}]
            if {[string index $name 0] eq "*"} {fail "name $name is not in the name map of $path"}
            # SPEF escapes what Verilog would write as an escaped identifier (bits\[1\].gate for \bits[1].gate).
            set name [string map {\\ {}} $name]
            if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*(\[[0-9]+\])?$} $name]} {
                set name "\\$name"
            }
            set name [spice_name $name]
            dict set caps $name [expr {$total * $unit}]
        }
    }
    if {[dict size $caps] == 0} {fail "no *D_NET in $path"}
    return $caps
}

# Capacitor lines for the nets of the cells and ports
# Every SPEF net must be in the netlist, and every net that joins two or more pins must be in the SPEF.
proc wire_lines {caps cells port_bits} {
    set pins [dict create]
    foreach bit $port_bits {dict incr pins [spice_name $bit]}
    foreach entry $cells {
        dict for {pin net} [lindex $entry 2] {
            if {$net ne ""} {dict incr pins $net}
        }
    }
    set lines {}
    set index 0
    dict for {net value} $caps {
        if {![dict exists $pins $net]} {fail "SPEF net $net is not in the netlist"}
        lappend lines [format "Cwire%d %s VSS %.4gf" [incr index] $net [expr {$value * 1e15}]]
    }
    dict for {net count} $pins {
        if {$count >= 2 && ![dict exists $caps $net]} {fail "net $net has no SPEF capacitance"}
    }
    return $lines
}

set spef ""
if {[lindex $argv 0] eq "-spef"} {
    set spef [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] < 3 || [llength $argv] > 4} {
    puts stderr "usage: verilog_to_spice.tcl ?-spef ROUTED.spef? MAPPED.v KIT.spice OUT.spice ?WRAPPER.spice?"
    exit 2
}
lassign $argv netlist kit output wrapper

lassign [read_netlist $netlist] module port_bits cells
set pins [kit_pins $kit]

set lines [list "* $module mapped to kit cells, written by verilog_to_spice.tcl from [file tail $netlist]"]
lappend lines {*}[wrap ".subckt $module" [concat $port_bits VDD VSS]]
lappend lines {*}[cell_lines $cells $pins]
if {$spef ne ""} {
    lappend lines "* wire capacitance from [file tail $spef]"
    lappend lines {*}[wire_lines [spef_caps $spef] $cells $port_bits]
}
lappend lines ".ends $module"
if {$wrapper ne ""} {
    lappend lines ""
    lappend lines {*}[alias_lines $wrapper $module $port_bits]
}

set channel [open $output w]
puts $channel [join $lines \n]
close $channel
