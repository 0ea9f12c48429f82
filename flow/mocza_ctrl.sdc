current_design mocza_ctrl

# PH1 AT 51.2 KHZ
# Registers take both edges: Q as PH1 rises, the sequence as it falls.
set period 19531.25
create_clock -name ph1 -period $period [get_ports ph1]
set_clock_uncertainty 0.1 [get_clocks ph1]
set_clock_transition 1.0 [get_clocks ph1]

# 5 % DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# Q follows the strobe, which ends PH2 one non-overlap gap (10 ns at least) before PH1 rises.
set_input_delay -clock ph1 -max [expr {$period - 5.0}] [get_ports q]
set_input_delay -clock ph1 -min [expr {$period - 50.0}] [get_ports q]
set_input_delay -clock ph1 -max [expr {$period * 0.2}] [get_ports {rst_n chop_en}]
set_input_delay -clock ph1 -min 0 [get_ports {rst_n chop_en}]
set_input_transition 1.0 [all_inputs]

# OUTPUTS
# Every output must settle within 5 ns of PH1 falling, inside the non-overlap gap before PH2.
set_output_delay -clock ph1 -clock_fall -max [expr {$period - 5.0}] [all_outputs]
set_output_delay -clock ph1 -clock_fall -min 0 [all_outputs]
set_load 0.01 [all_outputs]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
