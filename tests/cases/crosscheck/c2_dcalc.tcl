read_liberty $::env(CROSSCHECK_LIBERTY)
read_verilog $::env(CROSSCHECK_CASES)/c2_top.v
link_design c2_top
set_input_transition 0.05 [get_ports a]
set_input_transition $::env(CROSSCHECK_SLEW) [get_ports b]
set_load $::env(CROSSCHECK_LOAD) [get_ports q]
report_dcalc -from u1/B -to u1/Q -digits 5
