current_design ophrel_test

set clk_period 1953.125
set sclk_period 40.0

create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name sclk -period $sclk_period [get_ports sclk]
set_clock_groups -asynchronous -group {clk} -group {sclk}
set_clock_uncertainty -setup 0.2 [all_clocks]

# dout: from 50 ns after clk rises to the next rise
set_input_delay -clock clk -max 60.0 [get_ports dout]
set_input_delay -clock clk -min 40.0 [get_ports dout]

# tester levels, asynchronous: two flops on test and tsel, a reset synchroniser on rst_n
set_false_path -from [get_ports {test tsel rst_n}]

# sdo is read on the falling sclk edge; done is polled
set_output_delay -clock sclk -clock_fall -max 5.0 [get_ports sdo]
set_output_delay -clock sclk -clock_fall -min -2.0 [get_ports sdo]
set_output_delay -clock clk 0.0 [get_ports done]
set_load 0.01 [all_outputs]

# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
