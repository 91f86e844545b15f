# Trim search constraints
current_design trim_search

# system clock, 1 MHz
set period 1000.0
create_clock -name clock -period $period [get_ports clock]
set_clock_uncertainty 0.25 [get_clocks clock]
set_clock_transition 0.15 [get_clocks clock]

# ports, a fifth of the period each side
set inputs [get_ports {reset_n start above}]
set_input_delay [expr {$period * 0.2}] -clock clock $inputs
set_output_delay [expr {$period * 0.2}] -clock clock [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_load 0.02 [all_outputs]
