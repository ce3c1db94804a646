# Readers of CMP, for the timing repair after the tree
source $::env(NSSAR_LOGIC)/cmp_readers.tcl
mark_cmp_readers 1

# Clock nets of nine to sixteen sinks
# One buf_2 takes the half of the sinks farthest from the driver, so the driver keeps eight loads or fewer. The
# tree builder put three buffers and a dummy load on each such net, and phase_n switches at 160 MHz.
proc split_clock_net {name} {
    set block [ord::get_db_block]
    set net [$block findNet $name]
    if {$net eq "NULL"} {
        error "pre_cts: no clock net $name"
    }
    set driver ""
    set sinks {}
    foreach term [$net getITerms] {
        if {[$term isOutputSignal]} {
            set driver $term
        } else {
            lappend sinks $term
        }
    }
    if {$driver eq "" || [llength $sinks] <= 8 || [llength $sinks] > 16} {
        error "pre_cts: $name has [llength $sinks] sinks"
    }

    # Sinks ordered by distance from the driver, the far half behind the buffer
    lassign [$driver getAvgXY] found x0 y0
    set ranked {}
    foreach term $sinks {
        lassign [$term getAvgXY] found x y
        lappend ranked [list [expr {abs($x - $x0) + abs($y - $y0)}] $x $y $term]
    }
    set ranked [lsort -real -decreasing -index 0 $ranked]
    set far [lrange $ranked 0 [expr {[llength $sinks] / 2 - 1}]]

    set master [[ord::get_db] findMaster sg13g2_buf_2]
    set buffer [odb::dbInst_create $block $master ${name}_split]
    set branch [odb::dbNet_create $block ${name}_far]
    $branch setSigType CLOCK
    set xs 0
    set ys 0
    foreach entry $far {
        lassign $entry distance x y term
        $term disconnect
        $term connect $branch
        incr xs $x
        incr ys $y
    }
    [$buffer findITerm A] connect $net
    [$buffer findITerm X] connect $branch
    $buffer setLocation [expr {$xs / [llength $far]}] [expr {$ys / [llength $far]}]
    $buffer setPlacementStatus PLACED
    puts "Clock net $name: [llength $far] of [llength $sinks] sinks behind ${name}_split"
}

foreach name {phase_n output_clock} {
    split_clock_net $name
}
detailed_placement

# Clock nets left without a tree
# A clock net of eight sinks or fewer stays driven straight from its flop or gate, which is the path that the
# comparator bench models, and the Liberty's fanout limit of 8 holds without buffers. On such nets the tree builder
# put two buffer levels, which added about 0.3 ns each and cost the falling-edge outputs their half period.
set clock_cells {phase_flop compare_gate output_gate fall_gate head_gate share_gate reset_gate}
for {set k 1} {$k <= 8} {incr k} {
    lappend clock_cells "bits\\\[$k\\\].gate"
}

set skipped {}
foreach net [[ord::get_db_block] getNets] {
    set driver ""
    set sinks 0
    foreach term [$net getITerms] {
        if {[$term isOutputSignal]} {
            set driver [[$term getInst] getName]
        } else {
            incr sinks
        }
    }
    set sinks [expr {$sinks + [llength [$net getBTerms]]}]
    if {[$net getName] eq "clk"} {
        set driver clk
        incr sinks -1
    }
    if {($driver eq "clk" || $driver in $clock_cells) && $sinks <= 8} {
        lappend skipped [$net getName]
    }
}
puts "Clock nets without a tree: $skipped"
set_cts_config -skip_nets $skipped
