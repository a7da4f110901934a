foreach liberty $::env(CORNER_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

report_checks -path_delay max -format end -group_path_count 10 -digits 4
report_checks -path_delay min -format end -group_path_count 10 -digits 4
report_checks -path_delay min_max -fields {slew cap fanout} -digits 4
report_parasitic_annotation -report_unannotated
