# Readers of CMP released for the placement's fanout repair
source $::env(NSSAR_LOGIC)/cmp_readers.tcl
mark_cmp_readers 0
