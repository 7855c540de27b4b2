# REPAIR AFTER CTS
# Setup and hold are repaired here on the project SDC itself, with the clock
# tree propagated and both library corners loaded.
source $::env(DPA_SAR_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
