read_liberty $::env(LOGIC_LIBERTY)
read_verilog $::env(LOGIC_NETLIST)
link_design dl_cal

# drivers and loads of benches/logic_power.sp
create_clock -name clk_ref -period 25 [get_ports clk_ref]
set_propagated_clock [all_clocks]
set_driving_cell -lib_cell sg13g2_buf_2 [get_ports clk_ref]
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports {rst_n div}]
set buffer_input [get_property [get_lib_pins */sg13g2_buf_1/A] capacitance]
set_load -pin_load $buffer_input [get_ports {vco_en band code[*]}]
set_load -wire_load 0.002 [get_ports {count[*] done stall miss}]

# div is left without a clock, so that its activity is the VCD's and not 2/period
read_vcd -scope logic_activity_tb/dut $::env(LOGIC_VCD)
puts "div_activity = [get_property [get_ports div] activity]"
report_power -digits 6
