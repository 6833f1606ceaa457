# boa_seq timing

current_design boa_seq

# clock, 500 kHz in use
set clock_period 2000.0
create_clock -name clock -period $clock_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clock]
set_clock_uncertainty -hold 0.05 [get_clocks clock]

# ports
# SEL drives four transmission gates and their inverters, CH and SAMPLE the ADC.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.05 [all_outputs]
set_input_delay [expr {0.2 * $clock_period}] -clock clock [get_ports {RST_N EN}]
set_output_delay -max [expr {0.2 * $clock_period}] -clock clock [all_outputs]
set_output_delay -min 0.0 -clock clock [all_outputs]

# asynchronous inputs
# RST_N and EN clear the sequencer at once and are released through two flip-flops,
# so no path from them is timed against the clock.
set_false_path -from [get_ports {RST_N EN}]
