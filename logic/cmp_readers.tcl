# Readers of CMP keep their mapped sizes
# The comparator benches load CMP with the gates that the mapped netlist hangs on it, and the input delay of cmp in
# the constraints already holds that load. The port has no driver in the timer, so setup repair would size the
# readers up for nothing (an inv_1 became an inv_16, four times the comparator bench's load). The readers and the
# net are marked before every timing repair. They are released for the placement's fanout repair, which cannot put
# a buffer in front of a marked pin.

proc mark_cmp_readers {state} {
    set block [ord::get_db_block]
    set net [$block findNet cmp]
    if {$net eq "NULL"} {
        error "cmp_readers: no net cmp"
    }
    foreach term [$net getITerms] {
        [$term getInst] setDoNotTouch $state
    }
    $net setDoNotTouch $state
}
