# Readers of CMP, for the timing repair after the tree
source $::env(NSSAR_LOGIC)/cmp_readers.tcl
mark_cmp_readers 1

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
