* Noosig IP: analog macro and calibration logic

* Calibration logic through d_cosim, with kit cells on every pin but the clock
.subckt noosig_logic CLK RST_N RSIGN CSIGN
+ RCODE0 RCODE1 RCODE2 RCODE3 RCODE4 RCODE5 RHALF RCAL
+ CCODE0 CCODE1 CCODE2 CCODE3 CCODE4 CCODE5 CHALF CCAL LOSI READYI FAULTI VDD VSS

* input cells
* CLK is a digital node. It feeds only the logic's own clock tree, which the flow builds, so no
* analog cell sees it. Through a kit buffer each clock edge cost ngspice about 20 Newton
* iterations, which made the calibration most of every chain bench's run time.
XBRS RST_N VSS VSS VDD VDD rst_n_a sky130_fd_sc_hd__buf_1   $ reset, smallest buffer
XBSR RSIGN VSS VSS VDD VDD rect_sign_a sky130_fd_sc_hd__buf_1   $ sign into the logic, smallest buffer
XBSC CSIGN VSS VSS VDD VDD comp_sign_a sky130_fd_sc_hd__buf_1   $ sign into the logic, smallest buffer

* logic; d_cosim takes the first node of a list as the vector's MSB
Acal_in [comp_sign_a rect_sign_a rst_n_a] [comp_sign_d rect_sign_d rst_n_d] noosig_logic_in
Acal [comp_sign_d rect_sign_d rst_n_d CLK]
+ [rect_d5_d rect_d4_d rect_d3_d rect_d2_d rect_d1_d rect_d0_d rect_half_d rect_cal_d
+  comp_d5_d comp_d4_d comp_d3_d comp_d2_d comp_d1_d comp_d0_d comp_half_d comp_cal_d
+  los_d ready_d cal_fault_d] noosig_cal_logic
Acal_out
+ [rect_d5_d rect_d4_d rect_d3_d rect_d2_d rect_d1_d rect_d0_d rect_half_d rect_cal_d
+  comp_d5_d comp_d4_d comp_d3_d comp_d2_d comp_d1_d comp_d0_d comp_half_d comp_cal_d
+  los_d ready_d cal_fault_d]
+ [rect_d5_a rect_d4_a rect_d3_a rect_d2_a rect_d1_a rect_d0_a rect_half_a rect_cal_a
+  comp_d5_a comp_d4_a comp_d3_a comp_d2_a comp_d1_a comp_d0_a comp_half_a comp_cal_a
+  los_a ready_a cal_fault_a] noosig_logic_out

* The bridges are the edge of the logic's model and not part of the IP's analog path. Their
* delays are set because the XSPICE default of 1 ns is shorter than the first time step.
.model noosig_logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
.model noosig_cal_logic d_cosim simulation="$ROOT/build/noosig_cal_cosim.so" delay=10n
.model noosig_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1e-15 t_rise=1n t_fall=1n

* output cells
XO0 rect_d0_a VSS VSS VDD VDD RCODE0 sky130_fd_sc_hd__buf_1   $ a few gate loads, the smallest buffer is fast enough at 1 MHz
XO1 rect_d1_a VSS VSS VDD VDD RCODE1 sky130_fd_sc_hd__buf_1   $ a few gate loads, the smallest buffer is fast enough at 1 MHz
XO2 rect_d2_a VSS VSS VDD VDD RCODE2 sky130_fd_sc_hd__buf_1   $ a few gate loads, the smallest buffer is fast enough at 1 MHz
XO3 rect_d3_a VSS VSS VDD VDD RCODE3 sky130_fd_sc_hd__buf_1   $ a few gate loads, the smallest buffer is fast enough at 1 MHz
XO4 rect_d4_a VSS VSS VDD VDD RCODE4 sky130_fd_sc_hd__buf_1   $ a few gate loads, the smallest buffer is fast enough at 1 MHz
XO5 rect_d5_a VSS VSS VDD VDD RCODE5 sky130_fd_sc_hd__buf_1   $ a few gate loads, the smallest buffer is fast enough at 1 MHz
XO6 rect_half_a VSS VSS VDD VDD RHALF sky130_fd_sc_hd__buf_1   $ a few gate loads, the smallest buffer is fast enough at 1 MHz
XO7 rect_cal_a VSS VSS VDD VDD RCAL sky130_fd_sc_hd__buf_1   $ a few gate loads, the smallest buffer is fast enough at 1 MHz
XO8 comp_d0_a VSS VSS VDD VDD CCODE0 sky130_fd_sc_hd__buf_1   $ a few gate loads, the smallest buffer is fast enough at 1 MHz
XO9 comp_d1_a VSS VSS VDD VDD CCODE1 sky130_fd_sc_hd__buf_1   $ a few gate loads, the smallest buffer is fast enough at 1 MHz
XO10 comp_d2_a VSS VSS VDD VDD CCODE2 sky130_fd_sc_hd__buf_1   $ a few gate loads, the smallest buffer is fast enough at 1 MHz
XO11 comp_d3_a VSS VSS VDD VDD CCODE3 sky130_fd_sc_hd__buf_1   $ a few gate loads, the smallest buffer is fast enough at 1 MHz
XO12 comp_d4_a VSS VSS VDD VDD CCODE4 sky130_fd_sc_hd__buf_1   $ a few gate loads, the smallest buffer is fast enough at 1 MHz
XO13 comp_d5_a VSS VSS VDD VDD CCODE5 sky130_fd_sc_hd__buf_1   $ a few gate loads, the smallest buffer is fast enough at 1 MHz
XO14 comp_half_a VSS VSS VDD VDD CHALF sky130_fd_sc_hd__buf_1   $ a few gate loads, the smallest buffer is fast enough at 1 MHz
XO15 comp_cal_a VSS VSS VDD VDD CCAL sky130_fd_sc_hd__buf_1   $ a few gate loads, the smallest buffer is fast enough at 1 MHz
XO16 los_a VSS VSS VDD VDD LOSI sky130_fd_sc_hd__buf_1   $ a few gate loads, the smallest buffer is fast enough at 1 MHz
XO17 ready_a VSS VSS VDD VDD READYI sky130_fd_sc_hd__buf_1   $ a few gate loads, the smallest buffer is fast enough at 1 MHz
XO18 cal_fault_a VSS VSS VDD VDD FAULTI sky130_fd_sc_hd__buf_1   $ a few gate loads, the smallest buffer is fast enough at 1 MHz
.ends noosig_logic

* Whole IP
.subckt noosig IN VREF VTH IBIAS CLK RST_N LEVEL LOS READY CAL_FAULT VDD VSS
XANA IN VREF VTH IBIAS LEVEL LOS READY CAL_FAULT
+ RCODE0 RCODE1 RCODE2 RCODE3 RCODE4 RCODE5 RHALF RCAL
+ CCODE0 CCODE1 CCODE2 CCODE3 CCODE4 CCODE5 CHALF CCAL
+ LOSI READYI FAULTI RSIGN CSIGN VDD VSS noosig_analog
XLOGIC CLK RST_N RSIGN CSIGN
+ RCODE0 RCODE1 RCODE2 RCODE3 RCODE4 RCODE5 RHALF RCAL
+ CCODE0 CCODE1 CCODE2 CCODE3 CCODE4 CCODE5 CHALF CCAL LOSI READYI FAULTI VDD VSS noosig_logic
.ends noosig
