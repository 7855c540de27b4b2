# Paths come from the flow's environment (make target run).
set timing_report $::env(REPORTS_DIR)/6_final_timing.rpt
set cmp_report $::env(REPORTS_DIR)/6_final_cmp_path.rpt

# ROUTED DESIGN
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(DPA_SAR_SDC)
set_propagated_clock [all_clocks]

# WORST PATH OF EVERY GROUP
file delete $timing_report
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -scenes $corner -path_delay $delay -group_path_count 1 \
      -format full_clock_expanded -fields {slew capacitance fanout} -digits 3 \
      >> $timing_report
  }
}

# CMP PATH
report_checks -from [get_ports cmp] -path_delay max \
  -format full_clock_expanded -fields {slew capacitance fanout} -digits 3 \
  > $cmp_report
report_checks -from [get_ports cmp] -path_delay min \
  -format full_clock_expanded -fields {slew capacitance fanout} -digits 3 \
  >> $cmp_report

check_setup -unconstrained_endpoints
