# Worst slacks of the routed cf_cal at one Liberty corner, 5% derate

# run by the flow's own make (target run), so that the corner's Liberty,
# RESULTS_DIR and SDC_FILE are those of the flow
set corner $::env(STA_CORNER)
puts "corner $corner"

foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# parasitics the flow extracted from the routed layout (OpenRCX)
read_spef $::env(RESULTS_DIR)/6_final.spef
report_parasitic_annotation

check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
