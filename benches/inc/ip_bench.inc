* Noosig chain bench fixture: the IP with its clock, reset and loads
* Needs .param nclk and the tone source on node tone. CLK stops after nclk cycles, once READY
* is high, because the logic is idle from then on and a running clock only costs time steps.
* READY rises on the 737th rising edge (0.756 ms), so nclk = 750 stops CLK at 0.77 ms.
.include benches/inc/supplies.inc
.include cells/noosig_analog.spice
.include cells/noosig.spice

* Clock and reset through kit buffers. The clock source is a 1 MHz raised cosine, squared by
* the buffer, so CLK gets the buffer's own edge. Every corner of a PULSE is a breakpoint where
* ngspice restarts from a tiny step, which cost about 25 steps a period. The cosine has none, and
* it ends at a trough after nclk periods. Keep the step at 125 ns or less while it runs, so that
* each half period holds several time points and the buffer cannot skip an edge.
BCLKS clk_src 0 V = {vdd}*0.5*(1 - cos(2*3.14159265359*1MEG*(time - 20u)))
+ * (time > 20u)*(time < {20u + nclk*1u})
XBCLK clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_1
VRSTS rst_src 0 PWL(0 0 50u 0 50.005u {vdd})
XBRST rst_src 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_1

* the IP
XIP in vref vth ibias clk rst_n level los ready cal_fault vdd 0 noosig

* loads: 2 pF and a kit inverter on each output
CLLEV level 0 2p
XLLEV level 0 0 vdrv vdrv level_inv sky130_fd_sc_hd__inv_1
CLLOS los 0 2p
XLLOS los 0 0 vdrv vdrv los_inv sky130_fd_sc_hd__inv_1
CLRDY ready 0 2p
XLRDY ready 0 0 vdrv vdrv ready_inv sky130_fd_sc_hd__inv_1
CLFLT cal_fault 0 2p
XLFLT cal_fault 0 0 vdrv vdrv fault_inv sky130_fd_sc_hd__inv_1
