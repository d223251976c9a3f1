* Noosig chain bench fixture: the IP with its clock, reset and loads
* Needs .param nclk and the tone source on node tone. CLK stops after nclk cycles, once READY
* is high, because the logic is idle from then on and a running clock only costs time steps.
* READY rises on the 737th rising edge (0.756 ms), so nclk = 750 stops CLK at 0.77 ms.
.include benches/inc/supplies.inc
.include cells/noosig_analog.spice
.include cells/noosig.spice

.include benches/inc/clock.inc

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
