# Output drivers that the analog benches carry
# comparator_speed drives CLKC with buf_4, and the converter decks drive SHARE and PRESET with buf_2. The flow
# would otherwise remove them as synthesis buffers and put its own port buffers in their place.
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
