# ROUTED DESIGN AT TYPICAL
read_liberty $::env(POWER_LIB)
read_verilog $::env(TIMING_NETLIST)
link_design cal_sar
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)

# ACTIVITY
# CAL_CLK at 32 MHz, the fastest it runs, in place of the 50 MHz of the constraints. Every data input toggles in 10 %
# of the clocks, and OpenSTA carries that through the logic.
create_clock -name cal_clk -period 31.25 [get_ports clk]
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0.1

report_power -digits 4
