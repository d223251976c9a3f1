* Clock and reset
* CLK is a digital 1 MHz clock, gated off after nclk periods. Its rising edges fall at
* 20.25 us + k us, and the gate opens and closes while it is low, so it makes no runt pulse.
VCLKEN clk_enable_src 0 PWL(0 0 20u 0 20.001u {vdd} {20u + nclk*1u} {vdd} {20.001u + nclk*1u} 0)
Aclken [clk_enable_src] [clk_enable] clock_enable_bridge
Aosc 0 clk_free clock_source
Aclk [clk_free clk_enable] clk clock_gate
.model clock_enable_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model clock_source d_osc cntl_array=[0 1] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=90
+ rise_delay=1n fall_delay=1n
.model clock_gate d_and

VRSTS rst_src 0 PWL(0 0 50u 0 50.005u {vdd})
XBRST rst_src 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_1
