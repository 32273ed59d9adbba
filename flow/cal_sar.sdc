current_design cal_sar

# CLOCK
# 50 MHz, for margin over the 32 MHz of CAL_CLK.
set clk_period 20.0
set io_delay [expr {$clk_period * 0.2}]
create_clock -name cal_clk -period $clk_period [get_ports clk]

# INPUTS
# CAL_RSTN and CAL_START are asynchronous and enter through synchronisers.
set_input_delay $io_delay -clock cal_clk [get_ports cmp]
set_false_path -from [get_ports {rst_n start}]
set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs -no_clocks]

# OUTPUTS
set_output_delay $io_delay -clock cal_clk [all_outputs]
set_load 0.01 [all_outputs]
