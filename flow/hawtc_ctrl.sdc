set clk_period 10.0
set io_max [expr {0.2 * $clk_period}]
set io_min 0.2

# clocks
create_clock -name REF -period $clk_period [get_ports REF]
create_clock -name FB -period $clk_period [get_ports FB]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# gray count into the first capture stage, bounded by one fb period. FB launches only
# the gray count, so this covers the whole crossing
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks FB] -to [get_clocks REF]
set_false_path -hold -from [get_clocks FB] -to [get_clocks REF]

# ARSTN releases the gray count while RSTN still holds the divider, so FB is still.
# REF launches nothing else into FB's domain
set_false_path -from [get_clocks REF] -to [get_clocks FB]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# neighbours
set data_inputs {}
foreach port [all_inputs -no_clocks] {
  if {[get_name $port] ni {PD AHI}} {
    lappend data_inputs $port
  }
}
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]

# detector outputs are retimed on REF's falling edge
set_input_delay -clock REF -clock_fall -max $io_max [get_ports {PD AHI}]
set_input_delay -clock REF -clock_fall -min $io_min [get_ports {PD AHI}]

# bus, presets and ARSTN from REF's rising edge, its recovery timed
set_input_delay -clock REF -max $io_max $data_inputs
set_input_delay -clock REF -min $io_min $data_inputs

# codes into the banks' switches and RSTN into the divider, about 150 um of wire each
set_output_delay -clock REF -max $io_max [all_outputs]
set_output_delay -clock REF -min 0 [all_outputs]
set_load 0.030 [all_outputs]

set_max_fanout 16 [current_design]
