# Ilbend SDC, from the timing spec (ilbend.spec). Units: ns, pF.
create_clock -name vclk -period 20
set_input_delay 2 -clock vclk [get_ports {A SLEEP}]
set_output_delay 2 -clock vclk [get_ports {X}]
set_input_transition 0.1 [get_ports {A SLEEP}]
set_load 0.01 [get_ports {X}]
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
set_max_transition 1.5 [current_design]
