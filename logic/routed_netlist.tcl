# Routed nssar_sar for the power bench: netlist without the fill cells, and the wiring extracted at nominal
# Run in OpenROAD with NSSAR_ODB, NSSAR_RCX_RULES and NSSAR_OUT (path and stem of the two outputs) set.

read_db $::env(NSSAR_ODB)
set block [ord::get_db_block]

# Plain names
# The clock tree and the synthesis name nets and cells with brackets and dots. Every name that is not a port
# becomes a plain identifier, so that the netlist and the SPEF name it alike.
foreach object [concat [$block getNets] [$block getInsts]] {
    if {[string match *dbNet* $object] && [llength [$object getBTerms]] > 0} continue
    set name [$object getName]
    set plain [regsub -all {[^A-Za-z0-9_]} $name _]
    if {$plain ne $name} {
        $object rename $plain
    }
}

# Fill cells carry no transistors that switch.
set fill {}
foreach library [[ord::get_db] getLibs] {
    foreach master [$library getMasters] {
        if {[string match sg13g2_fill_* [$master getName]]} {
            lappend fill [$master getName]
        }
    }
}
write_verilog -remove_cells $fill $::env(NSSAR_OUT).v

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(NSSAR_RCX_RULES)
write_spef $::env(NSSAR_OUT).spef
