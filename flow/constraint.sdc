# kaytap_logic on clk_div

source /opt/signoff/sdc.tcl

# 8 ns against the fastest clk_div of 10 ns, because band 0 still locks a 900 MHz reference at tt and ff (8.9 ns)
set period 8.0
create_clock -name clk_div -period $period [get_ports clk_div]
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drivers and loads
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set analog_inputs [get_ports {rst_n standby vctl_high vctl_low early outside harmonic}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Register port and outputs, a quarter of the period outside
set outside [at_mean_arrival clk_div]
set_input_delay {*}$outside -max [expr {0.25 * $period}] $register_inputs
set_input_delay {*}$outside -min 0.0 $register_inputs
set_output_delay {*}$outside -max [expr {0.25 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The transistors' flags, the standby pin and rst_n are asynchronous and each meets two flops (rst_n in
# the reset synchroniser). We keep only a bound on the wire to the first flop and do not time hold.
set_input_delay 0.0 -clock clk_div $analog_inputs
set_max_delay 2.0 -ignore_clock_latency -from $analog_inputs
set_false_path -hold -from $analog_inputs
