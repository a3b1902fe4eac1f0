# Controller timing

# Clock, 20 MHz
set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Phase and switch lines must settle inside the blanking gap that follows each rising edge.
# flow/run.sh gives the gap in GAP_NS: the slow corner's to the flow, each corner's to sign-off.
set gap_budget $::env(GAP_NS)

set host_budget [expr 0.2 * $period]

set host_inputs [get_ports {reg_addr* reg_wdata* reg_we}]
set host_outputs [get_ports {reg_rdata* cal_done sample_valid}]
set analog_outputs [get_ports {soc s t eoc bits* pos* neg* cal[*] trim* kd* kb* rst1 rst2 cal_pol hold_i smp az cmp_clk cmp_en offset* offset_pos* offset_neg*}]

# Host side and comparator
set_input_delay $host_budget -clock clk $host_inputs
set_input_delay $host_budget -clock clk [get_ports cmp_out]
set_output_delay $host_budget -clock clk $host_outputs

# Analog side
set_output_delay [expr $period - $gap_budget] -clock clk $analog_outputs
set_output_delay -min 0 -clock clk $analog_outputs

# Reset is asynchronous on assertion and released on the clock
set_input_delay $host_budget -clock clk [get_ports rst_n]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
