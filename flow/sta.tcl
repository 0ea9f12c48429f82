# One Liberty corner at a time, on the routed parasitics.
read_db $::env(MOCZA_FINAL)/6_final.odb
read_liberty $::env(MOCZA_LIBERTY)
read_spef $::env(MOCZA_FINAL)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(MOCZA_ROOT)/flow/mocza_ctrl.sdc

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay min -digits 4
