# Setup repair with the clock tree built
# ORFS unsets SDC_FILE by this step, so the constraints come in under NSSAR_SDC. Hold is left to the one-corner
# timing of the logic_flow bench (see the timing repair in config.mk).
read_sdc $::env(NSSAR_SDC)
estimate_parasitics -placement
repair_timing_helper -setup
detailed_placement
check_placement -verbose
