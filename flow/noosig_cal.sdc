# Calibration logic, 1 MHz
current_design noosig_cal

set period 1000.0
set port_share 0.2
set sign_budget 5.0
set los_budget 5.0

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Outputs
set_output_delay -max [expr {$port_share * $period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# rect_sign and comp_sign have no phase relation to clk and only reach the
# first stage of their synchronisers, so they start at the edge itself and
# their hold checks are dropped. A false path would leave those wires
# unbounded and untimed, so we give them a max delay instead, which keeps
# the sampling latency short and known.
set signs [get_ports {rect_sign comp_sign}]
set_input_delay 0.0 -clock clk $signs
set_max_delay $sign_budget -ignore_clock_latency -from $signs -to [all_registers]
set_false_path -hold -from $signs

# rst_n reaches only the reset synchroniser, whose second flop releases the
# rest of the logic on a clock edge. Its release has no phase relation to clk,
# so it is bounded like the signs, and the recovery and removal checks that
# matter are those of the synchronised reset, which STA times as usual.
set reset [get_ports rst_n]
set_input_delay 0.0 -clock clk $reset
set_max_delay $sign_budget -ignore_clock_latency -from $reset -to [all_registers]
set_false_path -hold -from $reset

# LOS must follow comp_sign with no clock running, so that path gets an
# absolute bound. OpenSTA subtracts the port's output delay from a max delay,
# so the LOS budget is added on top of it.
set_max_delay [expr {$port_share * $period + $los_budget}] \
    -from [get_ports comp_sign] -to [get_ports los]
