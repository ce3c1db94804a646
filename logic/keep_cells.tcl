# Output drivers that the analog benches carry
# comparator_speed drives CLKC with buf_4, and the converter decks drive SHARE and PRESET with buf_2. The flow
# would otherwise remove them as synthesis buffers.
set block [ord::get_db_block]
foreach {instance port} {compare_driver clkc share_driver share preset_driver preset} {
    set cell [$block findInst $instance]
    set net [$block findNet $port]
    if {$cell eq "NULL" || $net eq "NULL"} {
        error "keep_cells: no $instance or no net $port"
    }
    $cell setDoNotTouch 1
    $net setDoNotTouch 1
}

# Buffers between two ports
# Outputs of equal value (upp[0] and upn[0]) leave through a buffer each. Without it the routed netlist joins the
# two ports with an assign, which has no SPICE form.
foreach port [$block getBTerms] {
    if {[$port getIoType] ne "OUTPUT"} continue
    set net [$port getNet]
    foreach term [$net getITerms] {
        if {![$term isOutputSignal]} continue
        set cell [$term getInst]
        if {![string match sg13g2_buf_* [[$cell getMaster] getName]]} continue
        foreach input [$cell getITerms] {
            if {[$input isInputSignal] && [$input getNet] ne "NULL" && [llength [[$input getNet] getBTerms]] > 0} {
                $cell setDoNotTouch 1
                $net setDoNotTouch 1
            }
        }
    }
}

# Readers of CMP, for the floorplan's timing repair
source $::env(NSSAR_LOGIC)/cmp_readers.tcl
mark_cmp_readers 1
