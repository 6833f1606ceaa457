# boa_seq timing at one corner

# read the routed design and its parasitics
# run_flow.sh names the corner, its Liberty and the flow's results.
set corner $::env(STA_CORNER)
read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_RESULTS)/6_final.v
link_design boa_seq
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_RESULTS)/6_final.spef
report_parasitic_annotation

# derate every cell and net by 5 %, late and early
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# report the worst paths
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 4

# worst slack of each kind
puts "sta: corner $corner"
puts "sta: setup"
report_worst_slack -max -digits 4
puts "sta: hold"
report_worst_slack -min -digits 4
