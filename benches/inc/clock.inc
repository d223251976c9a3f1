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
