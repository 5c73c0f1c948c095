# Routed dll_ctrl timed at one corner alone
read_db $::env(RESULTS_DIR)/6_final.odb
foreach library $::env(CORNER_LIBS) {
  read_liberty $library
}

# extract with the corner's RC
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -res_factor $::env(CORNER_RC) -cc_factor $::env(CORNER_RC) -gndc_factor $::env(CORNER_RC)
set spef $::env(RESULTS_DIR)/6_final_$::env(CORNER).spef
write_spef $spef

# The SPEF is read again after the SDC, because its loads are not timed until the parasitics are read anew.
read_spef $spef
set ::clock_tree_built 1
source $::env(DLL_CTRL_SDC)
read_spef $spef

# report
set report $::env(REPORTS_DIR)/6_timing_$::env(CORNER).rpt
report_checks -path_delay max -format full_clock_expanded -digits 3 > $report
report_checks -path_delay min -format full_clock_expanded -digits 3 >> $report
check_setup -verbose >> $report
report_worst_slack -max -digits 3 >> $report
report_worst_slack -min -digits 3 >> $report
puts "timing at $::env(CORNER): [exec tail -2 $report]"
