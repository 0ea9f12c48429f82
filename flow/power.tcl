# Typical Liberty, routed parasitics.
read_db $::env(MOCZA_FINAL)/6_final.odb
read_liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_spef $::env(MOCZA_FINAL)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(MOCZA_ROOT)/flow/mocza_ctrl.sdc

# VECTORLESS
# Q changes at most once a PH1 cycle; the registers pass on what the logic gives them.
set_power_activity -input -activity 0.5
set_power_activity -input_ports [get_ports {rst_n chop_en}] -activity 0.0
puts "activity vectorless"
report_power

# EVERY NET ONCE A CYCLE
puts "activity every_net"
set_power_activity -global -activity 1.0
report_power
