# ----------------------------------------------------------------------------
# timing.tcl   routed dll_ctrl slack at one Liberty corner
# ----------------------------------------------------------------------------

set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_db      $results/6_final.odb
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef    $results/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late  1.05

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
